import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_macro(folder):
    folder.mkdir()
    for name in ("macro.yaml", "ivex_drv4.sp"):
        shutil.copy(ROOT / "macro" / name, folder / name)
    return folder / "macro.yaml"


def narrow_port2_pfet(netlist):
    """Halve port 2's output pfet, an edit of one port only."""
    text = netlist.read_text()
    edited = text.replace("XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=8",
                          "XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=4")
    assert edited != text
    netlist.write_text(edited)
