import math
import re

import numpy as np
import pytest

from ivex.spice import runner
from ivex.spice.deck import template
from ivex.xtalk import lumped, model

VDD = 1.8
TR_S = 150e-12
TOLERANCE = 0.005  # of the closed-form peak

# Victim port 0 and aggressor port 1 at 1000 um of met2, tt: the device and wire figures of
# doc/crosstalk_inputs.rst through inputs.assemble() and model.three_line() with alpha = 1.
CIRCUITS = {
    "rise": model.Circuit(rv_ohm=1083.53, ra_ohm=446.45, cv_f=9.293e-15, ca_f=53.31e-15, cc_f=161.28e-15),
    "fall": model.Circuit(rv_ohm=1312.24, ra_ohm=446.45, cv_f=10.305e-15, ca_f=53.31e-15, cc_f=161.28e-15),
}


@pytest.fixture(scope="module", params=sorted(CIRCUITS))
def simulated(request, tmp_path_factory):
    edge = request.param
    folder = tmp_path_factory.mktemp(f"lumped_{edge}")
    return edge, lumped.simulate(CIRCUITS[edge], TR_S, VDD, edge, folder), folder


# AGAINST THE CLOSED FORM

def test_ngspice_peak_matches_the_closed_form(simulated):
    edge, response, _ = simulated
    vmax = model.peak(CIRCUITS[edge], TR_S, VDD)
    assert response.excursion_v.max() == pytest.approx(vmax, rel=TOLERANCE)


def test_victim_voltage_follows_ngspice(simulated):
    edge, response, _ = simulated
    circuit = CIRCUITS[edge]
    tau2 = model.time_constants(circuit).tau2
    during = [0.25 * TR_S, 0.5 * TR_S, 0.75 * TR_S]
    after = [model.peak_time(circuit, TR_S), TR_S + tau2, TR_S + 3.0 * tau2]
    times = np.array(during + after)
    expected = model.victim_voltage(circuit, TR_S, VDD, times)
    simulated_v = np.interp(times, response.time_s, response.excursion_v)
    allowed = TOLERANCE * model.peak(circuit, TR_S, VDD)
    assert np.abs(simulated_v - expected).max() <= allowed, list(zip(times, expected, simulated_v))


def test_victim_starts_at_its_quiet_level(simulated):
    _, response, _ = simulated
    assert response.time_s[0] == 0.0
    # the cache files vectors as float32, whose step at 1.8 V is 1.2e-7 V
    assert abs(response.excursion_v[0]) < 1e-6


def test_deck_step_and_count_limit(simulated):
    edge, _, folder = simulated
    text = (folder / "deck.sp").read_text()
    assert text.startswith("* ivex lumped crosstalk circuit, ")
    assert "set num_threads=1" in text
    tstop, tmax = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M).group(2, 3))
    limit = int(re.search(r"^stop after (\d+)$", text, re.M).group(1))
    assert tmax == pytest.approx(TR_S / 2000, rel=1e-8, abs=0)
    assert limit == math.ceil(round(lumped.LIMIT_FACTOR * tstop / tmax, 6))
    quiet = 0.0 if edge == "rise" else VDD
    assert re.search(rf"^Vquiet quiet 0 {quiet:g}$", text, re.M)


# FAILURES

def test_run_that_reaches_its_count_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lumped, "LIMIT_FACTOR", 0.05)
    with pytest.raises(lumped.LumpedError, match=r"deck\.sp: point lumped reached its limit of \d+ time points"):
        lumped.simulate(CIRCUITS["rise"], TR_S, VDD, "rise", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(lumped.LumpedError, match=r"deck\.sp: (stdbuf|ngspice) is not on PATH"):
        lumped.simulate(CIRCUITS["rise"], TR_S, VDD, "rise", tmp_path)


def edited_template(old, new):
    text = template(lumped.DECK)
    assert old in text
    return lambda name: text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("tran {tmax} {tstop} 0 {tmax}", "tran {tmax} 0", r"ngspice reported 'Error: TSTOP is invalid"),
    ("write {raw} v(victim) v(aggressor)", "", r"point lumped wrote no raw file"),
    ("Cv victim 0 {cv}", "Cv victim", r"ngspice reported 'Warning: 'cv victim' is not a valid"),
    ("quit\n.endc", "quit 1\n.endc", r"ngspice exited 1"),
])
def test_failed_run_names_the_deck(tmp_path, monkeypatch, old, new, message):
    monkeypatch.setattr(lumped, "template", edited_template(old, new))
    with pytest.raises(lumped.LumpedError, match=rf"{re.escape(str(tmp_path / 'deck.sp'))}: {message}"):
        lumped.simulate(CIRCUITS["rise"], TR_S, VDD, "rise", tmp_path)


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    # the raw file is cut short after ngspice writes it, as a full disc would leave it
    real_read = runner.read_raw

    def cut_short(path):
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
        return real_read(path)

    monkeypatch.setattr(runner, "read_raw", cut_short)
    with pytest.raises(lumped.LumpedError, match=r"deck\.sp: .*file ends early"):
        lumped.simulate(CIRCUITS["rise"], TR_S, VDD, "rise", tmp_path)


@pytest.mark.parametrize("edge, changes, message", [
    ("both", {}, "aggressor edge 'both'"),
    ("rise", {"ra_ohm": 0.0}, "Ra = 0"),
])
def test_deck_refuses_what_it_cannot_simulate(tmp_path, edge, changes, message):
    values = dict(rv_ohm=1083.53, ra_ohm=446.45, cv_f=9.293e-15, ca_f=53.31e-15, cc_f=161.28e-15)
    values.update(changes)
    with pytest.raises(lumped.LumpedError, match=message):
        lumped.simulate(model.Circuit(**values), TR_S, VDD, edge, tmp_path)
    assert not (tmp_path / "deck.sp").exists()


@pytest.mark.parametrize("tr_s", [0.0, -1e-12, math.nan])
def test_ramp_of_no_duration_fails(tmp_path, tr_s):
    with pytest.raises(lumped.LumpedError, match=r"^Tr = "):
        lumped.simulate(CIRCUITS["rise"], tr_s, VDD, "rise", tmp_path)
