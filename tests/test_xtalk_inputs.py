import dataclasses
import math
from pathlib import Path

import pytest

from ivex.xtalk import inputs, model
from ivex.xtalk.devices import DeviceData, PortData, ReceiverData
from ivex.xtalk import wires
from ivex.xtalk.wires import WireData

ROOT = Path(__file__).resolve().parents[1]
LIMIT = 0.005
TR_S = 500e-12  # given, so that alpha depends on the lumping alone

# Victim out0, aggressor out1, met2 at its pitch, 4000 um, tt, worked by hand in doc/crosstalk_model.rst
# from the rounded figures of doc/crosstalk_inputs.rst.
HAND = {
    "rise": {"Ca": 90.852e-15, "Cv": 20.303e-15, "chi": 0.52534, "alpha": 0.93678},
    "fall": {"Ca": 90.852e-15, "Cv": 20.679e-15, "chi": 0.55254, "alpha": 0.94259},
}


# ASSEMBLY BY HAND AT 4000 UM

@pytest.fixture(scope="module")
def gathered(tmp_path_factory):
    build = tmp_path_factory.mktemp("xtalk_inputs")
    assembled, _, _ = inputs.gather(ROOT / "macro" / "macro.yaml", "out0", "out1", "met2", 4000.0, corner="tt",
                                    build=build)
    return assembled


@pytest.mark.parametrize("edge", inputs.EDGES)
def test_4000um_inputs_against_the_hand_values(gathered, edge):
    assembled = gathered[edge]
    values = {"Ca": assembled.ca_f, "Cv": assembled.cv_f, "chi": assembled.chi,
              "alpha": inputs.evaluate(assembled, TR_S).alpha}
    misses = []
    for name, hand in HAND[edge].items():
        error = values[name] / hand - 1.0
        if not abs(error) <= LIMIT:
            misses.append(f"{name} at 4000 um ({edge} aggressor) is {values[name]:.6g} against {hand:.6g} "
                          f"worked by hand ({error:+.2%}, limit {LIMIT:.1%})")
    assert not misses, "\n".join(misses)


def test_4000um_sections_and_load(gathered):
    assembled = gathered["rise"]
    assert assembled.sections == 100
    assert assembled.ladder == pytest.approx(101 / 200)
    assert assembled.ra_ohm == pytest.approx(0.125 / 0.14 * 4000.0)
    assert assembled.cl_f == pytest.approx(assembled.ground_outer_f + assembled.coupling_f + assembled.receiver_f,
                                          rel=1e-6, abs=0)


# ASSEMBLY ON MADE-UP FIGURES

def device(flavour, resistance):
    return DeviceData(port="out0", name="XN2" if flavour == "nfet" else "XP2", model=f"model_{flavour}",
                      flavour=flavour, width_um=4.0, length_um=0.15, resistance_ohm=resistance, idsat_a=1e-3,
                      vt_v=0.7)


PORT = PortData(port="out0", corner="tt", vdd=1.8, nfet=device("nfet", 200.0), pfet=device("pfet", 400.0),
                cout_low_f=6e-15, cout_high_f=8e-15)
RECEIVER = ReceiverData(cell="inv", corner="tt", width_um=3.3, cin_rise_f=4e-15, cin_fall_f=4e-15)
WIRE = WireData(layer="met2", corner="tt", style="ngspice()", width_um=0.14, pitch_um=0.46, min_spacing_um=0.14,
                spacing_um=0.32, length_um=200.0, sheet_ohm_per_square=0.125, r_ohm_per_um=1.0,
                c_ground_middle_af_per_um=10.0, c_ground_outer_af_per_um=40.0, c_coupling_af_per_um=80.0,
                end_effect=0.0, run="wire")


def test_assembly_worked_by_hand():
    # 1000 um: N = 100, factor 101/200, line 1000 ohm, lines 10, 40 and 80 fF
    rise = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 1000.0, "rise")
    assert rise.rv_ohm == pytest.approx(1200.0)
    assert rise.ra_ohm == pytest.approx(1000.0)
    assert rise.cv_f == pytest.approx(10e-15 * 101 / 200 + 4e-15 + 6e-15 * 200 / 1200, rel=1e-6, abs=0)
    assert rise.ca_f == pytest.approx(40e-15 * 101 / 200 + 4e-15, rel=1e-6, abs=0)
    assert rise.coupling_f == pytest.approx(80e-15, rel=1e-6, abs=0)
    assert rise.chi == pytest.approx(700.0 / 1200.0)
    assert rise.cl_f == pytest.approx(124e-15, rel=1e-6, abs=0)

    fall = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 1000.0, "fall")
    assert fall.holder.startswith("XP2")
    assert fall.cv_f == pytest.approx(10e-15 * 101 / 200 + 4e-15 + 8e-15 * 400 / 1400, rel=1e-6, abs=0)


def test_equivalent_circuit_of_both_aggressors():
    rise = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 1000.0, "rise")
    circuit = rise.circuit(0.9)
    assert circuit.ra_ohm == pytest.approx(500.0)
    assert circuit.ca_f == pytest.approx(2.0 * rise.ca_f, rel=1e-6, abs=0)
    assert circuit.cc_f == pytest.approx(2.0 * 0.9 * 80e-15, rel=1e-6, abs=0)
    assert (circuit.rv_ohm, circuit.cv_f) == (rise.rv_ohm, rise.cv_f)


def test_ladder_factor_follows_the_section_count():
    at_limit = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 5000.0, "rise")
    past = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 5000.5, "rise")
    assert (at_limit.sections, past.sections) == (100, 101)
    assert past.ladder == pytest.approx(102 / 202)


def test_alpha_uses_the_unscaled_coupling():
    rise = inputs.assemble(PORT, RECEIVER, WIRE, "out1", 1000.0, "rise")
    result = inputs.evaluate(rise, 100e-12)
    tau0 = model.time_constants(rise.circuit()).tau0
    assert result.alpha_tau0 == pytest.approx(tau0, rel=1e-6, abs=0)
    assert result.alpha == pytest.approx((1 - rise.chi) * math.exp(-100e-12 / tau0) + rise.chi)
    assert result.vmax_v == pytest.approx(model.peak(rise.circuit(result.alpha), 100e-12, 1.8))


@pytest.mark.parametrize("length", [0.0, -1.0, float("nan")])
def test_length_of_zero_or_less_fails(length):
    with pytest.raises(model.ModelError, match="length"):
        inputs.assemble(PORT, RECEIVER, WIRE, "out1", length, "rise")


def test_unknown_edge_fails():
    with pytest.raises(inputs.InputError, match="edges are rise, fall"):
        inputs.assemble(PORT, RECEIVER, WIRE, "out1", 1000.0, "up")


@pytest.mark.parametrize("field, name", [("c_coupling_af_per_um", "met2 coupling C per um"),
                                         ("r_ohm_per_um", "met2 R per um"),
                                         ("c_ground_middle_af_per_um", "met2 middle ground C per um")])
@pytest.mark.parametrize("value", [None, float("nan"), 0.0])
def test_missing_wire_figure_fails_naming_it(field, name, value):
    wire = dataclasses.replace(WIRE, **{field: value})
    with pytest.raises(inputs.InputError, match=f"{name} from ivex wire met2"):
        inputs.assemble(PORT, RECEIVER, wire, "out1", 1000.0, "rise")


@pytest.mark.parametrize("edge, name", [("rise", "out0 XN2 resistance at the origin"),
                                        ("fall", "out0 XP2 resistance at the origin")])
def test_missing_device_figure_fails_naming_it(edge, name):
    port = dataclasses.replace(PORT, nfet=device("nfet", None), pfet=device("pfet", float("nan")))
    with pytest.raises(inputs.InputError, match=f"{name} from ivex device out0"):
        inputs.assemble(port, RECEIVER, WIRE, "out1", 1000.0, edge)


def test_missing_output_capacitance_fails_naming_it():
    port = dataclasses.replace(PORT, cout_high_f=None)
    inputs.assemble(port, RECEIVER, WIRE, "out1", 1000.0, "rise")
    with pytest.raises(inputs.InputError, match="out0 output capacitance held high"):
        inputs.assemble(port, RECEIVER, WIRE, "out1", 1000.0, "fall")


# LENGTH LIMITS

@pytest.mark.parametrize("layer, length, passes", [
    ("met5", 1.0, True), ("met5", 0.999, False), ("met2", 6000.0, True), ("met2", 6000.5, False),
    ("li1", 1000.0, True), ("li1", 1000.5, False), ("met2", float("nan"), False), ("met2", float("inf"), False),
    ("met2", "100", False), ("met2", None, False), ("met2", True, False),
])
def test_length_within_the_layer_limits(layer, length, passes):
    if passes:
        assert inputs.check_length(length, layer) == length
    else:
        least, greatest = inputs.length_range(layer)
        with pytest.raises(inputs.InputError, match=f"um on {layer}; it must be from {least:g} to {greatest:g} um"):
            inputs.check_length(length, layer)


def test_length_on_an_unknown_layer_fails():
    with pytest.raises(inputs.InputError, match=r"unknown layer 'met9' \(layers: li1, met1, met2, met3, met4, met5\)"):
        inputs.check_length(100.0, "met9")


def test_every_layer_of_ivex_wire_has_a_length_limit():
    assert list(inputs.MAX_LENGTH_UM) == list(wires.LAYERS)
