import math
from dataclasses import dataclass

import numpy as np

MIN_SECTIONS = 100  # within 0.5 % of the 4N ladder at every length
SECTION_UM = 50.0


class ModelError(ValueError):
    pass


# CIRCUIT

@dataclass(frozen=True)
class Circuit:
    """The lumped circuit of the paper's Fig. 1: a ramp behind Ra into Ca, coupled by Cc to Cv held by Rv."""
    rv_ohm: float
    ra_ohm: float
    cv_f: float
    ca_f: float
    cc_f: float

    def __post_init__(self):
        for name, value in (("Rv", self.rv_ohm), ("Ra", self.ra_ohm), ("Cv", self.cv_f), ("Ca", self.ca_f),
                            ("Cc", self.cc_f)):
            if not math.isfinite(value) or value < 0.0:
                raise ModelError(f"{name} = {value!r}; it must be finite and not negative")
        if self.rv_ohm == 0.0:
            raise ModelError("Rv = 0 holds the victim ideally; it must be positive")


def three_line(rv_ohm, ra_ohm, cv_f, ca_f, cc_f):
    """Both aggressors of the paper's Fig. 2 switch together, so they act as one with Ra/2, 2 Ca and 2 Cc."""
    return Circuit(rv_ohm=rv_ohm, ra_ohm=0.5 * ra_ohm, cv_f=cv_f, ca_f=2.0 * ca_f, cc_f=2.0 * cc_f)


@dataclass(frozen=True)
class TimeConstants:
    tau0: float
    tau1: float  # the smaller
    tau2: float


def time_constants(circuit):
    """Equations (A1) to (A3) of the paper's Appendix.

    b^2 - 4a is summed as a square plus 4 Ra Rv Cc^2, and tau2 is taken as (b + tau0) / 2, which equals
    (A3) because tau1 tau2 = a. Both avoid the cancellation of b - tau0 when Ra is small."""
    rv, ra, cv, ca, cc = circuit.rv_ohm, circuit.ra_ohm, circuit.cv_f, circuit.ca_f, circuit.cc_f
    a = ra * rv * (cv * cc + cv * ca + cc * ca)
    b = ra * (ca + cc) + rv * (cv + cc)
    tau0 = math.sqrt((ra * (ca + cc) - rv * (cv + cc)) ** 2 + 4.0 * ra * rv * cc * cc)
    if tau0 == 0.0:
        raise ModelError(f"{circuit}: tau0 is zero, so the circuit has one time constant and Cc must be zero")
    return TimeConstants(tau0=tau0, tau1=2.0 * a / (b + tau0), tau2=0.5 * (b + tau0))


# WAVEFORM AND PEAK

def _ramp_response(t, tau):
    """tau (1 - e^(-t/tau)) for t >= 0 and zero before, with the tau -> 0 limit."""
    t = np.maximum(t, 0.0)
    if tau == 0.0:
        return np.zeros_like(t)
    return -tau * np.expm1(-t / tau)


def _check_ramp(tr_s, vdd):
    if not math.isfinite(tr_s) or tr_s <= 0.0:
        raise ModelError(f"Tr = {tr_s!r} s; it must be positive (use step_peak for a step)")
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise ModelError(f"VDD = {vdd!r} V; it must be positive")


def victim_voltage(circuit, tr_s, vdd, t_s):
    """The victim's excursion from its quiet level, equation (1) during the ramp and (2) after it."""
    _check_ramp(tr_s, vdd)
    t = np.asarray(t_s, dtype=float)
    if circuit.cc_f == 0.0:
        return np.zeros_like(t)
    taus = time_constants(circuit)

    def during(time):
        return _ramp_response(time, taus.tau2) - _ramp_response(time, taus.tau1)

    scale = circuit.rv_ohm * circuit.cc_f * vdd / (taus.tau0 * tr_s)
    return scale * (during(t) - during(t - tr_s))


def _log_one_less(tr_s, tau):
    """log(1 - e^(-Tr/tau)), zero in the limit tau -> 0."""
    if tau == 0.0:
        return 0.0
    return math.log(-math.expm1(-tr_s / tau))


def peak(circuit, tr_s, vdd):
    """Equation (3) as (Rv Cc VDD / Tr) (1 - e^(-Tr/tau2))^(tau2/tau0) / (1 - e^(-Tr/tau1))^(tau1/tau0).

    Setting the slope of (2) to zero gives terms in e^(Tr/tau1), which overflow past Tr/tau1 = 709, and
    the printed form of (3) loses digits to e^(-Tr/tau) - 1 when Tr is far below tau1. This form is
    taken in logarithms with expm1, so it holds at both ends."""
    _check_ramp(tr_s, vdd)
    if circuit.cc_f == 0.0:
        return 0.0
    taus = time_constants(circuit)
    exponent = (taus.tau2 / taus.tau0) * _log_one_less(tr_s, taus.tau2) \
        - (taus.tau1 / taus.tau0) * _log_one_less(tr_s, taus.tau1)
    return circuit.rv_ohm * circuit.cc_f * vdd / tr_s * math.exp(exponent)


def peak_time(circuit, tr_s):
    """Time of the peak: Tr + (tau1 tau2 / tau0) log((1 - e^(-Tr/tau1)) / (1 - e^(-Tr/tau2)))."""
    _check_ramp(tr_s, 1.0)
    taus = time_constants(circuit)
    if taus.tau1 == 0.0:
        return tr_s
    return tr_s + (taus.tau1 * taus.tau2 / taus.tau0) * (_log_one_less(tr_s, taus.tau1)
                                                        - _log_one_less(tr_s, taus.tau2))


def step_peak(circuit, vdd):
    """The limit of (3) for a step: Rv Cc VDD tau1^(tau1/tau0) / tau2^(tau2/tau0)."""
    if circuit.cc_f == 0.0:
        return 0.0
    taus = time_constants(circuit)
    first = (taus.tau1 / taus.tau0) * math.log(taus.tau1) if taus.tau1 > 0.0 else 0.0
    return circuit.rv_ohm * circuit.cc_f * vdd * math.exp(first - (taus.tau2 / taus.tau0) * math.log(taus.tau2))


# LUMPING OF THE DISTRIBUTED LINE

def sections(length_um):
    """Section count N of the reference ladder, which the ladder factor must match."""
    if not math.isfinite(length_um) or length_um <= 0.0:
        raise ModelError(f"length {length_um!r} um; it must be above 0")
    return max(MIN_SECTIONS, math.ceil(length_um / SECTION_UM))


def ladder_factor(sections_count):
    """(N+1)/2N: the Elmore weight of a line's ground capacitance spread over N L-sections."""
    if not isinstance(sections_count, int) or sections_count < 1:
        raise ModelError(f"{sections_count} ladder sections; there must be at least one")
    return (sections_count + 1) / (2.0 * sections_count)


def chi(driver_ohm, line_ohm):
    """(Rdrv + Rline/2) / (Rdrv + Rline) of the victim: 1 for a device-dominated line, 0.5 for a resistive one."""
    if not (math.isfinite(driver_ohm) and math.isfinite(line_ohm)) or driver_ohm < 0.0 or line_ohm < 0.0 \
            or driver_ohm + line_ohm <= 0.0:
        raise ModelError(f"victim driver {driver_ohm!r} ohm and line {line_ohm!r} ohm; both must be finite and "
                         f"not negative, and one of them above 0")
    return (driver_ohm + 0.5 * line_ohm) / (driver_ohm + line_ohm)


def alpha(chi_value, tr_s, tau0):
    """Equation (4), the scaling of the coupling capacitance."""
    if not 0.5 <= chi_value <= 1.0:
        raise ModelError(f"chi = {chi_value!r}; it must lie from 0.5 to 1")
    if not (math.isfinite(tr_s) and tr_s >= 0.0 and math.isfinite(tau0) and tau0 > 0.0):
        raise ModelError(f"Tr = {tr_s!r} s and tau0 = {tau0!r} s; Tr must not be negative and tau0 must be above 0")
    return (1.0 - chi_value) * math.exp(-tr_s / tau0) + chi_value
