import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import blackbox  # noqa: E402

# A made-up block with one pin of each kind, written here so that the tests need no file
LEF = """\
VERSION 5.7 ;
MACRO demo_cell
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.000 0.500 1.500 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.500 1.000 10.000 1.500 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 4.000 9.000 5.000 10.000 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 4.000 0.000 5.000 1.000 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 0.500 0.500 9.500 9.500 ;
  END
END demo_cell
END LIBRARY
"""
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
