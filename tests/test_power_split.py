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


def plate_record(path, targets, vdd=1.8, early=0.3):
    """P1B high for the second half of each 1 us period; the plate starts at VDD/2, first runs
    'early' toward the last target when the decision changes, then settles on its target."""
    rows, last = [], None
    for period, target in enumerate(targets):
        start = period * 1e-6
        rows.append((start, 0.0, vdd / 2))
        rows.append((start + 0.5e-6, vdd, vdd / 2))
        if last is not None and target != last:
            rows.append((start + 0.51e-6, vdd, vdd / 2 + (early if last > 0 else -early)))
        rows.append((start + 0.6e-6, vdd, target))
        rows.append((start + 0.99e-6, vdd, target))
        last = target
    rows.append((len(targets) * 1e-6, 0.0, vdd / 2))
    lines = ["time v(xdut.p1b) v(xdut.xlf.plate_fb)"] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_the_early_run_counts_only_changes_of_decision(tmp_path):
    path = tmp_path / "plate.txt"
    plate_record(path, [1.8, 1.8, 0.0, 0.0, 1.8, 0.0], early=0.3)
    largest, mean, changes = power_split.early_run(path, 1.8, 0.0, 10e-6)
    assert changes == 3
    assert largest == pytest.approx(0.3)
    assert mean == pytest.approx(0.3)


def test_a_plate_that_runs_only_toward_its_target_reads_zero(tmp_path):
    path = tmp_path / "plate.txt"
    plate_record(path, [1.8, 0.0, 1.8, 0.0], early=0.0)
    largest, mean, changes = power_split.early_run(path, 1.8, 0.0, 10e-6)
    assert changes == 3
    assert largest == pytest.approx(0.0)


def test_a_record_with_no_change_of_decision_fails(tmp_path):
    path = tmp_path / "plate.txt"
    plate_record(path, [1.8, 1.8, 1.8])
    with pytest.raises(power_split.MeasurementError):
        power_split.early_run(path, 1.8, 0.0, 10e-6)
