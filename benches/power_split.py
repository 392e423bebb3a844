#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402

MeasurementError = blocks.MeasurementError

DENSITY = Path(__file__).resolve().parent / "density.sp"
CELLS = {"xlf": "loopfilter", "xcmp": "comparator", "xclk": "clkgen"}
LINES = ("P1", "P1_N", "P1A", "P1A_N", "P1B", "P1B_N", "P2", "P2_N", "P1E")

# Each part's supply source; the FB driver and the phase-line drivers are taken off their leaf's VDD.
PARTS = ("loopfilter", "comparator", "feedback", "clkgen", "lines")

# The feedback plate through each P1B of the counted periods
PLATE_FILE = "plate.txt"
PLATE_COLUMNS = ("time", "v(xdut.p1b)", "v(xdut.xlf.plate_fb)")


def subcircuit_span(lines, name):
    """First and last line index of one subcircuit, continuation lines joined beforehand."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and keyword == ".ends":
            return start, index
    raise MeasurementError(f"no whole subcircuit {name} in the netlist")


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_drivers(lines, cell, outputs, supply_port):
    """The cell again under CELL_split, with every PMOS that joins VDD to one of the outputs on its own
    supply port. The bulk stays on VDD, since the n-well is shared."""
    start, end = subcircuit_span(lines, cell)
    header = lines[start].split()
    body, moved = [], 0
    wanted = {net.lower() for net in outputs}
    for line in lines[start + 1:end]:
        words = line.split()
        is_pmos = len(words) >= 6 and words[0][0].lower() in "xm" and "pfet" in words[5].lower()
        if is_pmos:
            drain, source = words[1].lower(), words[3].lower()
            if drain in wanted and source == "vdd":
                words[3] = supply_port
                moved += 1
            elif source in wanted and drain == "vdd":
                words[1] = supply_port
                moved += 1
            line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise MeasurementError(f"{cell} has no PMOS from VDD to {', '.join(outputs)}")
    text = [" ".join([".subckt", f"{cell}_split"] + header[2:] + [supply_port])] + body + [f".ends {cell}_split"]
    return "\n".join(text) + "\n", moved


def split_core(core_text):
    """psdm_core with each leaf on its own supply source, the sources inside the subcircuit."""
    lines = joined(core_text)
    start, end = subcircuit_span(lines, "psdm_core")
    out = [lines[start]]
    for name, part in (("loopfilter", "loopfilter"), ("comparator", "comparator"), ("feedback", "feedback"),
                       ("clkgen", "clkgen"), ("lines", "lines")):
        out.append(f"v{name} vdd_{part} VSS {{vdd}}")
    instances = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        instance = words[0].lower()
        if instance not in CELLS:
            raise MeasurementError(f"psdm_core holds '{words[0]}', which the split does not know")
        part = CELLS[instance]
        if words[-3] != "VDD":
            raise MeasurementError(f"{words[0]} does not take VDD third from last")
        words[-3] = f"vdd_{part}"
        if instance == "xcmp":
            words[-1] += "_split"
            words.insert(-1, "vdd_feedback")
        elif instance == "xclk":
            words[-1] += "_split"
            words.insert(-1, "vdd_lines")
        out.append(" ".join(words))
        instances.add(instance)
    if instances != set(CELLS):
        raise MeasurementError("psdm_core lacks one of its three leaves")
    out.append(lines[end])
    return "\n".join(out) + "\n"


def deck(header, split_netlist, input_fraction):
    """The density bench's deck on the split core, with each supply measured over the counted periods."""
    text = DENSITY.read_text()
    for line in (".include ../spice/psdm_core.spice", ".include density_loop.inc", ".include density_measure.inc"):
        if line not in text:
            raise MeasurementError(f"the density deck no longer has the line '{line}'")
    text = text.replace(".include ../spice/psdm_core.spice", f".include {header}\n.include {split_netlist}")
    text = text.replace(".include density_loop.inc", f".include {DENSITY.parent / 'density_loop.inc'}")
    text = re.sub(r"^\.param vdd=\S+$", "", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param input_fraction=\S+$", f".param input_fraction={input_fraction}", text,
                  flags=re.MULTILINE)
    sources = [f"v.xdut.v{part}" for part in PARTS]
    measure = [".save " + " ".join(f"i({source})" for source in sources), ".control"]
    for part, source in zip(PARTS, sources):
        measure.append(f"meas tran {part}_current avg i({source}) from=$&count_start to=$&count_end")
        measure.append(f"let {part}_uw = -1e6*supply*{part}_current")
        measure.append(f"print {part}_uw")
    measure += ["meas tran dout_high avg v(dout) from=$&count_start to=$&count_end",
                "let dout_mean = dout_high/supply", "print dout_mean",
                "let supply_vdd = supply", "let window_begin = count_start", "let window_finish = count_end",
                "print supply_vdd", "print window_begin", "print window_finish",
                "set wr_singlescale", "set wr_vecnames", "set numdgt=7",
                f"wrdata {PLATE_FILE} {' '.join(PLATE_COLUMNS[1:])}", ".endc"]
    measure.insert(1, ".save " + " ".join(PLATE_COLUMNS[1:]))
    text = text.replace(".include density_measure.inc", "\n".join(measure))
    return text.replace(".control\n", ".control\nset num_threads=1\n", 1)


def early_run(path, vdd, start, end):
    """The feedback plate's run away from its new level at the start of each P1B that changes the
    decision, in V: the largest and the mean, and the number of such P1B phases."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(PLATE_COLUMNS):
        raise MeasurementError(f"{path.name} does not hold the columns {', '.join(PLATE_COLUMNS)}")
    time, p1b, plate = data.T
    high = p1b > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    runs, last_target = [], None
    for rise in rises:
        if not start <= time[rise] <= end:
            continue
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        target = vdd if plate[fall - 1] > vdd / 2 else 0.0
        if last_target is not None and target != last_target:
            begin = plate[rise]
            phase = plate[rise:fall]
            runs.append(begin - phase.min() if target > 0 else phase.max() - begin)
        last_target = target
    if not runs:
        raise MeasurementError("no P1B in the counted periods changes the decision")
    return max(runs), float(np.mean(runs)), len(runs)


def main():
    folder, header, netlist, input_fraction = blocks.run_environment("build/power_split", ("INPUT_FRACTION",))
    lines = joined(Path(netlist).read_text())
    comparator, feedback_devices = split_drivers(lines, blocks.COMPARATOR, ("FB",), "VDD_FEEDBACK")
    clkgen, line_devices = split_drivers(lines, "psdm_clkgen", LINES, "VDD_LINES")
    split_netlist = folder / "cells_split.spice"
    split_netlist.write_text(Path(netlist).read_text() + comparator + clkgen + split_core(blocks.CORE.read_text()))

    output = blocks.run_deck(deck(header, split_netlist, input_fraction), folder, "power_split")
    figures = {f"{part}_uw": blocks.printed(output, f"{part}_uw") for part in PARTS}
    figures["total_uw"] = sum(figures.values())
    figures["dout_mean"] = blocks.printed(output, "dout_mean")
    largest, mean, changes = early_run(folder / PLATE_FILE, blocks.printed(output, "supply_vdd"),
                                       blocks.printed(output, "window_begin"), blocks.printed(output, "window_finish"))
    figures["early_run_max_mv"] = 1000 * largest
    figures["early_run_mean_mv"] = 1000 * mean
    figures["decision_changes"] = changes
    print(f"feedback_devices = {feedback_devices}")
    print(f"line_devices = {line_devices}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"power_split: {error}", file=sys.stderr)
        sys.exit(1)
