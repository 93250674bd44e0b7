import re
from pathlib import Path

import pytest

from ivex.pending import PendingError, Row, accuracy_rows, main, read_pending

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "signoff" / "pending"


def write(tmp_path, text, name="pending"):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def keys(rows):
    return [row.key for row in rows]


# READING

GOOD = """\
# CROSSTALK
plan:xtalk:model        The crosstalk model is not built yet.

ivex_drv4:liberty:ivex_drv4/ss/present   The ss corner is left out until it is characterised.
  ivex_drv4:faults      tool: the copy misses a link (seen as a missing file).
ivex_*:rebuilt:lib/*    The samples are renewed after the next sweep.
plan:views:sdf\tThe SDF writer is not built yet # so no read_sdf run.
"""


def test_good_file(tmp_path):
    rows = read_pending(write(tmp_path, GOOD))
    assert rows == [
        Row("plan:xtalk:model", "The crosstalk model is not built yet.", 2),
        Row(
            "ivex_drv4:liberty:ivex_drv4/ss/present",
            "The ss corner is left out until it is characterised.",
            4,
        ),
        Row("ivex_drv4:faults", "tool: the copy misses a link (seen as a missing file).", 5),
        Row("ivex_*:rebuilt:lib/*", "The samples are renewed after the next sweep.", 6),
        Row("plan:views:sdf", "The SDF writer is not built yet # so no read_sdf run.", 7),
    ]
    assert [row.is_plan for row in rows] == [True, False, False, False, True]


def test_empty_file_has_no_rows(tmp_path):
    assert read_pending(write(tmp_path, "# NOTHING OPEN\n\n")) == []


@pytest.mark.parametrize(
    "line",
    [
        "plan:xtalk:model",
        "plan:xtalk:model   ",
        "ivex_drv4::gain  The check is empty.",
        ":liberty  The name is empty.",
        "ivex_drv4:spec:  The item is empty.",
        "plan::model  The area is empty.",
        "plan:xtalk:  The item is empty.",
        "plan:xtalk  A plan key needs an item.",
        "plan:xtalk:model:rise  A plan key has three parts.",
        "plan:cross-talk:model  The area is not one word.",
        "ivex_drv4  A key needs a check.",
        "ivex_drv4:spec:ecsm:out0  Four parts are no key of either form.",
        "ivex drv4:spec  A name with a space leaves the key ivex with no check.",
        "ivex_drv4:sp-ec:out0  The check is not a name.",
    ],
)
def test_malformed_line_fails_with_file_and_line(tmp_path, line):
    text = "# OPEN\nplan:ecsm:command  The command is not built yet.\n" + line + "\n"
    path = write(tmp_path, text)
    with pytest.raises(PendingError) as caught:
        read_pending(path)
    assert f"{path}:3:" in str(caught.value)


def test_repeated_key_fails(tmp_path):
    path = write(
        tmp_path,
        "plan:ecsm:command  Not built yet.\n\nplan:ecsm:command  Still not built.\n",
    )
    with pytest.raises(PendingError, match=r"pending:3: .*repeats line 1"):
        read_pending(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "signoff" / "pending"
    with pytest.raises(PendingError, match="no such file") as caught:
        read_pending(path)
    assert str(path) in str(caught.value)


def test_directory_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot be read"):
        read_pending(tmp_path)


def test_garbled_bytes_fail(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"plan:ecsm:command  Not built \xff\xfe yet.\n")
    with pytest.raises(PendingError, match="cannot be read"):
        read_pending(path)


# ACCURACY ROWS

def rows_of(*lines):
    return [Row(key, "A reason.", number) for number, key in enumerate(lines, start=1)]


@pytest.mark.parametrize(
    "key",
    [
        "ivex_drv4:arcs",
        "ivex_drv4:arcs:ivex_drv4/tt/out2",
        "ivex_hd:reference",
        "ivex_hd:reference:inv_1/tt",
        "ivex_drv4:ARCS",
        "ivex_drv4:spec:ecsm_out0",
        "ivex_drv4:spec:ecsm_out3",
        "ivex_drv4:spec:ramp_rel_err_pct",
        "ivex_drv4:spec:ecsm_rel_err_pct",
        "ivex_drv4:spec:ramp_abs_err_pts",
        "ivex_drv4:spec:ecsm_abs_err_pts",
        "ivex_drv4:spec:xtalk",
        "ivex_drv4:spec:xtalk_out2_200um",
        "ivex_drv4:timed_paths",
        "ivex_drv4:goals:timed_path_err_pct",
        "ivex_drv4:goals:sdf_timed_err_pct",
        "ivex_hd:goals:kit_median_error_tt_constraints_pct",
        "ivex_drv4:spec",
        "ivex_drv4:goals",
        "ivex_drv4:spec:*",
        "ivex_drv4:spec:ecsm*",
        "ivex_drv4:spec:xtalk_ramp?",
        "ivex_drv4:spec:ec[s]m_out0",
        "ivex_drv4:spec:*_out2",
        "ivex_drv4:spec:*_err_pct",
        "ivex_drv4:goals:*",
        "ivex_*:arcs:*",
    ],
)
def test_accuracy_row_is_found(key):
    assert keys(accuracy_rows(rows_of(key))) == [key]


@pytest.mark.parametrize(
    "key",
    [
        "ivex_drv4:spec:out0_slew",
        "ivex_drv4:spec:out2_ecsm",
        "ivex_drv4:spec:ramp_rel_err",
        "ivex_drv4:spec:xtal",
        "ivex_drv4:spec:out*",
        "ivex_drv4:goals:known_tr_err_pct",
        "ivex_drv4:goals:kit_area",
        "ivex_drv4:faults:ecsm_swap",
        "ivex_drv4:liberty:ivex_drv4/ss/present",
        "ivex_drv4:rebuilt",
        "ivex_drv4:arc",
        "ivex_hd:references",
        "plan:xtalk:gate",
        "plan:views:timed_paths",
        "plan:kit:median",
        "plan:ecsm:arcs",
    ],
)
def test_row_just_outside_passes(key):
    assert accuracy_rows(rows_of(key)) == []


def test_accuracy_rows_keep_file_order():
    rows = rows_of(
        "ivex_drv4:spec:ecsm_out1",
        "plan:ecsm:playback",
        "ivex_drv4:arcs",
        "ivex_drv4:spec:out1_slew",
        "ivex_drv4:goals:timed_path_err_pct",
    )
    found = accuracy_rows(rows)
    assert keys(found) == [
        "ivex_drv4:spec:ecsm_out1",
        "ivex_drv4:arcs",
        "ivex_drv4:goals:timed_path_err_pct",
    ]
    assert [row.line for row in found] == [1, 3, 5]


# COMMAND

def test_main_prints_rows_and_count(tmp_path, capsys):
    path = write(tmp_path, GOOD)
    assert main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("plan:xtalk:model")
    assert out[0].endswith("The crosstalk model is not built yet.")
    assert len(out) == 6
    assert out[-1] == f"{path}: 5 rows (2 parts not built, 3 signoff items), 0 accuracy gates"


def test_main_fails_on_accuracy_row(tmp_path, capsys):
    path = write(
        tmp_path,
        "plan:ecsm:playback  Not built yet.\n"
        "ivex_drv4:spec:ecsm_out2  Port 2 misses by 31 mV.\n"
        "ivex_drv4:arcs  The out3 fall table misses.\n",
    )
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert f"{path}:2: ivex_drv4:spec:ecsm_out2: accuracy gate on the pending list" in out
    assert f"{path}:3: ivex_drv4:arcs: accuracy gate on the pending list" in out
    assert "2 accuracy gates" in out


def test_main_read_error(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 2
    assert "no such file" in capsys.readouterr().err

    path = write(tmp_path, "plan:ecsm:command\n")
    assert main([str(path)]) == 2
    assert f"{path}:1:" in capsys.readouterr().err


def test_main_too_many_arguments(tmp_path, capsys):
    assert main(["a", "b"]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_default_path(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([]) == 2
    assert "signoff/pending: no such file" in capsys.readouterr().err

    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", "plan:ecsm:command  Not built yet.\n")
    assert main([]) == 0


# COMMITTED LIST

def test_committed_list_reads_with_no_accuracy_row():
    rows = read_pending(COMMITTED)
    assert rows
    assert accuracy_rows(rows) == []
    assert main([str(COMMITTED)]) == 0


def test_committed_list_holds_the_open_findings_of_the_review_table():
    present = {key for key in keys(read_pending(COMMITTED)) if key.startswith("plan:review:")}
    named = set(re.findall(r"plan:review:finding\d+", (ROOT / "doc" / "design_review.rst").read_text()))
    assert named and present == named
