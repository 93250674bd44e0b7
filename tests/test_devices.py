import dataclasses

import numpy as np
import pytest

from ivex import macro
from ivex.xtalk import devices
from ivex.xtalk.devices import DeviceError

from macro_copy import copy_macro, narrow_port2_pfet

VDD = 1.8


# DRIVER RESISTANCE

def test_line_fit_gives_the_known_slope():
    vds = np.linspace(-0.02, 0.02, 41)
    current = vds / 250.0 + 3e-7 + 0.01 * vds ** 2  # a little curvature, even about the origin
    assert devices.origin_resistance(vds, current) == pytest.approx(250.0, rel=1e-9)


def test_line_fit_of_a_pfet_sweep_in_either_order():
    vds = np.linspace(0.02, -0.02, 41)
    assert devices.origin_resistance(vds, vds / 400.0) == pytest.approx(400.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(0.0, 0.04), (0.001, 0.04), (-0.04, 0.0), (-0.04, -0.001)])
def test_sweep_that_never_crosses_zero_fails(start, stop):
    vds = np.linspace(start, stop, 41)
    with pytest.raises(DeviceError, match="does not cross Vds = 0"):
        devices.origin_resistance(vds, vds / 250.0 + 1e-6)


def test_sweep_just_across_zero_passes():
    vds = np.linspace(-0.001, 0.04, 42)
    assert devices.origin_resistance(vds, vds / 250.0) == pytest.approx(250.0)


@pytest.mark.parametrize("vds, current, message", [
    ([-0.01, 0.01], [-1e-5, 1e-5], "at least three samples"),
    ([-0.01, 0.0, 0.01], [-1e-5, np.nan, 1e-5], "not finite"),
    ([-0.01, 0.0, 0.01, 0.02], [-1e-5, 0.0, 1e-5], "differ in length"),
    ([-0.01, 0.0, 0.01], [1e-5, 0.0, -1e-5], "not positive"),
])
def test_garbled_sweep_fails(vds, current, message):
    with pytest.raises(DeviceError, match=message):
        devices.origin_resistance(vds, current)


# SATURATION CURRENT

def test_idsat_is_the_magnitude_at_vdd():
    assert devices.saturation_current([0.0, -0.9, -VDD], [0.0, -1e-3, -1.5e-3], VDD) == pytest.approx(1.5e-3)
    assert devices.saturation_current([0.0, 0.9, VDD], [0.0, 1e-3, 2e-3], VDD) == pytest.approx(2e-3)


def test_idsat_sweep_that_stops_short_fails():
    with pytest.raises(DeviceError, match="not at"):
        devices.saturation_current([0.0, 0.9, 1.79], [0.0, 1e-3, 2e-3], VDD)


# THRESHOLD

def test_vt_worked_by_hand():
    # gm by central differences: 5, 17.5 and 20 uA/V at 0.1, 0.2 and 0.3 V, and 15 uA/V at the end.
    # Peak at 0.3 V with 3.5 uA: 0.3 - 3.5 / 20 = 0.125 V, less Vds / 2 = 0.025 V.
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = np.array([0.0, 0.0, 1.0, 3.5, 5.0]) * 1e-6
    assert devices.threshold_voltage(vgs, current, 0.05) == pytest.approx(0.1)
    assert devices.threshold_voltage(-np.array(vgs), -current, -0.05) == pytest.approx(0.1)


def test_vt_takes_the_earlier_peak_over_a_smaller_later_one():
    # gm of 10, 22.5, 20, 5 and 5 uA/V from 0 to 0.4 V, so the peak at 0.1 V with 1 uA gives 0.1 - 1 / 22.5 - 0.025 V
    vgs = [0.0, 0.1, 0.2, 0.3, 0.4]
    current = np.array([0.0, 1.0, 4.5, 5.0, 5.5]) * 1e-6
    assert devices.threshold_voltage(vgs, current, 0.05) == pytest.approx(0.1 - 1.0 / 22.5 - 0.025)


def test_vt_with_peak_at_the_sweep_end_fails():
    with pytest.raises(DeviceError, match="not decided"):
        devices.threshold_voltage([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.0, 1e-6, 2e-6, 4e-6], 0.05)


def test_vt_of_an_unordered_sweep_fails():
    with pytest.raises(DeviceError, match="not monotonic"):
        devices.threshold_voltage([0.0, 0.2, 0.1, 0.3, 0.4], [0.0, 0.0, 1e-6, 3.5e-6, 5e-6], 0.05)


# CHARGE OVER SWING

def forced(capacitance, conductance, held, tail=0.0, tail_s=1e-12):
    """Current into a node with capacitance and a driver of fixed conductance to one rail."""
    corners, rise, fall, stop = devices.trapezoid(VDD)
    time = np.linspace(0.0, stop, 20001)
    volts = np.interp(time, *zip(*corners))
    rail = 0.0 if held == "low" else VDD
    current = capacitance * np.gradient(volts, time) + conductance * (volts - rail)
    current += tail * np.exp(-np.clip(time - rise, 0.0, None) / tail_s) * (time > rise)
    return time, current, rise, fall


@pytest.mark.parametrize("held", ["low", "high"])
def test_output_capacitance_cancels_the_driver_current(held):
    time, current, rise, fall = forced(6e-15, 1 / 200.0, held)
    assert devices.output_capacitance(time, current, VDD, rise, fall, held) == pytest.approx(6e-15, rel=2e-3, abs=0)


def test_output_held_the_other_way_fails():
    time, current, rise, fall = forced(6e-15, 1 / 200.0, "high")
    with pytest.raises(DeviceError, match="not held low"):
        devices.output_capacitance(time, current, VDD, rise, fall, "low")


def test_output_still_settling_at_the_end_of_its_hold_fails():
    # a tail from the rising edge moves by 1.03e-5 A over the high hold's last quarter, against 1e-3
    # of the 9 mA drawn
    time, current, rise, fall = forced(6e-15, 1 / 200.0, "low", tail=-2e-4, tail_s=200e-12)
    with pytest.raises(DeviceError, match="hold is too short"):
        devices.output_capacitance(time, current, VDD, rise, fall, "low")


def test_output_settling_just_under_the_limit_passes():
    # 8.2e-6 A over the last quarter, 91 % of the limit
    time, current, rise, fall = forced(6e-15, 1 / 200.0, "low", tail=-2e-4, tail_s=170e-12)
    devices.output_capacitance(time, current, VDD, rise, fall, "low")


def test_output_settled_just_within_its_hold_passes():
    time, current, rise, fall = forced(6e-15, 1 / 200.0, "low", tail=-2e-4, tail_s=40e-12)
    assert devices.output_capacitance(time, current, VDD, rise, fall, "low") == pytest.approx(
        6e-15 - 2e-4 * 40e-12 / (2 * VDD), rel=2e-3, abs=0)


def test_input_capacitance_of_each_edge():
    corners, rise, fall, stop = devices.trapezoid(VDD)
    time = np.linspace(0.0, stop, 20001)
    volts = np.interp(time, *zip(*corners))
    rising = 4e-15 * np.gradient(volts, time) * (time < fall)
    falling = 3e-15 * np.gradient(volts, time) * (time >= fall)
    up, down = devices.input_capacitance(time, rising + falling, VDD, rise, fall)
    assert (up, down) == (pytest.approx(4e-15, rel=2e-3, abs=0), pytest.approx(3e-15, rel=2e-3, abs=0))


# NETLIST

def swap_port0_outputs(netlist):
    text = netlist.read_text()
    nfet = next(line for line in text.splitlines() if line.startswith("XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 "))
    pfet = next(line for line in text.splitlines() if line.startswith("XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 "))
    edited = text.replace(pfet + "\n" + nfet, nfet + "\n" + pfet)
    assert edited != text
    netlist.write_text(edited)


def test_output_devices_in_either_order(tmp_path):
    first = devices.output_stage(macro.load(copy_macro(tmp_path / "a")), "out0")
    yaml = copy_macro(tmp_path / "b")
    swap_port0_outputs(yaml.parent / "ivex_drv4.sp")
    swapped = macro.load(yaml)
    assert [device.name for device in swapped.output_devices("out0")] == ["XN2", "XP2"]
    again = devices.output_stage(swapped, "out0")
    assert [(device.name, device.flavour) for device in again] == [("XN2", "nfet"), ("XP2", "pfet")]
    assert again == first


def test_second_nfet_on_the_output_fails(tmp_path):
    yaml = copy_macro(tmp_path / "m")
    netlist = yaml.parent / "ivex_drv4.sp"
    text = netlist.read_text()
    line = "XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    netlist.write_text(text.replace(line, line + "\n" + line.replace("XN2", "XN3"), 1))
    with pytest.raises(DeviceError, match="exactly one nfet driving out, found XN2, XN3"):
        devices.output_stage(macro.load(yaml), "out0")


def test_output_nfet_with_its_bulk_off_the_rail_fails(tmp_path):
    yaml = copy_macro(tmp_path / "m")
    netlist = yaml.parent / "ivex_drv4.sp"
    text = netlist.read_text()
    line = "XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=4"
    netlist.write_text(text.replace(line, line.replace("VGND VGND", "VGND mid"), 1))
    with pytest.raises(DeviceError, match="XN2 has source VGND and bulk mid"):
        devices.output_stage(macro.load(yaml), "out0")


def test_device_line_keeps_the_netlist_words():
    nfet, pfet = devices.output_stage(macro.load(), "out3")
    assert devices._instance("t", ("d", "g", "s", "b"), pfet) == (
        "Xt d g s b sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74")
    assert (nfet.width, pfet.width) == (16.0, 32.0)


# WHOLE PORT

def port3_points(**edits):
    design = macro.load()
    subckt = dataclasses.replace(design.subckts["ivex_port3"], **edits)
    return devices.port_points("out3", design.port("out3"), subckt, VDD)


def test_port_is_placed_with_its_pins_wired_by_name():
    points = port3_points()
    circuit = points["low"].get("circuit").splitlines()
    assert circuit[1] == ".subckt ivex_port3 in out VPWR VGND" and circuit[-5] == ".ends ivex_port3"
    assert "XP1 mid in VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58" in circuit
    assert circuit[-4:] == ["Xout3_port out3_port_i out3_port_o out3_port_s 0 ivex_port3",
                            "Vsource_out3_port out3_port_s 0 0", "Vinput_out3_port out3_port_i 0 0",
                            "Vforce_out3_port out3_port_o 0 PWL(0 0 1e-9 0)"]
    assert points["high"].get("circuit") == points["low"].get("circuit")

    reordered = port3_points(pins=["VGND", "out", "VPWR", "in"]).get("low").get("circuit")
    assert "Xout3_port 0 out3_port_o out3_port_s out3_port_i ivex_port3" in reordered.splitlines()


def test_port_input_sits_at_the_rail_of_its_held_output():
    points = port3_points()
    assert points["low"].get("setup").splitlines()[:2] == ["alter vsource_out3_port dc = 1.8",
                                                            "alter vinput_out3_port dc = 0"]
    assert points["high"].get("setup").splitlines()[:2] == ["alter vsource_out3_port dc = 1.8",
                                                             "alter vinput_out3_port dc = 1.8"]
    for point in points.values():
        assert point.get("reset").splitlines()[:2] == ["alter vsource_out3_port dc = 0", "alter vinput_out3_port dc = 0"]
        assert point.get("vectors") == "i(vforce_out3_port)"
        assert point.get("tstop_s") == pytest.approx(100e-12 + 2 * (100e-12 + devices.PORT_HOLD_S),
                                                     rel=1e-6, abs=0)
    assert "1.8e-09 1.8 1.9e-09 0" in points["low"].get("setup")


def test_port_pin_that_is_none_of_its_four_fails():
    with pytest.raises(DeviceError, match="ivex_port3 of out3 has pin en, which is none of its input in, output out, "
                                          "supply VPWR or ground VGND"):
        port3_points(pins=["in", "out", "VPWR", "VGND", "en"])


def test_port_without_its_ground_pin_fails():
    with pytest.raises(DeviceError, match="ivex_port3 of out3 has no pin VGND; its pins are in out VPWR"):
        port3_points(pins=["in", "out", "VPWR"])


def test_port_that_places_another_subcircuit_fails():
    with pytest.raises(DeviceError, match=r"ivex_port3 of out3 places other subcircuits \(Xbuf\)"):
        port3_points(instances=[("Xbuf", ["mid", "out"], "ivex_buf")])


def test_port_with_a_fifth_pin_in_the_netlist_fails(tmp_path):
    yaml = copy_macro(tmp_path / "m")
    netlist = yaml.parent / "ivex_drv4.sp"
    text = netlist.read_text()
    edited = text.replace(".subckt ivex_port1 in out VPWR VGND", ".subckt ivex_port1 in out VPWR VGND en")
    edited = edited.replace("X1 in1 out1 VPWR VGND ivex_port1", "X1 in1 out1 VPWR VGND in0 ivex_port1")
    netlist.write_text(edited)
    with pytest.raises(DeviceError, match="ivex_port1 of out1 has pin en, which is none of"):
        devices.plan(macro.load(yaml), "tt", tmp_path / "build")


# RECEIVER

def test_receiver_netlist_without_the_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(DeviceError, match="no subcircuit sky130_fd_sc_hd__inv_2"):
        devices.receiver_subckt(cells)


def test_missing_receiver_netlist_fails(tmp_path):
    with pytest.raises(DeviceError, match="cannot read"):
        devices.receiver_subckt(tmp_path / "none.spice")


def test_receiver_with_other_pins_fails():
    with pytest.raises(DeviceError, match="has pins A B VGND"):
        devices.receiver_points(VDD, ".subckt x A B VGND\n.ends", ["A", "B", "VGND"])


def test_receiver_width_from_the_kit_netlist():
    text, pins = devices.receiver_subckt()
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert devices.receiver_width(text) == pytest.approx(2 * 0.65 + 2 * 1.0)


# POINT KEYS

def test_one_device_edit_changes_only_its_own_points(tmp_path):
    first = devices.plan(macro.load(copy_macro(tmp_path / "a")), "tt", tmp_path / "build")
    yaml = copy_macro(tmp_path / "b")
    narrow_port2_pfet(yaml.parent / "ivex_drv4.sp")
    second = devices.plan(macro.load(yaml), "tt", tmp_path / "build")
    keys = [{point.name: plan.run.key(point) for point in plan.run.points} for plan in (first, second)]
    changed = sorted(name for name in keys[0] if keys[0][name] != keys[1][name])
    assert changed == ["out2_out_high", "out2_out_low", "out2_port_high", "out2_port_low", "out2_xp2_origin",
                       "out2_xp2_output", "out2_xp2_transfer"]
    assert first.run_id != second.run_id
