import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import power_split  # noqa: E402

COMPARATOR = """.subckt psdm_comparator V2 VREF P1B DOUT DOUTB FB VDD VSS
X1 FB q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 FB q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X3 VDD qb DOUT VDD sky130_fd_pr__pfet_01v8 w=0.42
+ l=0.15
C1 FB VSS 1f
.ends psdm_comparator
"""


def test_the_fb_pmos_moves_to_its_own_supply_and_the_rest_stays():
    text, moved = power_split.split_drivers(power_split.joined(COMPARATOR), "psdm_comparator", ("FB",),
                                            "VDD_FEEDBACK")
    assert moved == 1
    lines = text.splitlines()
    assert lines[0].split()[1:] == ["psdm_comparator_split", "V2", "VREF", "P1B", "DOUT", "DOUTB", "FB", "VDD",
                                    "VSS", "VDD_FEEDBACK"]
    assert "X1 FB q VDD_FEEDBACK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert "X2 FB q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in lines
    assert any(line.startswith("X3 VDD qb DOUT VDD") for line in lines)


def test_a_source_on_the_output_side_moves_its_drain_terminal():
    netlist = ".subckt cell OUT VDD VSS\nX1 VDD in OUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends cell\n"
    text, moved = power_split.split_drivers(power_split.joined(netlist), "cell", ("OUT",), "VDD_OWN")
    assert moved == 1
    assert "X1 VDD_OWN in OUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in text.splitlines()


def test_a_cell_with_no_driver_to_move_fails():
    netlist = ".subckt cell OUT VDD VSS\nX1 OUT in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends cell\n"
    with pytest.raises(power_split.MeasurementError):
        power_split.split_drivers(power_split.joined(netlist), "cell", ("OUT",), "VDD_OWN")


def test_the_core_puts_each_leaf_on_its_own_source():
    core = power_split.split_core((ROOT / "spice" / "psdm_core.spice").read_text())
    lines = core.splitlines()
    for part in power_split.PARTS:
        assert f"v{part} vdd_{part} VSS {{vdd}}" in lines
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert instances["xlf"][-3:] == ["vdd_loopfilter", "VSS", "psdm_loopfilter"]
    assert instances["xcmp"][-4:] == ["vdd_comparator", "VSS", "vdd_feedback", "psdm_comparator_split"]
    assert instances["xclk"][-4:] == ["vdd_clkgen", "VSS", "vdd_lines", "psdm_clkgen_split"]


def test_an_unknown_instance_in_the_core_fails():
    core = ".subckt psdm_core VIN VREF CLK DOUT DOUTB VDD VSS\nxextra a b VDD VSS other\n.ends psdm_core\n"
    with pytest.raises(power_split.MeasurementError):
        power_split.split_core(core)
