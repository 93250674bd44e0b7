from pathlib import Path

import pytest

from ivex import macro, pending
from ivex.xtalk import inputs, reference, study, transition
from ivex.xtalk.reference import Case

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "tests" / "cases" / "xtalk_draw" / "recorded.txt"
PENDING = ROOT / "signoff" / "pending"
LADDER_AGREEMENT = 0.01  # IVEX's ladder against the draw's own, a second simulation of the reference


def recorded(path=RECORDED):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 10:
            raise ValueError(f"{path.name}:{number}: {len(words)} fields, expected 10")
        victim, aggressor, layer, length, slew, edge, corner, seed, ladder, model = words
        if edge not in reference.EDGES:
            raise ValueError(f"{path.name}:{number}: edge {edge!r}")
        rows.append(dict(victim=victim, aggressor=aggressor, layer=layer, length_um=float(length),
                         slew_ns=float(slew), edge=edge, corner=corner, seed=int(seed), ladder=float(ladder),
                         model=float(model)))
    if not rows:
        raise ValueError(f"{path.name} holds no point")
    return rows


def key(row):
    return (f"xtalk:draw:{row['corner']}_{row['victim']}_{row['aggressor']}_{row['layer']}_{row['length_um']:g}um_"
            f"{row['slew_ns']:g}ns_{row['edge']}")


def percent(error):
    return f"{100 * error:+.1f} %"


@pytest.mark.parametrize("row", recorded(), ids=key)
def test_drawn_point(tmp_path, row, capsys):
    path = ROOT / "macro" / "macro.yaml"

    # the model as ivex xtalk gives it, with the Tr of the aggressor's own run
    edges, ports, _ = inputs.gather(path, row["victim"], row["aggressor"], row["layer"], row["length_um"],
                                    corner=row["corner"], build=tmp_path, jobs=2)
    tr, tr_run = transition.transition_times(macro.load(path), ports[row["aggressor"]], edges["rise"],
                                             row["slew_ns"], build=tmp_path)
    model = inputs.evaluate(edges[row["edge"]], tr[row["edge"]]).vmax_over_vdd

    # the ngspice column
    ctx = reference.context(path, row["victim"], row["aggressor"], row["layer"], corner=row["corner"],
                            build=tmp_path, jobs=2)
    plan = reference.transistor_plan(ctx, [row["length_um"]], [row["slew_ns"]])
    reference.simulate([plan], jobs=2)
    peak = reference.peaks(plan)[Case(row["length_um"], row["slew_ns"], row["edge"])]

    against = {"the draw's ladder": row["ladder"], "IVEX's ladder": peak.vmax_over_vdd}
    with capsys.disabled():
        print(f"\n{key(row)}: model {model:.4f} of VDD with Tr {tr[row['edge']] * 1e12:.1f} ps (tr run {tr_run}, "
              f"ladder run {plan.run_id})")
        for name, ngspice in against.items():
            print(f"  against {name} {ngspice:.4f}: {percent(study.relative_error(model, ngspice))}, "
                  f"{100 * (model - ngspice):+.2f} points, normalised {study.normalised_error(model, ngspice):.3f}")

    # the reference itself must agree with the draw's
    assert peak.vmax_over_vdd == pytest.approx(row["ladder"], rel=LADDER_AGREEMENT)

    # a miss stands on the pending list with the error against IVEX's ladder, a pass is taken off
    misses = max(study.normalised_error(model, ngspice) for ngspice in against.values()) > 1.0
    rows = {found.key: found.reason for found in pending.read_pending(PENDING)}
    if misses:
        assert key(row) in rows, f"{key(row)} misses and is not on {PENDING.name}"
        error = percent(study.relative_error(model, peak.vmax_over_vdd))
        assert error in rows[key(row)], f"{key(row)}: the row does not give the measured {error}"
    else:
        assert key(row) not in rows, f"{key(row)} now passes; take its row off {PENDING.name}"


@pytest.mark.parametrize("line, message", [
    ("out2 out1 met2 255 0.719 fall tt 20270203 0.2702\n", "9 fields"),
    ("out2 out1 met2 255 0.719 down tt 20270203 0.2702 0.2291\n", "edge 'down'"),
    ("out2 out1 met2 255um 0.719 fall tt 20270203 0.2702 0.2291\n", "could not convert"),
    ("# only a comment\n", "no point"),
])
def test_garbled_record_fails(tmp_path, line, message):
    (tmp_path / "recorded.txt").write_text(line)
    with pytest.raises(ValueError, match=message):
        recorded(tmp_path / "recorded.txt")
