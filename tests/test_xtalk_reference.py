import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from macro_copy import copy_macro

from ivex import kit, macro, sweep
from ivex.spice.cache import Cache
from ivex.xtalk import inputs, model, reference, study, transition
from ivex.xtalk.devices import DeviceData, PortData, ReceiverData
from ivex.xtalk.reference import Case, ReferenceError
from ivex.xtalk.wires import WireData

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# DESIGN-REVIEW FINDING 16 AT ITS NEAREST FIT POINT

# Victim out0, aggressor out1, 100 um of met2, rising, tt, 0.05 ns input: the transistor ladder's Vmax/VDD
# and the model's relative error with each candidate Tr, from the Tr-measure study's run of this point
FINDING16_VMAX = 0.074726
FINDING16_ERRORS = {"20-80": -0.2055, "30-70": -0.1004, "10-90": -0.3367, "peak-slope": +0.0192}


def test_finding16_case(out0_out1):
    plan = reference.transistor_plan(out0_out1, [100.0], [0.05])
    reference.simulate([plan])
    case = Case(100.0, 0.05, "rise")
    peak = reference.peaks(plan)[case]
    assert peak.vmax_over_vdd == pytest.approx(FINDING16_VMAX, rel=1e-4)
    model_inputs = out0_out1.inputs(100.0, "rise")
    for measure, recorded in FINDING16_ERRORS.items():
        tr = study.measured_tr(out0_out1, case, peak, measure)
        error = study.relative_error(inputs.evaluate(model_inputs, tr).vmax_over_vdd, peak.vmax_over_vdd)
        assert error == pytest.approx(recorded, abs=5e-4), measure

    # the adopted measure holds this point by the 2 points of VDD, not by 15 %
    adopted = study.measured_tr(out0_out1, case, peak)
    assert study.normalised_error(inputs.evaluate(model_inputs, adopted).vmax_over_vdd, peak.vmax_over_vdd) < 1.0


# CANDIDATE TR MEASURES

# 20 % at 1 ns, 30 % at 1.5 ns, 70 % at 2 ns, 80 % at 3 ns, so each measure gives its own Tr
HAND_TIME = np.array([0.0, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0]) * 1e-9
HAND_RISE = np.array([0.0, 0.36, 0.54, 1.26, 1.44, 1.8, 1.8])
HAND_TR = {"20-80": 2.0e-9 / 0.6, "30-70": 0.5e-9 / 0.4, "10-90": 3.0e-9 / 0.8, "peak-slope": 1.8 / 1.44e9}


@pytest.mark.parametrize("edge", transition.EDGES)
@pytest.mark.parametrize("measure", list(HAND_TR))
def test_each_measure_on_a_waveform_worked_by_hand(measure, edge):
    volts = HAND_RISE if edge == "rise" else VDD - HAND_RISE
    tr = transition.MEASURES[measure](HAND_TIME, volts, VDD, edge)
    assert tr == pytest.approx(HAND_TR[measure], rel=1e-6, abs=0)


def test_the_model_measure_is_one_of_the_candidates():
    measure = transition.tr_measure(HAND_TIME, HAND_RISE, VDD, "rise")
    assert measure in [pytest.approx(value, rel=1e-12, abs=0) for value in HAND_TR.values()]


@pytest.mark.parametrize("measure", list(HAND_TR))
def test_measure_of_an_edge_that_stops_short_fails(measure):
    short = np.minimum(HAND_RISE, 1.2)
    with pytest.raises(transition.TransitionError, match="rise near end"):
        transition.MEASURES[measure](HAND_TIME, short, VDD, "rise")


@pytest.mark.parametrize("measure", list(HAND_TR))
def test_measure_of_the_wrong_edge_fails(measure):
    with pytest.raises(transition.TransitionError):
        transition.MEASURES[measure](HAND_TIME, HAND_RISE, VDD, "fall")


# THE WRITTEN DECK

def device(flavour, resistance):
    return DeviceData(port="out0", name="XN2" if flavour == "nfet" else "XP2", model=f"model_{flavour}",
                      flavour=flavour, width_um=4.0, length_um=0.15, resistance_ohm=resistance, idsat_a=2e-3,
                      vt_v=0.5)


def made_up_ports(cout_low=6e-15):
    return {name: PortData(port=name, corner="tt", vdd=VDD, nfet=device("nfet", 200.0), pfet=device("pfet", 400.0),
                           cout_low_f=cout_low, cout_high_f=8e-15)
            for name in ("out0", "out1", "out2", "out3")}


WIRE = WireData(layer="met2", corner="tt", style="ngspice()", width_um=0.14, pitch_um=0.46, min_spacing_um=0.14,
                spacing_um=0.32, length_um=200.0, sheet_ohm_per_square=0.125, r_ohm_per_um=0.9,
                c_ground_middle_af_per_um=8.0, c_ground_outer_af_per_um=43.0, c_coupling_af_per_um=37.0,
                end_effect=0.0, run="wire")


@pytest.fixture
def made_up(tmp_path):
    design = macro.load(ROOT / "macro" / "macro.yaml")
    header = kit.write_model_header("tt", tmp_path / "header.spice")
    setting = sweep.make_setting(design, "tt", tmp_path, jobs=1, header=header)
    text, pins = reference.devices.receiver_subckt()
    return reference.Context(design=design, victim="out0", aggressor="out1", setting=setting, wire=WIRE,
                             ports=made_up_ports(), receiver=ReceiverData("inv", "tt", 3.0, 4e-15, 4e-15),
                             receiver_text=text, receiver_pins=pins, runs=())


def elements(text, prefix):
    values = [float(words[3]) for words in (line.split() for line in text.splitlines())
              if words and re.fullmatch(prefix + r"\d+", words[0])]
    return len(values), sum(values)


@pytest.mark.parametrize("length", [100.0, 4000.0])
def test_deck_totals_against_the_wire_figures(made_up, length):
    plan = reference.transistor_plan(made_up, [length], [0.1])
    files = plan.run.files(plan.run.points)
    assert len(files) == 1
    text = next(iter(files.values()))
    count = model.sections(length)
    expected = {"Ra": WIRE.r_ohm_per_um * length, "Rv": WIRE.r_ohm_per_um * length, "Rb": WIRE.r_ohm_per_um * length,
                "Ca": 43e-18 * length, "Cb": 43e-18 * length, "Cv": 8e-18 * length,
                "Cav": 37e-18 * length, "Cvb": 37e-18 * length}
    for prefix, total in expected.items():
        found, summed = elements(text, prefix)
        assert found == count, prefix
        assert summed == pytest.approx(total, rel=1e-7, abs=0), prefix
    assert f"a{count} " in text and f"v{count} " in text
    assert str(made_up.setting.header_path) in text


def test_deck_places_the_drivers_and_receivers(made_up):
    plan = reference.transistor_plan(made_up, [200.0], [0.1])
    text = next(iter(plan.run.files(plan.run.points).values()))
    assert re.search(r"^Xvictim victim_in v0 vpwr vgnd ivex_port0$", text, re.MULTILINE)
    assert re.search(r"^Xaggressor_a aggressor_in a0 vpwr vgnd ivex_port1$", text, re.MULTILINE)
    assert re.search(r"^Xaggressor_b aggressor_in b0 vpwr vgnd ivex_port1$", text, re.MULTILINE)
    for line in "avb":
        assert re.search(rf"^Xreceiver_{line} .*\b{line}{model.sections(200.0)}\b.* sky130_fd_sc_hd__inv_2$", text,
                         re.MULTILINE)
    setups = {case.edge: plan.cases[case].get("setup") for case in plan.cases}
    assert "alter vvictim dc = 0\n" in setups["rise"] + "\n"
    assert "alter vvictim dc = 1.8\n" in setups["fall"] + "\n"


# TIME BOUNDS

def test_slowest_time_constant_worked_by_hand(made_up):
    # One section of 1000 ohm and coupling too small to matter, so each line is a two-node RC chain:
    # drivers of 1.8 V / 2 mA = 900 ohm with the larger output capacitance, 8 fF, at the near end, and the
    # line's ground capacitance and the 4 fF receiver at the far end. Lines a and b fold into one of twice
    # the conductance and capacitance: 450 ohm and 16 fF, then 500 ohm and 88 fF. Its time constants are
    # the roots of 1 + b1 s + b2 s^2 with b1 = 16 x 450 + 88 x 450 + 88 x 500 fF ohm = 90.8 ps and
    # b2 = 16 x 88 x 450 x 500 fF^2 ohm^2 = 3.168e-22 s^2, so the slower is (b1 + sqrt(b1^2 - 4 b2)) / 2
    # = 87.166 ps. The victim's chain, 900 ohm and 8 fF, then 1000 ohm and 14 fF, is slower than 30.5 ps.
    geometry = reference.Line(length_um=1000.0, sections=1, r_ohm=1000.0, c_middle_f=10e-15, c_outer_f=40e-15,
                              c_coupling_f=1e-24)
    driver, settling = reference.time_bounds(made_up, geometry, "rise")
    assert settling == pytest.approx(87.166e-12, rel=1e-4, abs=0)
    assert driver == pytest.approx(900.0 * (40e-15 + 1e-24 + 4e-15 + 8e-15), rel=1e-9, abs=0)


def test_slower_victim_sets_the_bound(made_up):
    # the victim's holder at a tenth of the current makes its own chain the slower one
    victim = made_up.ports["out0"]
    made_up.ports = dict(made_up.ports, out0=dataclasses.replace(victim, nfet=dataclasses.replace(victim.nfet,
                                                                                                  idsat_a=2e-4)))
    geometry = reference.Line(length_um=1000.0, sections=1, r_ohm=1000.0, c_middle_f=10e-15, c_outer_f=40e-15,
                              c_coupling_f=1e-24)
    _, rising = reference.time_bounds(made_up, geometry, "rise")
    _, falling = reference.time_bounds(made_up, geometry, "fall")

    # 9000 ohm and 8 fF, then 1000 ohm and 14 fF: b1 = 72 + 126 + 14 ps, b2 = 8 x 14 x 9000 x 1000 fF^2 ohm^2
    b1, b2 = 212e-12, 8e-15 * 14e-15 * 9000.0 * 1000.0
    assert rising == pytest.approx((b1 + (b1 * b1 - 4 * b2) ** 0.5) / 2, rel=1e-4, abs=0)
    assert falling == pytest.approx(87.166e-12, rel=1e-4, abs=0)


def test_bound_grows_with_the_coupling(made_up):
    thin = reference.Line(length_um=1000.0, sections=10, r_ohm=1000.0, c_middle_f=10e-15, c_outer_f=40e-15,
                          c_coupling_f=1e-15)
    thick = dataclasses.replace(thin, c_coupling_f=80e-15)
    assert reference.time_bounds(made_up, thick, "rise")[1] > reference.time_bounds(made_up, thin, "rise")[1]


def test_missing_wire_figure_fails(made_up):
    made_up.wire = dataclasses.replace(WIRE, c_coupling_af_per_um=None)
    with pytest.raises(ReferenceError, match="coupling C per um from ivex wire is None"):
        reference.transistor_plan(made_up, [200.0], [0.1])


def test_missing_device_figure_fails(made_up):
    made_up.ports = dict(made_up_ports(), out0=made_up_ports(cout_low=None)["out0"])
    with pytest.raises(ReferenceError, match="out0 output capacitance held low from ivex device is None"):
        reference.transistor_plan(made_up, [200.0], [0.1])


# PEAK AND SETTLING

def bump(first, second, final=0.0):
    time = np.linspace(0.0, 10e-9, 1001)
    volts = first * np.exp(-((time - 2e-9) / 0.5e-9) ** 2) + second * np.exp(-((time - 6e-9) / 0.5e-9) ** 2)
    volts[-1] = final
    return time, volts


@pytest.mark.parametrize("first, second, at", [(0.3, 0.2, 2e-9), (0.2, 0.3, 6e-9)])
def test_peak_is_the_larger_excursion_in_either_order(first, second, at):
    vmax, peak_s, _, _ = reference.victim_peak(*bump(first, second), VDD, "rise")
    assert vmax == pytest.approx(max(first, second) / VDD)
    assert peak_s == pytest.approx(at, rel=1e-6, abs=0)


def test_falling_aggressor_counts_downwards_from_vdd():
    time, volts = bump(0.3, 0.0)
    vmax, _, quiet, _ = reference.victim_peak(time, VDD - volts, VDD, "fall")
    assert (vmax, quiet) == (pytest.approx(0.3 / VDD, rel=1e-6), pytest.approx(VDD, rel=1e-6))


@pytest.mark.parametrize("final, settled", [(0.0099 * VDD, True), (0.0101 * VDD, False)])
def test_settling_limit(final, settled):
    record = bump(0.3, 0.0, final)
    if settled:
        reference.victim_peak(*record, VDD, "rise")
    else:
        with pytest.raises(ReferenceError, match="has not settled"):
            reference.victim_peak(*record, VDD, "rise")


def test_victim_not_held_fails():
    time, volts = bump(0.3, 0.0)
    with pytest.raises(ReferenceError, match="not held at 1.8 V"):
        reference.victim_peak(time, volts + 0.1, VDD, "fall")


@pytest.mark.parametrize("record", [(np.array([0.0, 1e-9]), np.array([0.0, 0.0])),
                                    (np.linspace(0, 1e-9, 5), np.array([0.0, np.nan, 0.0, 0.0, 0.0]))])
def test_garbled_record_fails(record):
    with pytest.raises(ReferenceError, match="garbled"):
        reference.victim_peak(*record, VDD, "rise")


def test_unsettled_run_names_its_deck(made_up):
    plan = reference.transistor_plan(made_up, [200.0], [0.1])
    for case, point in plan.cases.items():
        time, volts = bump(0.3, 0.0, final=0.05)
        sign = 1.0 if case.edge == "rise" else -1.0
        far = (0.0 if case.edge == "rise" else VDD) + sign * volts
        Cache(made_up.setting.cache_root).put(plan.run.key(point), {
            "time": time, "v(a0)": np.zeros_like(time), f"v(v{point.get('sections')})": far})
    with pytest.raises(ReferenceError, match=re.escape(str(plan.deck)) + ".*has not settled"):
        reference.peaks(plan)


# RECORDED DRIVE

@pytest.mark.parametrize("tolerance", [1e-4, 1e-3])
def test_thinned_waveform_stays_within_its_tolerance(tolerance):
    time = np.linspace(0.0, 2e-9, 4001)
    volts = VDD / (1.0 + np.exp(-(time - 1e-9) / 0.1e-9))
    kept = reference.thin(time, volts, tolerance)
    assert kept[0] == 0 and kept[-1] == time.size - 1
    assert 10 < kept.size < 400
    error = np.abs(np.interp(time, time[kept], volts[kept]) - volts)
    assert error.max() <= tolerance
    assert error.max() > tolerance / 4  # no more samples than it needs


def test_straight_waveform_thins_to_its_ends():
    time = np.linspace(0.0, 1e-9, 101)
    assert reference.thin(time, 1.8 * time / 1e-9, 1e-4).tolist() == [0, 100]


# STUDY FIGURES

@pytest.mark.parametrize("model, ngspice, expected", [
    (0.23, 0.2, 1.0), (0.2301, 0.2, 1.0033), (0.17, 0.2, 1.0),  # 15 % either way
    (0.12, 0.1, 1.0), (0.1201, 0.1, 1.005),  # 2 points of VDD below 2/15
])
def test_normalised_error_at_its_limits(model, ngspice, expected):
    assert study.normalised_error(model, ngspice) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("model, ngspice", [(float("nan"), 0.1), (0.1, -0.1)])
def test_garbled_error_fails(model, ngspice):
    with pytest.raises(study.StudyError):
        study.normalised_error(model, ngspice)


def rows_with(errors):
    case = Case(100.0, 0.05, "rise")
    return [study.MeasureRow(pair=("out0", "out1"), case=case, ngspice=0.5, recorded=0.5, tr_s={}, ramp={},
                             model={measure: 0.5 * (1 + error) for measure, error in zip(transition.MEASURES, row)})
            for row in errors]


@pytest.mark.parametrize("errors, best", [
    ([(0.10, 0.05, 0.30, 0.30), (0.02, 0.12, 0.30, 0.30)], "20-80"),
    ([(0.02, 0.12, 0.30, 0.30), (0.10, 0.05, 0.30, 0.30)], "20-80"),
    ([(0.12, 0.10, 0.30, 0.30), (0.05, 0.02, 0.30, 0.30)], "30-70"),
    ([(0.05, 0.02, 0.30, 0.30), (0.12, 0.10, 0.30, 0.30)], "30-70"),
])
def test_adopted_measure_has_the_smallest_worst_error(errors, best):
    adopted, worst = study.adopt(rows_with(errors))
    assert adopted == best
    assert worst[best] == pytest.approx(max(abs(row[list(transition.MEASURES).index(best)]) for row in errors) / 0.15)


def test_study_without_points_fails():
    with pytest.raises(study.StudyError, match="no points"):
        study.adopt([])


@pytest.mark.parametrize("order", [(0.1, -0.2), (-0.2, 0.1)])
def test_worst_known_tr_error_by_magnitude_in_either_order(order):
    rows = [study.KnownRow(pair=("out0", "out1"), case=Case(200.0, 0.1, "rise"), tr_s=1e-10, ngspice=0.5,
                           model=0.5 * (1 + error)) for error in order]
    assert study.worst_known(rows).error == pytest.approx(-0.2)


# SECOND SIMULATIONS

@pytest.fixture(scope="module")
def out0_out1(tmp_path_factory):
    build = tmp_path_factory.mktemp("reference")
    return reference.context(ROOT / "macro" / "macro.yaml", "out0", "out1", "met2", corner="tt", build=build)


# the shortest length of the sets, the length where the section study found the ladder furthest from its
# 4N run, and the longest length on the floor of the section rule
SECOND_LENGTHS_UM = (100.0, 1000.0, 5000.0)
SECTION_LIMIT = 0.005


@pytest.fixture(scope="module")
def out2_out3(tmp_path_factory):
    build = tmp_path_factory.mktemp("reference_sections")
    return reference.context(ROOT / "macro" / "macro.yaml", "out2", "out3", "met2", corner="tt", build=build)


@pytest.fixture(scope="module")
def section_counts(out2_out3):
    plans = [reference.transistor_plan(out2_out3, SECOND_LENGTHS_UM, [0.1], "ladder_1n"),
             reference.transistor_plan(out2_out3, SECOND_LENGTHS_UM, [0.1], "ladder_4n",
                                       lambda length: 4 * model.sections(length))]
    reference.simulate(plans, jobs=2)
    return plans, [reference.peaks(plan) for plan in plans]


def test_section_rule_ends_its_floor_at_the_last_length():
    assert model.sections(SECOND_LENGTHS_UM[-1]) == model.MIN_SECTIONS
    assert model.sections(SECOND_LENGTHS_UM[-1] + 1.0) == model.MIN_SECTIONS + 1
    assert model.sections(SECOND_LENGTHS_UM[0]) == model.MIN_SECTIONS


def test_ladder_against_four_times_its_sections(section_counts):
    (plan, fine_plan), (plain, fine) = section_counts
    misses = []
    for case, peak in plain.items():
        error = peak.vmax_over_vdd / fine[case].vmax_over_vdd - 1.0
        print(f"{case.name}: {peak.vmax_over_vdd:.5f} at N = {plan.cases[case].get('sections')} against "
              f"{fine[case].vmax_over_vdd:.5f} at {fine_plan.cases[case].get('sections')} ({error:+.3%})")
        if not abs(error) <= SECTION_LIMIT:
            misses.append(f"{case.name}: {error:+.3%} against the 4N ladder, limit {SECTION_LIMIT:.1%}")
    assert len(plain) == 2 * len(SECOND_LENGTHS_UM) and not misses, "\n".join(misses)


def test_finer_ladder_is_asked_for_by_count(out2_out3):
    plan = reference.transistor_plan(out2_out3, [5000.0], [0.1], "ladder_4n", lambda length: 4 * model.sections(length))
    assert {point.get("sections") for point in plan.cases.values()} == {400}
    with pytest.raises(ReferenceError, match="0 ladder sections"):
        reference.transistor_plan(out2_out3, [5000.0], [0.1], "ladder_none", lambda length: 0)


@pytest.mark.parametrize("edge", transition.EDGES)
def test_peak_against_ngspice_meas(section_counts, tmp_path, edge):
    (plan, _), (found, _) = section_counts
    case = Case(100.0, 0.1, edge)
    point = plan.cases[case]
    files = plan.run.files([point])
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    far = f"v(v{point.get('sections')})"
    extreme = "max" if edge == "rise" else "min"
    (tmp_path / "deck.sp").write_text("\n".join([
        "* peak of the victim's far end by ngspice's own measure", ".control", "set num_threads=1",
        f"source {next(iter(files))}", point.get("setup"),
        f"tran {point.get('tstep')} {point.get('tstop')} 0 {point.get('tmax')}",
        f"meas tran quiet find {far} at=0", f"meas tran extreme {extreme} {far}", "quit", ".endc", ".end", ""]))
    kit.write_spice_init(tmp_path)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(quiet|extreme)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    assert set(values) == {"quiet", "extreme"}, result.stdout
    measured = abs(float(values["extreme"]) - float(values["quiet"])) / VDD
    assert found[case].vmax_over_vdd == pytest.approx(measured, rel=1e-5)


def test_linear_ladder_holds_the_driver_resistance_and_capacitances(made_up):
    case = Case(1000.0, 0.1, "fall", "known")
    plan = reference.ramp_plan(made_up, {case: 200e-12}, victim="resistor", cout_f={"rise": 6e-15, "fall": 8e-15})
    text = next(iter(plan.run.files(plan.run.points).values()))
    assert re.search(r"^Rvictim v0 victim_rail 400$", text, re.MULTILINE)
    assert re.search(r"^Cvictim v0 0 8e-15$", text, re.MULTILINE)
    for line in "avb":
        assert re.search(rf"^Creceiver_{line} {line}{model.sections(1000.0)} 0 4e-15$", text, re.MULTILINE)
    assert "sky130_fd_pr" not in text and ".include" not in text
    assert re.search(r"^Vaggressor a0 0 PWL", text, re.MULTILINE) and "Vtie b0 a0 0" in text
    assert "alter vvictim dc = 1.8" in plan.cases[case].get("setup")
    assert "1.8 2e-11 1.8 2.2e-10 0" in plan.cases[case].get("setup")


def test_ramp_of_no_time_fails(made_up):
    with pytest.raises(ReferenceError, match="Tr 0.0 s"):
        reference.ramp_plan(made_up, {Case(200.0, 0.1, "rise", "known"): 0.0})


# SLEWS OF THE POINT SETS

@pytest.mark.parametrize("old, new, message", [
    ("slews_ns: [0.05, 1.0]", "slews_ns: [0.0099, 1.0]", "crosstalk.fit.slews_ns: input slew 0.0099 ns"),
    ("slews_ns: [0.1, 0.5]", "slews_ns: [0.1, 1.501]", "crosstalk.check.slews_ns: input slew 1.501 ns"),
])
def test_set_slew_outside_the_slew_grid_fails_before_any_run(tmp_path, old, new, message):
    path = copy_macro(tmp_path / "macro")
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=re.escape(f"{path}: {message}; it must be from 0.01 to 1.5 ns")):
        study.contexts(path, build=tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_set_slews_at_the_grid_ends_pass(tmp_path):
    path = copy_macro(tmp_path / "macro")
    path.write_text(path.read_text().replace("slews_ns: [0.05, 1.0]", "slews_ns: [0.01, 1.5]"))
    design = macro.load(path)
    study.check_slews(design, design.crosstalk)
