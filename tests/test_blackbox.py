import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import blackbox  # noqa: E402

LEF = (ROOT / "tests" / "cases" / "blackbox_cell.lef").read_text()
SPICE = ".subckt demo_cell Y A\n+ VGND VPWR\n.ends\n"


def test_pins_in_the_schematic_order():
    cell, pins = blackbox.read_pins(LEF)
    assert cell == "demo_cell"
    assert pins == [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"),
                    ("VGND", "INOUT", "GROUND")]
    ports = blackbox.read_ports(SPICE, cell)
    assert ports == ["Y", "A", "VGND", "VPWR"]
    text = blackbox.blackbox(cell, pins, ports)
    declared = [line.split()[:3] for line in text.splitlines() if line.startswith("  ")]
    assert declared == [["output", "wire", "Y,"], ["input", "wire", "A,"], ["inout", "wire", "VGND,"],
                        ["inout", "wire", "VPWR"]]


def test_written_module_parses(tmp_path):
    out = tmp_path / "demo_cell.v"
    (tmp_path / "demo_cell.lef").write_text(LEF)
    (tmp_path / "demo_cell.spice").write_text(SPICE)
    blackbox.main(["blackbox.py", str(tmp_path / "demo_cell.lef"), str(tmp_path / "demo_cell.spice"), str(out)])
    done = subprocess.run(["iverilog", "-g2012", "-s", "demo_cell", "-o", str(tmp_path / "a.out"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("change", [
    ("DIRECTION INPUT ;", ""),                          # a pin with no direction
    ("DIRECTION INOUT ;\n    USE POWER", "DIRECTION INPUT ;\n    USE POWER"),   # supply pin that is not inout
    ("END demo_cell", "END demo_cell\nMACRO other\nEND other"),                # two macros
    ("  PIN Y", "  PIN Z"),                             # a pin that the schematic lacks, closed as another
])
def test_damaged_lef_fails(change):
    old, new = change
    damaged = LEF.replace(old, new, 1)
    assert damaged != LEF
    with pytest.raises(blackbox.ViewError):
        cell, pins = blackbox.read_pins(damaged)
        blackbox.blackbox(cell, pins, blackbox.read_ports(SPICE, cell))


def test_pin_sets_must_agree():
    cell, pins = blackbox.read_pins(LEF)
    with pytest.raises(blackbox.ViewError):
        blackbox.blackbox(cell, pins, ["Y", "A", "VGND"])
    with pytest.raises(blackbox.ViewError):
        blackbox.read_ports(SPICE, "other_cell")
