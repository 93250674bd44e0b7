import math

import numpy as np
import pytest

from ivex.xtalk import inputs, model

# Equivalent circuit of victim port 0 and aggressor port 1 at 4000 um of met2 at its pitch, tt, before
# alpha: the three-line system already folded into one aggressor (Ra/2, 2 Ca, 2 Cc).
RV_OHM = 3762.0
RA_OHM = 1786.0
CV_F = 20.34e-15
CA_F = 182.1e-15
CC_F = 645e-15
VDD = 1.8

GRID_POINTS = 2000
GOLDEN_STEPS = 60
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0


def long_line(**changes):
    values = dict(rv_ohm=RV_OHM, ra_ohm=RA_OHM, cv_f=CV_F, ca_f=CA_F, cc_f=CC_F)
    values.update(changes)
    return model.Circuit(**values)


def appendix_time_constants(rv, ra, cv, ca, cc):
    """(A1) to (A3) as the paper prints them."""
    a = rv * ra * (cv * cc + cv * ca + cc * ca)
    b = ra * (ca + cc) + rv * (cv + cc)
    tau0 = math.sqrt(b * b - 4.0 * a)
    return tau0, 2.0 * a / (b + tau0), 2.0 * a / (b - tau0)


def printed_peak(circuit, tr_s, vdd):
    """Equation (3) as printed, with Y1 = exp(-Tr/tau1) - 1 and Y2 = exp(-Tr/tau2) - 1."""
    tau0, tau1, tau2 = appendix_time_constants(circuit.rv_ohm, circuit.ra_ohm, circuit.cv_f, circuit.ca_f,
                                               circuit.cc_f)
    y1 = math.exp(-tr_s / tau1) - 1.0
    y2 = math.exp(-tr_s / tau2) - 1.0
    ratio = y1 / y2
    bracket = tau1 * y1 * ratio ** (tau2 / (tau1 - tau2)) - tau2 * y2 * ratio ** (tau1 / (tau1 - tau2))
    return circuit.rv_ohm * circuit.cc_f * vdd / (tau0 * tr_s) * bracket


def numerical_peak(circuit, tr_s, vdd):
    """Time and value of the largest victim voltage: a fixed grid, then golden-section refinement."""
    def voltage(time):
        return float(model.victim_voltage(circuit, tr_s, vdd, time))

    tau2 = model.time_constants(circuit).tau2
    grid = np.linspace(0.0, tr_s + 10.0 * tau2, GRID_POINTS)
    best = int(np.argmax(model.victim_voltage(circuit, tr_s, vdd, grid)))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, GRID_POINTS - 1)]
    for _ in range(GOLDEN_STEPS):
        left = high - GOLDEN * (high - low)
        right = low + GOLDEN * (high - low)
        if voltage(left) < voltage(right):
            low = left
        else:
            high = right
    time = 0.5 * (low + high)
    return time, voltage(time)


# TIME CONSTANTS

def test_time_constants_match_the_appendix():
    tau0, tau1, tau2 = appendix_time_constants(RV_OHM, RA_OHM, CV_F, CA_F, CC_F)
    taus = model.time_constants(long_line())
    assert (taus.tau0, taus.tau1, taus.tau2) == (pytest.approx(tau0, rel=1e-12, abs=0),
                                                 pytest.approx(tau1, rel=1e-12, abs=0),
                                                 pytest.approx(tau2, rel=1e-12, abs=0))
    assert taus.tau1 < taus.tau2


# SLOW RAMP

def slow_ramp_error(tr_s):
    circuit = long_line()
    limit = circuit.rv_ohm * circuit.cc_f * VDD / tr_s
    return abs(model.peak(circuit, tr_s, VDD) - limit) / limit


def test_slow_ramp_approaches_rv_cc_vdd_over_tr():
    _, _, tau2 = appendix_time_constants(RV_OHM, RA_OHM, CV_F, CA_F, CC_F)
    assert slow_ramp_error(1000.0 * tau2) < 1e-3


def test_slow_ramp_limit_is_reached_near_seven_tau2():
    # design-review finding 19 puts the 0.1 % crossing near 7 tau2 at 4000 um
    _, _, tau2 = appendix_time_constants(RV_OHM, RA_OHM, CV_F, CA_F, CC_F)
    assert slow_ramp_error(7.5 * tau2) < 1e-3
    assert slow_ramp_error(6.5 * tau2) > 1e-3


# STEP LIMIT

def test_equal_lines_and_a_step_give_sakurais_closed_form():
    # Ra = Rv = 1 kohm, Ca = Cv = C = 60 fF, Cc = 20 fF, VDD = 1.8 V
    #   tau1 = R C = 60 ps, tau2 = R (C + 2 Cc) = 100 ps, tau0 = 2 R Cc = 40 ps
    #   r = C / (C + 2 Cc) = 60 / 100 = 0.6
    #   C / 2Cc = 60 / 40 = 1.5 and (C + 2Cc) / 2Cc = 100 / 40 = 2.5
    #   r^1.5 = 0.6 * sqrt(0.6) = 0.6 * 0.774597 = 0.464758
    #   r^2.5 = 0.6 * r^1.5 = 0.278855
    #   Vmax = 1.8 / 2 * (0.464758 - 0.278855) = 0.9 * 0.185903 = 0.167313 V
    circuit = model.Circuit(rv_ohm=1000.0, ra_ohm=1000.0, cv_f=60e-15, ca_f=60e-15, cc_f=20e-15)
    taus = model.time_constants(circuit)
    assert (taus.tau0, taus.tau1, taus.tau2) == (pytest.approx(40e-12, rel=1e-6, abs=0),
                                                 pytest.approx(60e-12, rel=1e-6, abs=0),
                                                 pytest.approx(100e-12, rel=1e-6, abs=0))

    by_hand = 0.167313
    assert model.step_peak(circuit, 1.8) == pytest.approx(by_hand, abs=1e-6)
    assert model.peak(circuit, 1e-4 * taus.tau1, 1.8) == pytest.approx(by_hand, abs=1e-6)


def test_peak_holds_where_the_printed_form_divides_by_zero():
    circuit = long_line()
    taus = model.time_constants(circuit)
    moderate = 0.5 * taus.tau1
    assert model.peak(circuit, moderate, VDD) == pytest.approx(printed_peak(circuit, moderate, VDD), rel=1e-9)

    # Y2 = exp(-Tr/tau2) - 1 rounds to zero at this Tr, which the printed (3) divides by
    tiny = 1e-17 * taus.tau1
    assert math.exp(-tiny / taus.tau2) - 1.0 == 0.0
    assert model.peak(circuit, tiny, VDD) == pytest.approx(model.step_peak(circuit, VDD), rel=1e-9)


# CLOSED FORM AGAINST EQUATION (2)

@pytest.mark.parametrize("tr_s", [20e-12, 150e-12, 1e-9, 10e-9])
def test_peak_and_its_time_match_the_numerical_maximum(tr_s):
    circuit = long_line()
    time, value = numerical_peak(circuit, tr_s, VDD)
    assert time > tr_s
    assert model.peak(circuit, tr_s, VDD) == pytest.approx(value, rel=1e-9)
    assert model.peak_time(circuit, tr_s) == pytest.approx(time, rel=1e-6, abs=0)


def test_peak_at_tr_ten_thousand_tau1():
    circuit = long_line(ra_ohm=0.05)
    taus = model.time_constants(circuit)
    tr_s = 1e4 * taus.tau1
    assert tr_s < 0.1 * taus.tau2
    # the peak found by setting the slope of (2) to zero holds e^(Tr/tau1)
    with pytest.raises(OverflowError):
        math.exp(tr_s / taus.tau1)
    vmax = model.peak(circuit, tr_s, VDD)
    assert math.isfinite(vmax)
    time, value = numerical_peak(circuit, tr_s, VDD)
    assert vmax == pytest.approx(value, rel=1e-9)
    assert model.peak_time(circuit, tr_s) == pytest.approx(time, rel=1e-6, abs=0)


@pytest.mark.parametrize("rv_ohm, ra_ohm", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_unequal_ra_and_rv(rv_ohm, ra_ohm):
    circuit = long_line(rv_ohm=rv_ohm, ra_ohm=ra_ohm)
    _, value = numerical_peak(circuit, 150e-12, VDD)
    assert model.peak(circuit, 150e-12, VDD) == pytest.approx(value, rel=1e-9)


def test_swapping_ra_and_rv_changes_the_peak():
    stiff = model.peak(long_line(rv_ohm=1000.0, ra_ohm=3000.0), 150e-12, VDD)
    weak = model.peak(long_line(rv_ohm=3000.0, ra_ohm=1000.0), 150e-12, VDD)
    assert weak > 1.1 * stiff


# LIMITS

def test_no_coupling_gives_no_noise():
    circuit = long_line(cc_f=0.0)
    assert model.peak(circuit, 150e-12, VDD) == 0.0
    assert model.step_peak(circuit, VDD) == 0.0
    assert not np.any(model.victim_voltage(circuit, 150e-12, VDD, np.linspace(0.0, 1e-9, 11)))


def test_ra_zero_is_the_limit_of_small_ra():
    ideal = long_line(ra_ohm=0.0)
    assert model.time_constants(ideal).tau1 == 0.0
    assert model.peak(ideal, 150e-12, VDD) == pytest.approx(model.peak(long_line(ra_ohm=1e-6), 150e-12, VDD),
                                                              rel=1e-6)
    assert model.peak_time(ideal, 150e-12) == 150e-12
    assert model.step_peak(ideal, VDD) == pytest.approx(VDD * CC_F / (CV_F + CC_F), rel=1e-12)
    _, value = numerical_peak(ideal, 150e-12, VDD)
    assert model.peak(ideal, 150e-12, VDD) == pytest.approx(value, rel=1e-9)


# BAD INPUT

@pytest.mark.parametrize("name", ["Rv", "Ra", "Cv", "Ca", "Cc"])
@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf])
def test_bad_element_fails_naming_it(name, value):
    field = {"Rv": "rv_ohm", "Ra": "ra_ohm", "Cv": "cv_f", "Ca": "ca_f", "Cc": "cc_f"}[name]
    with pytest.raises(model.ModelError, match=rf"^{name} = "):
        long_line(**{field: value})


def test_rv_zero_fails():
    with pytest.raises(model.ModelError, match=r"^Rv = 0"):
        long_line(rv_ohm=0.0)


@pytest.mark.parametrize("tr_s", [0.0, -1e-12, math.nan])
def test_ramp_of_no_duration_fails(tr_s):
    circuit = long_line()
    with pytest.raises(model.ModelError, match=r"^Tr = "):
        model.peak(circuit, tr_s, VDD)
    with pytest.raises(model.ModelError, match=r"^Tr = "):
        model.victim_voltage(circuit, tr_s, VDD, 1e-9)
    with pytest.raises(model.ModelError, match=r"^Tr = "):
        model.peak_time(circuit, tr_s)


# LUMPING

def test_sections_just_past_each_limit():
    assert model.sections(1.0) == 100
    assert model.sections(5000.0) == 100
    assert model.sections(5000.001) == 101
    assert model.sections(8000.0) == 160
    for length in (0.0, -50.0, math.nan):
        with pytest.raises(model.ModelError, match="length"):
            model.sections(length)


def test_ladder_factor():
    assert model.ladder_factor(1) == 1.0
    assert model.ladder_factor(80) == pytest.approx(81 / 160, rel=1e-15)
    with pytest.raises(model.ModelError):
        model.ladder_factor(0)


def test_chi_at_both_limits():
    assert model.chi(190.0, 0.0) == 1.0
    assert model.chi(0.0, 893.0) == 0.5
    assert model.chi(190.0, 893.0) == pytest.approx((190.0 + 446.5) / 1083.0, rel=1e-12)


@pytest.mark.parametrize("driver_ohm, line_ohm", [(0.0, 0.0), (-1.0, 893.0), (190.0, -1.0), (math.nan, 893.0),
                                                   (190.0, math.nan)])
def test_chi_of_bad_resistances_fails(driver_ohm, line_ohm):
    with pytest.raises(model.ModelError, match="victim driver"):
        model.chi(driver_ohm, line_ohm)


def test_alpha_at_both_limits():
    tau0 = model.time_constants(long_line()).tau0
    assert model.alpha(0.7, 0.0, tau0) == 1.0
    assert model.alpha(0.7, 1000.0 * tau0, tau0) == pytest.approx(0.7, rel=1e-15)


def test_three_line_equivalent():
    circuit = model.three_line(1000.0, 800.0, 10e-15, 30e-15, 70e-15)
    assert circuit == model.Circuit(rv_ohm=1000.0, ra_ohm=400.0, cv_f=10e-15, ca_f=60e-15, cc_f=140e-15)


# EVALUATION

def test_evaluate_takes_alpha_from_the_unscaled_coupling():
    driver, line, coupling, outer, middle, receiver = 190.0, 893.0, 80.64e-15, 42.8e-15, 8.0e-15, 4.2e-15
    ladder = model.ladder_factor(20)
    values = dict(victim="out0", aggressor="out1", edge="rise", layer="met2", spacing_um=0.14, length_um=1000.0,
                  corner="tt", vdd=VDD, holder="XN2 sky130_fd_pr__nfet_01v8", sections=20, ladder=ladder,
                  driver_ohm=driver, line_ohm=line, cout_f=2.0e-15, receiver_f=receiver,
                  ground_middle_f=middle, ground_outer_f=outer, coupling_f=coupling, rv_ohm=driver + line,
                  ra_ohm=line, cv_f=middle * ladder + receiver, ca_f=outer * ladder + receiver,
                  chi=model.chi(driver, line), cl_f=outer + coupling + receiver)
    case = inputs.ModelInputs(**values)
    tr_s = 150e-12

    # alpha from the circuit with 2 Cc unscaled
    tau0, _, _ = appendix_time_constants(case.rv_ohm, 0.5 * line, case.cv_f, 2.0 * case.ca_f, 2.0 * coupling)
    alpha = (1.0 - case.chi) * math.exp(-tr_s / tau0) + case.chi
    scaled = model.Circuit(rv_ohm=case.rv_ohm, ra_ohm=0.5 * line, cv_f=case.cv_f, ca_f=2.0 * case.ca_f,
                           cc_f=2.0 * alpha * coupling)

    result = inputs.evaluate(case, tr_s)
    assert result.alpha_tau0 == pytest.approx(tau0, rel=1e-12, abs=0)
    assert result.alpha == pytest.approx(alpha, rel=1e-12)
    assert result.cc_f == pytest.approx(2.0 * alpha * coupling, rel=1e-12, abs=0)
    assert result.vmax_v == pytest.approx(model.peak(scaled, tr_s, VDD), rel=1e-12)
    assert result.vmax_over_vdd == pytest.approx(result.vmax_v / VDD, rel=1e-15)
    assert result.peak_s == pytest.approx(model.peak_time(scaled, tr_s), rel=1e-12, abs=0)

    # tau0 of the scaled circuit would give another alpha
    assert result.taus.tau0 != pytest.approx(tau0, rel=1e-3, abs=0)
    assert model.alpha(case.chi, tr_s, result.taus.tau0) != pytest.approx(alpha, rel=1e-4)


@pytest.mark.parametrize("chi_value, tr_s, tau0", [(0.49, 1e-10, 1e-9), (1.01, 1e-10, 1e-9),
                                                   (0.7, -1e-12, 1e-9), (0.7, 1e-10, 0.0),
                                                   (0.7, float("nan"), 1e-9)])
def test_alpha_outside_its_range_fails(chi_value, tr_s, tau0):
    with pytest.raises(model.ModelError):
        model.alpha(chi_value, tr_s, tau0)


@pytest.mark.parametrize("count", [0, 2.5, float("nan")])
def test_ladder_factor_of_no_whole_section_count_fails(count):
    with pytest.raises(model.ModelError, match="ladder sections"):
        model.ladder_factor(count)
