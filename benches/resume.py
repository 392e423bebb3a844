#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from density import MeasurementError, check_start, read_columns, read_named_values, rising_edges

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/psdm_sinc3.sv", "benches/resume_tb.sv")
FULL_SCALE = 2 ** 18
SHOWN = 5                 # codes after the resume
COLUMNS = ("v(clk_src)", "v(dout)", "v(vin_src)", "v(bench_vdd)")
START_NAMES = ("resume_at", "start_v1", "start_v2", "start_vref")
RESUME_TOLERANCE = 20e-9  # from the source's resume time to the first rising edge at mid-supply
CODE_LINE = re.compile(r"^code (\d+) (\d+)$")
COUNT_LINE = re.compile(r"^edges (\d+)$")


def read_start(path):
    """The resume time and the start voltages, written by the deck as 'name value' lines."""
    return read_named_values(path, START_NAMES)


def edge_levels(time, clock, data, supply, resume_at):
    """DOUT at every rising edge and the index of the first edge after the stop.

    The first edge of the run reads the latch's start level, so only its side of mid-supply
    counts. Every later edge must read a logic level.
    """
    edges = rising_edges(time, clock, supply / 2)
    if len(edges) < 3:
        raise MeasurementError("the clock has fewer than three rising edges")
    levels = np.interp(edges, time, data)
    unclear = np.abs(levels[1:] - supply / 2) < supply / 4
    if np.any(unclear):
        first = int(np.argmax(unclear)) + 1
        raise MeasurementError(f"edge {first + 1} reads DOUT at {levels[first]:.3f} V, no logic level")

    after = np.nonzero(edges >= resume_at)[0]
    if len(after) == 0:
        raise MeasurementError("no rising edge after the resume")
    resume = int(after[0])
    if resume < 2 or edges[resume] - resume_at > RESUME_TOLERANCE:
        raise MeasurementError(f"the first edge after the resume is at {edges[resume] * 1e6:.4f} us, "
                               f"where CLK resumes at {resume_at * 1e6:.4f} us")

    # Every edge but the resume's must follow the one before by one period.
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    regular = np.delete(gaps, resume - 1)
    if np.any(np.abs(regular - period) > 0.05 * period):
        raise MeasurementError("the clock's rising edges are not one period apart outside the stop")
    return (levels > supply / 2).astype(int), resume


def edge_lines(bits, resume):
    """Reset and DOUT at each edge: reset is seen at the run's first edge and at the resume's."""
    reset = np.zeros(len(bits), dtype=int)
    reset[0] = 1
    reset[resume] = 1
    return [f"{r}{b}" for r, b in zip(reset, bits)]


def run_decimator(lines, folder):
    """Play the edges into psdm_sinc3 under Icarus, and return its valid codes by edge number."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not on PATH")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise MeasurementError(f"{source} is missing")

    edge_file = folder / "resume_edges.txt"
    edge_file.write_text("\n".join(lines) + "\n")
    image = folder / "resume_tb.vvp"
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-s", "resume_tb", "-o", str(image)]
                              + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run([tools["vvp"], "-n", str(image), f"+edges={edge_file}", f"+count={len(lines)}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "resume_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp failed, exit {ran.returncode}: {ran.stderr.strip()}")
    return parse_codes(ran.stdout, len(lines))


def parse_codes(text, expected_edges):
    codes = []
    counted = None
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            codes.append((int(match.group(1)), int(match.group(2))))
            continue
        match = COUNT_LINE.match(line.strip())
        if match:
            counted = int(match.group(1))
    if counted != expected_edges:
        raise MeasurementError(f"the decimator ran {counted} edges, where {expected_edges} were given")
    return codes


def codes_after(codes, resume, wanted=SHOWN):
    """The first valid codes after the resume edge, as (edges after the resume, code)."""
    later = [(edge - (resume + 1), code) for edge, code in codes if edge > resume + 1]
    if len(later) < wanted:
        raise MeasurementError(f"{len(later)} valid codes after the resume, where {wanted} are needed")
    for _, code in later:
        if code > FULL_SCALE:
            raise MeasurementError(f"code {code} is over full scale")
    return later[:wanted]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    start = read_start(folder / "resume_start.txt")
    check_start(start["start_v1"], start["start_v2"], start["start_vref"])
    waveform = folder / "resume.txt"
    columns = read_columns(waveform, ("time",) + COLUMNS)
    supply = float(np.median(columns["v(bench_vdd)"]))
    target = float(np.median(columns["v(vin_src)"])) / supply
    bits, resume = edge_levels(columns["time"], columns["v(clk_src)"], columns["v(dout)"], supply,
                               start["resume_at"])
    codes = codes_after(run_decimator(edge_lines(bits, resume), folder), resume)

    # The edge file keeps the decisions, and the waveform is dropped for its size.
    waveform.unlink()

    print(f"input_fraction = {target:.6f}")
    print(f"edges_before_stop = {resume}")
    print(f"first_code_edge = {codes[0][0]}")
    for number, (edge, code) in enumerate(codes, start=1):
        print(f"code_{number} = {code / FULL_SCALE:.6f}")
    for number, (edge, code) in enumerate(codes, start=1):
        print(f"code_{number}_error = {abs(code / FULL_SCALE - target):.6f}")
    print(f"first_code_error = {abs(codes[0][1] / FULL_SCALE - target):.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"resume: {error}", file=sys.stderr)
        sys.exit(1)
