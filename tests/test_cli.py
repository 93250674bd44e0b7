from pathlib import Path

from ivex import cli

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_corner_fails_with_its_name(tmp_path, capsys):
    status = cli.main(["sweep", str(ROOT / "macro" / "macro.yaml"), "--corner", "nokit", "--build", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "tt" in error
    assert not (tmp_path / "run").exists()


def test_emit_without_sweep_fails(tmp_path, capsys):
    status = cli.main(["emit", "--liberty", "--macro", str(ROOT / "macro" / "macro.yaml"), "--build", str(tmp_path)])
    assert status == 1
    assert "no sweep result" in capsys.readouterr().err


def test_pending_list_reads(capsys):
    assert cli.main(["pending", str(ROOT / "signoff" / "pending")]) == 0
    assert "0 accuracy gates" in capsys.readouterr().out
