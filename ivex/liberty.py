import json
import os
import re
import tempfile
from pathlib import Path

from ivex import ecsm, kit, sweep


class LibertyError(ValueError):
    pass


def _list(values):
    return ", ".join(f"{value:.6f}" for value in values)


def _index(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _table(name, template, slews, loads, rows, indent, waveforms=None):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{',
             f'{pad}    index_1 ("{_index(slews)}");',
             f'{pad}    index_2 ("{_index(loads)}");']
    body = [f'"{_list(row)}"' for row in rows]
    lines.append(f"{pad}    values ({body[0]}" + "".join(f", \\\n{pad}            {row}" for row in body[1:]) + ");")
    if waveforms is not None:
        lines += _waveforms(waveforms, indent + 4)
    lines.append(f"{pad}}}")
    return lines


def _waveforms(times, indent):
    """ecsm_waveform groups, numbered in row-major order of (slew, load)."""
    pad = " " * indent
    fractions = _index(ecsm.FRACTIONS)
    lines = []
    number = 0
    for row in times:
        for point in row:
            lines += [f"{pad}ecsm_waveform ({number}) {{",
                      f'{pad}    index_1 ("{fractions}");',
                      f'{pad}    values ("{_list(point)}");',
                      f"{pad}}}"]
            number += 1
    return lines


def library_name(macro_name, liberty_corner):
    return f"{macro_name}__{liberty_corner}"


def render(result, library, macro):
    """Liberty text of the macro at one corner, from a sweep result and the kit's Liberty header."""
    name = library_name(result["macro"], result["liberty_corner"])
    conditions = library.operating_conditions
    supply, ground = macro.supply, macro.ground
    ports = result["ports"]
    time_unit, voltage_unit = library.time_unit, library.voltage_unit
    if (time_unit, voltage_unit, tuple(library.capacitive_load_unit)) != ("1ns", "1V", (1.0, "pf")):
        raise LibertyError(f"the kit header's units {time_unit}, {voltage_unit}, {library.capacitive_load_unit} "
                           "are not the ns, V and pF that the sweep writes")

    out = [f"/* Written by ivex emit from {macro.netlist_path.name} and {macro.yaml_path.name} with the kit's "
           f"sky130_fd_sc_hd {result['liberty_corner']} header; {result['ngspice']}; run {result['run']}. */",
           f'library ("{name}") {{',
           '    technology ("cmos");',
           '    delay_model : "table_lookup";',
           f'    time_unit : "{time_unit}";',
           f'    voltage_unit : "{voltage_unit}";',
           f'    current_unit : "{library.current_unit}";',
           f'    pulling_resistance_unit : "{library.pulling_resistance_unit}";',
           f'    leakage_power_unit : "{library.leakage_power_unit}";',
           f'    capacitive_load_unit ({library.capacitive_load_unit[0]:g}, "{library.capacitive_load_unit[1]}");']
    for attribute in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                      "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                      "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                      "nom_process", "nom_temperature", "nom_voltage", "default_max_transition"):
        out.append(f"    {attribute} : {getattr(library, attribute):g};")
    out += [f'    default_operating_conditions : "{conditions.name}";',
            f'    operating_conditions ("{conditions.name}") {{',
            f"        process : {conditions.process:g};",
            f"        voltage : {conditions.voltage:g};",
            f"        temperature : {conditions.temperature:g};",
            f'        tree_type : "{conditions.tree_type}";',
            "    }",
            f'    voltage_map ("{supply}", {result["vdd"]:g});',
            f'    voltage_map ("{ground}", 0);']
    for port, entry in ports.items():
        out += [f'    lu_table_template ("{name}_{port}") {{',
                '        variable_1 : "input_net_transition";',
                '        variable_2 : "total_output_net_capacitance";',
                f'        index_1 ("{_index(entry["slews_ns"])}");',
                f'        index_2 ("{_index(entry["loads_pf"])}");',
                "    }"]

    out += [f'    cell ("{result["macro"]}") {{',
            "        dont_use : true;",
            f'        pg_pin ("{supply}") {{',
            f'            voltage_name : "{supply}";',
            '            pg_type : "primary_power";',
            "        }",
            f'        pg_pin ("{ground}") {{',
            f'            voltage_name : "{ground}";',
            '            pg_type : "primary_ground";',
            "        }"]
    for port, entry in ports.items():
        rise, fall = entry["rise_capacitance_pf"], entry["fall_capacitance_pf"]
        out += [f'        pin ("{entry["input"]}") {{',
                '            direction : "input";',
                f"            capacitance : {(rise + fall) / 2:.6f};",
                f"            rise_capacitance : {rise:.6f};",
                f"            fall_capacitance : {fall:.6f};",
                f'            related_power_pin : "{supply}";',
                f'            related_ground_pin : "{ground}";',
                "        }"]
    for port, entry in ports.items():
        template = f"{name}_{port}"
        slews, loads = entry["slews_ns"], entry["loads_pf"]
        tables = entry["tables"]
        waveforms = {edge: None if edge in entry["withheld_edges"] else tables[edge]["times_ns"]
                     for edge in ("rise", "fall")}
        out += [f'        pin ("{port}") {{',
                '            direction : "output";',
                f'            function : "{entry["input"]}";',
                f"            max_capacitance : {entry['max_capacitance_pf']:.6f};",
                f'            related_power_pin : "{supply}";',
                f'            related_ground_pin : "{ground}";',
                "            timing () {",
                f'                related_pin : "{entry["input"]}";',
                '                timing_sense : "positive_unate";',
                '                timing_type : "combinational";']
        out += _table("cell_rise", template, slews, loads, tables["rise"]["delay_ns"], 16)
        out += _table("rise_transition", template, slews, loads, tables["rise"]["slew_ns"], 16, waveforms["rise"])
        out += _table("cell_fall", template, slews, loads, tables["fall"]["delay_ns"], 16)
        out += _table("fall_transition", template, slews, loads, tables["fall"]["slew_ns"], 16, waveforms["fall"])
        out += ["            }", "        }"]
    out += ["    }", "}"]
    return "\n".join(out) + "\n"


def load_result(build, corner, macro_name):
    path = Path(build) / "sweep" / corner / f"{macro_name}.json"
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"{path}: no sweep result; run 'ivex sweep' for corner {corner} first") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: unreadable sweep result ({error})") from None
    if not isinstance(result, dict):
        raise LibertyError(f"{path}: unreadable sweep result (a JSON {type(result).__name__}, not an object)")
    return result


def check_inputs(result, macro, corner_name, build):
    """Refuse a sweep whose recorded inputs (netlist, macro.yaml, header, mode, templates, ngspice) have changed."""
    where = Path(build) / "sweep" / corner_name / f"{macro.name}.json"
    stored = result.get("inputs")
    if not isinstance(stored, dict) or not stored:
        raise LibertyError(f"{where}: the sweep does not record its inputs; run 'ivex sweep' again")
    with tempfile.TemporaryDirectory() as folder:
        current = sweep.current_digests(macro, corner_name, folder)
    paths = {"the netlist": f"the netlist {macro.netlist_path}",
             "the macro description": f"the macro description {macro.yaml_path.resolve()}"}
    changed = [paths.get(name, name) for name in current if stored.get(name) != current[name]]
    if changed:
        raise LibertyError(f"{where}: {', '.join(changed)} changed since the sweep; run 'ivex sweep' again")


def check_probes(result, where):
    """Refuse a sweep whose record misses a judged probe in a cell of a port's final grid."""
    for port, entry in result["ports"].items():
        for key in ("probes", "withheld_edges", "slews_ns", "loads_pf"):
            if key not in entry:
                raise LibertyError(f"{where}: {port} records no {key}; run 'ivex sweep' again")
        spots = [(slew, load) for slew, load, _, _ in entry["probes"]]
        left = ecsm.unprobed_cells(entry["slews_ns"], entry["loads_pf"], spots)
        if left:
            a, b = left[0]
            slews, loads = entry["slews_ns"], entry["loads_pf"]
            raise LibertyError(f"{where}: {port} has {len(left)} cells that no probe judged, the first "
                               f"{slews[a]:g} to {slews[a + 1]:g} ns by {loads[b]:g} to {loads[b + 1]:g} pF")
        unknown = [edge for edge in entry["withheld_edges"] if edge not in ("rise", "fall")]
        if unknown:
            raise LibertyError(f"{where}: {port} withholds an unknown edge {unknown[0]!r}")


def withheld(result):
    """(port, edge, worst probe error in mV) of every edge whose ECSM groups are left out."""
    found = []
    for port, entry in result["ports"].items():
        for edge in entry["withheld_edges"]:
            worst = max((miss["errors_mv"][edge] for miss in entry["unresolved"]), default=float("nan"))
            found.append((port, edge, worst))
    return found


def written_run(path):
    """The sweep run that the first comment of a Liberty written by ivex emit names, or None."""
    with open(path, "rb") as handle:
        first = handle.readline().decode("utf-8", errors="replace").strip()
    found = re.fullmatch(r"/\* Written by ivex emit .*; run ([0-9a-f]+)\. \*/", first)
    return found.group(1) if found else None


def check_written(path, result, macro, corner_name, build):
    """Refuse a Liberty written from another sweep run than the one that the sweep result now records."""
    where = Path(build) / "sweep" / corner_name / f"{macro.name}.json"
    emit = f"run 'ivex emit --liberty --corner {corner_name}' again"
    written = written_run(path)
    if written is None:
        raise LibertyError(f"{path}: the first line does not name the sweep run the Liberty was written from; {emit}")
    recorded = result.get("run")
    if not isinstance(recorded, str) or not recorded:
        raise LibertyError(f"{where}: the sweep records no run; run 'ivex sweep' again")
    if written != recorded:
        raise LibertyError(f"{path}: written from sweep run {written}, but {where} now records run {recorded}; {emit}")


def write(macro, corner_name, build="build"):
    corner = kit.corner(corner_name)
    library = kit.read_kit_liberty(corner)
    result = load_result(build, corner.name, macro.name)
    check_inputs(result, macro, corner.name, build)
    check_probes(result, Path(build) / "sweep" / corner.name / f"{macro.name}.json")
    text = render(result, library, macro)
    path = Path(build) / "lib" / corner.name / f"{library_name(macro.name, corner.liberty_corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)

    # never leave a partial library under the real name
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path
