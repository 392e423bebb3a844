import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402

NETLIST = """* extracted
.subckt other plate_r2 P1
C1 plate_r2 P1 5f
.ends
.subckt psdm_loopfilter VIN FB V2 P1 P1_N P1A P1A_N P1B P1B_N P2 P2_N P1E VDD VSS
C0 plate_r2 P1 0.30f
C1 P1_N plate_r2 2.5e-16
C2 plate_r2 P2
+ 0.1f
C3 PLATE_R2 P1B 7f
C4 plate_r2 VSS 30f
C5 v1 P1 9f
X1 plate_r2 VSS sky130_fd_pr__cap_mim_m3_1 W=6.84 L=6.84
.ends psdm_loopfilter
"""


def run(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), str(path)], capture_output=True, text=True)


def test_known_couplings_and_weights(tmp_path):
    done = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    # P1 counts up, P1_N and P2 count down, P1B not at all, the other cell not at all.
    assert float(printed["p1_ff"]) == pytest.approx(0.30)
    assert float(printed["p1b_ff"]) == pytest.approx(7.0)
    assert float(printed["coupling_signed_ff"]) == pytest.approx(0.30 - 0.25 - 0.10)
    assert float(printed["coupling_ff"]) == pytest.approx(0.05)


def test_sign_of_each_line_pair():
    assert coupling.weighted_coupling({"p1": 1e-15}) == pytest.approx(1e-15)
    assert coupling.weighted_coupling({"p1_n": 1e-15}) == pytest.approx(-1e-15)
    assert coupling.weighted_coupling({"p2": 2e-15, "p2_n": 1e-15}) == pytest.approx(-1e-15)
    assert coupling.weighted_coupling({"p2_n": 2e-15, "p2": 1e-15}) == pytest.approx(1e-15)


def test_values_with_suffixes():
    assert coupling.value("1.5f") == pytest.approx(1.5e-15)
    assert coupling.value("2e-16") == pytest.approx(2e-16)
    assert coupling.value("0.001p") == pytest.approx(1e-15)
    with pytest.raises(coupling.MeasurementError):
        coupling.value("abc")


@pytest.mark.parametrize("text", ["", NETLIST.replace(".ends psdm_loopfilter", ""), NETLIST.replace("C0 plate_r2 P1 0.30f", "C0 plate_r2 P1 x.3f"),
                                  NETLIST.replace("C0 plate_r2 P1 0.30f", "C0 plate_r2 P1")])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert "coupling_ff" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py"), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0


# INPUT PLATE
def printed_figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("phase_lines, worst_fraction, signed", [
    ("C0 plate_r2 P1 0.30f", 0.7, 0.30 - 0.25 + 0.4 * 0.2),
    ("C0 plate_r2 P1 0.20f", 0.3, 0.20 - 0.25 - 0.4 * 0.2),
])
def test_input_plate_counts_at_the_worse_input(tmp_path, phase_lines, worst_fraction, signed):
    text = NETLIST.replace("C0 plate_r2 P1 0.30f", phase_lines + "\nC6 plate_in plate_r2 0.4f\nC7 plate_r2 v1 3f")
    text = text.replace("C2 plate_r2 P2\n+ 0.1f\n", "")
    printed = printed_figures(run(tmp_path, text))
    assert printed["plate_in_ff"] == pytest.approx(0.4)
    assert printed["worst_input_fraction"] == worst_fraction
    assert printed["phase_lines_part_ff"] == pytest.approx(signed - 0.4 * (worst_fraction - 0.5))
    assert printed["input_plate_part_ff"] == pytest.approx(0.4 * (worst_fraction - 0.5))
    assert printed["coupling_signed_ff"] == pytest.approx(signed)
    assert printed["coupling_ff"] == pytest.approx(abs(signed))


def test_input_plate_sign_at_each_input():
    found = {"plate_in": 1e-15}
    assert coupling.input_plate_part(found, 0.3) == pytest.approx(-0.2e-15)
    assert coupling.input_plate_part(found, 0.7) == pytest.approx(0.2e-15)
    assert coupling.worst_input({"plate_in": 1e-15, "p1": 0.1e-15}) == pytest.approx((0.7, 0.3e-15))
    assert coupling.worst_input({"plate_in": 1e-15, "p1_n": 0.1e-15}) == pytest.approx((0.3, -0.3e-15))
    assert coupling.worst_input({"p1": 0.1e-15, "plate_in": 1e-15}) == pytest.approx((0.7, 0.3e-15))


def test_nets_that_hold_their_level_count_nothing(tmp_path):
    text = NETLIST.replace("C5 v1 P1 9f", "C5 v1 plate_r2 9f\nC8 plate_fb plate_r2 0.5f\nC9 plate_r2 bottom_in 0.2f")
    assert printed_figures(run(tmp_path, text))["coupling_ff"] == pytest.approx(0.05)


@pytest.mark.parametrize("net", ["FB", "DOUT", "a_120_44#"])
def test_a_coupled_net_of_unknown_level_fails(tmp_path, net):
    done = run(tmp_path, NETLIST.replace("C5 v1 P1 9f", f"C5 plate_r2 {net} 0.01f"))
    assert done.returncode != 0
    assert "coupling_ff" not in done.stdout
    with pytest.raises(coupling.MeasurementError):
        coupling.check_known({net.lower(): 1e-17})
