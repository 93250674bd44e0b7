import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ivex import kit
from ivex.xtalk import devices

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "devices" / "port0_second.sp"
AC_HZ = 1e6
BIAS_POINTS = 91  # AC runs over the output swing, 20 mV apart at 1.8 V


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    build = tmp_path_factory.mktemp("devices")
    ports, receiver, _ = devices.device_data(ROOT / "macro" / "macro.yaml", "tt", build=build)
    return ports, receiver, build


def netlist_device(subckt, instance):
    """Model and parameters of one instance, read from the macro netlist as written."""
    text = (ROOT / "macro" / "ivex_drv4.sp").read_text()
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    words = re.search(rf"^{instance}\s+(.*)$", body, re.MULTILINE).group(1).split()
    return " ".join(words[4:]), words[4]


@pytest.fixture(scope="module")
def second(measured):
    ports, _, build = measured
    corner = kit.corner("tt")
    nfet, nfet_model = netlist_device("ivex_port0", "XN2")
    pfet, _ = netlist_device("ivex_port0", "XP2")
    volts = np.linspace(0.0, corner.vdd, BIAS_POINTS)
    folder = build / "second"
    folder.mkdir()
    kit.write_spice_init(folder)
    deck = DECK.read_text().format(corner=corner.name, header=build / "devices" / "tt" / "header.spice",
                                   nfet=nfet, pfet=pfet, nfet_model=nfet_model, vdd=f"{corner.vdd:g}",
                                   vt=f"{ports['out0'].nfet.vt_v:.6g}",
                                   volts=" ".join(f"{value:.6g}" for value in volts))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE):
        values.setdefault(name, []).append(float(value))
    admittance = np.array(values["imag(-i(vout))"]).reshape(BIAS_POINTS, 2)
    capacitance = admittance / (2 * np.pi * AC_HZ)
    charge = [np.trapezoid(capacitance[:, column], volts) for column in (0, 1)]
    return {"r_chord": values["r_chord"][0], "idsat": values["idsat"][0], "vth": values["vth"][0],
            "cout_low": charge[0] / corner.vdd, "cout_high": charge[1] / corner.vdd}


def test_port0_nfet_resistance_at_the_origin(measured, second):
    nfet = measured[0]["out0"].nfet
    assert nfet.resistance_ohm == pytest.approx(second["r_chord"], rel=0.02), (
        f"out0 {nfet.name} resistance at the origin {nfet.resistance_ohm:.2f} ohm against "
        f"{second['r_chord']:.2f} ohm from Vds / Id at 5 mV")


def test_port0_nfet_idsat(measured, second):
    assert measured[0]["out0"].nfet.idsat_a == pytest.approx(second["idsat"], rel=0.01)


def test_port0_nfet_vt_against_the_model_threshold(measured, second):
    # the extrapolated threshold and BSIM4's own vth are two definitions, so they agree only to a few percent
    assert measured[0]["out0"].nfet.vt_v == pytest.approx(second["vth"], rel=0.05)


@pytest.mark.parametrize("state", ["low", "high"])
def test_port0_output_capacitance_against_ac(measured, second, state):
    value = getattr(measured[0]["out0"], f"cout_{state}_f")
    assert value == pytest.approx(second[f"cout_{state}"], rel=0.02, abs=0)


RECEIVER_DECK = Path(__file__).parent / "cases" / "devices" / "receiver_second.sp"
CHARGING_A = 10e-6  # current into the receiver's input
CHARGING_START_S = 100.5e-12  # middle of the current's 1 ps step


def test_receiver_input_capacitance_against_a_constant_current(measured, tmp_path):
    _, receiver, build = measured
    corner = kit.corner("tt")
    text, _ = devices.receiver_subckt()
    kit.write_spice_init(tmp_path)
    (tmp_path / "deck.sp").write_text(RECEIVER_DECK.read_text().format(
        corner=corner.name, header=build / "devices" / "tt" / "header.spice", subckt=text,
        vdd=f"{corner.vdd:g}", cell=devices.RECEIVER, current=f"{CHARGING_A:g}"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    times = dict(re.findall(r"^(t_rise|t_fall)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    rise = CHARGING_A * (float(times["t_rise"]) - CHARGING_START_S) / corner.vdd
    fall = CHARGING_A * (float(times["t_fall"]) - CHARGING_START_S) / corner.vdd
    assert (receiver.cin_rise_f, receiver.cin_fall_f) == (
        pytest.approx(rise, rel=0.02, abs=0), pytest.approx(fall, rel=0.02, abs=0))


PORT_DECK = Path(__file__).parent / "cases" / "devices" / "port0_port_second.sp"
PORT_RAMPS_S = (100e-12, 200e-12, 1800e-12, 1900e-12, 3500e-12)  # the deck's PWL corners and its stop
PORT_PARTS = ("up", "top", "down", "bottom")  # rising ramp, high hold, falling ramp, low hold


def test_port0_output_capacitance_with_its_predriver_against_meas(measured, tmp_path):
    ports, _, build = measured
    corner = kit.corner("tt")
    corners, _, _, stop = devices.trapezoid(corner.vdd, hold=devices.PORT_HOLD_S)
    assert [time for time, _ in corners[1:]] + [stop] == pytest.approx(PORT_RAMPS_S, rel=1e-9, abs=0)
    hold = PORT_RAMPS_S[2] - PORT_RAMPS_S[1]

    text = (ROOT / "macro" / "ivex_drv4.sp").read_text()
    subckt = re.search(r"^\.subckt ivex_port0\b.*?^\.ends[^\n]*", text, re.MULTILINE | re.DOTALL).group(0)
    kit.write_spice_init(tmp_path)
    (tmp_path / "deck.sp").write_text(PORT_DECK.read_text().format(
        corner=corner.name, header=build / "devices" / "tt" / "header.spice", subckt=subckt, vdd=f"{corner.vdd:g}"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE)}

    # i(vlow) and i(vhigh) run out of the node through the source, so every value is negated
    figures = []
    for state in ("low", "high"):
        value = {part: -values[f"{state}_{part}"] for part in PORT_PARTS + ("top_settled", "bottom_settled")}
        up = value["up"] + value["top"] - value["top_settled"] * hold
        down = value["down"] + value["bottom"] - value["bottom_settled"] * hold
        figures.append((up - down) / (2 * corner.vdd))
    port0 = ports["out0"]
    assert (port0.cout_port_low_f, port0.cout_port_high_f) == (
        pytest.approx(figures[0], rel=0.02, abs=0), pytest.approx(figures[1], rel=0.02, abs=0))
