#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import blocks  # noqa: E402

MeasurementError = blocks.MeasurementError

# CLOCKED RUNS
TCLK = 976.5625e-9
DELAY = 200e-9
PERIODS = 6
MEASURED = 3              # the last three periods
SKIPS = {"p1a": 20e-9, "p1b": 100e-9, "p2": 100e-9}
MARGIN = 5e-9
INPUT_FRACTIONS = (0.8, 0.86, 0.9)
FEEDBACK_FRACTION = 0.8   # VIN of the runs with FB at a rail
PARALLEL_RUNS = 2
RESOLUTION = 1e-18        # A, under the DC table's last printed digit

# The lines already move when the bench clock crosses, some 10 ns before they do, so its edges end
# a window too.
LINES = ("p1", "p1_n", "p1a", "p1a_n", "p1b", "p1b_n", "p2", "p2_n", "p1e")
EDGES = LINES + ("clk",)
COLUMNS = ("time", "i(vv1)") + tuple(f"v({line})" for line in EDGES)


def deck(header, netlist, vdd, vin, fb, data_file):
    """A clocked run with V1 and V2 held at VDD/2, VIN through 10 kOhm and FB held by a source."""
    text = blocks.preamble("clocked leakage into V1", header, netlist)
    text += (f".param tclk={TCLK}\n"
             "vsupply vdd 0 {vdd}\n"
             f"vclk clk_source 0 pulse(0 {{vdd}} {DELAY} 2n 2n {{tclk/2 - 2n}} {{tclk}})\n"
             "rclk clk_source clk 1k\n"
             f"vin vin_source 0 {vin}\nrin vin_source vin 10k\n"
             f"vfb fb 0 {fb}\n"
             "vv1 v1 0 {vdd/2}\nvv2 v2 0 {vdd/2}\n")
    # VREF sits below V2 so that the comparator, there only to load P1B, decides alike every period.
    text += ("vref vref 0 {vdd/2 - 0.02}\n"
             "xclk clk p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e vdd 0 psdm_clkgen\n"
             "xlf vin fb v2 p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e vdd 0 v1 plate_in plate_fb plate_r2 "
             f"{blocks.LOOPFILTER}_nodes\n"
             f"xcmp v2 vref p1b dout doutb fb_comparator vdd 0 {blocks.COMPARATOR}\n"
             "cdout dout 0 20f\ncdoutb doutb 0 20f\ncfb fb_comparator 0 1.1p\n"
             ".ic v(plate_in)={vdd/2} v(plate_fb)={vdd/2} v(plate_r2)={vdd/2} v(xcmp.q)=0 v(xcmp.qb)={vdd}\n")
    # Gear integration avoids the trapezoidal rule's ringing in the plates' currents after each edge.
    text += (".options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18\n"
             f".tran 1n {DELAY + PERIODS * TCLK:.6e} 0 5n\n"
             f".save {' '.join(COLUMNS[1:])}\n"
             ".control\nrun\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
             f"wrdata {data_file} {' '.join(COLUMNS[1:])}\nrusage time\n.endc\n.end\n")
    return text


def read_waveforms(path):
    """The columns of a wrdata file by name; a missing column or a short file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path.name} holds too few lines")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path.name} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path.name} has rows of unequal length")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path.name} runs back in time")
    return {name: data[:, index] for index, name in enumerate(names)}


# WINDOWS
def crossings(time, wave, level):
    """Times at which a wave crosses level, and whether it rises there."""
    above = wave > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = time[found] + (level - wave[found]) * (time[found + 1] - time[found]) / (wave[found + 1] - wave[found])
    return times, above[found + 1]


def integral(time, value, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


# STATES, by the lines that are high and those that are low
STATES = {
    "p1a": ({"p1", "p1a", "p1e"}, {"p1b", "p2"}),
    "p1b": ({"p1", "p1b", "p1e"}, {"p1a", "p2"}),
    "p2": ({"p2", "p1e"}, {"p1", "p1a", "p1b"}),
}


def state_currents(waves, vdd, skips, periods, margin=MARGIN):
    """Each state's share of the period and its mean current into V1, over the last whole periods.

    The V1 source carries the leakage alone wherever no gate onto V1 moves. A state's current is
    averaged over the stretches between line crossings in which it holds, from skips[state] after
    the crossing that begins the stretch to margin before the one that ends it. The states begin
    at the falls of P2, P1A and P1, so each gap goes to the state that it leads into.
    """
    time = waves["time"]
    half = vdd / 2
    levels = {line: waves[f"v({line})"] > half for line in LINES}
    events = np.sort(np.concatenate([crossings(time, waves[f"v({line})"], half)[0] for line in EDGES]))
    falls = {}
    for line in ("p2", "p1a", "p1"):
        times, rising = crossings(time, waves[f"v({line})"], half)
        falls[line] = times[~rising]

    starts = falls["p2"]
    if len(starts) < periods + 1:
        raise MeasurementError(f"the run holds {max(len(starts) - 1, 0)} whole periods, where {periods} were asked for")
    starts = starts[-periods - 1:]

    charge = dict.fromkeys(STATES, 0.0)
    settled = dict.fromkeys(STATES, 0.0)
    share = dict.fromkeys(STATES, 0.0)
    for begin, end in zip(starts[:-1], starts[1:]):
        bounds = [begin]
        for line in ("p1a", "p1"):
            inside = falls[line][(falls[line] > begin) & (falls[line] < end)]
            if len(inside) != 1:
                raise MeasurementError(f"{line.upper()} falls {len(inside)} times in the period from "
                                       f"{begin * 1e9:.1f} ns")
            bounds.append(inside[0])
        bounds.append(end)
        if not bounds[1] < bounds[2]:
            raise MeasurementError(f"P1A does not fall before P1 in the period from {begin * 1e9:.1f} ns")
        for state, first, last in zip(STATES, bounds[:-1], bounds[1:]):
            share[state] += (last - first) / (end - begin) / periods

        period_events = events[(events >= begin) & (events <= end)]
        period_settled = dict.fromkeys(STATES, 0.0)
        for first, last in zip(period_events[:-1], period_events[1:]):
            index = min(np.searchsorted(time, 0.5 * (first + last)), len(time) - 1)
            high = {line for line, level in levels.items() if level[index]}
            state = next((name for name, (on, off) in STATES.items() if on <= high and not off & high), None)
            if state is None:
                continue
            window_start, window_end = first + skips[state], last - margin
            if window_end <= window_start:
                continue
            charge[state] += integral(time, waves["i(vv1)"], window_start, window_end)
            period_settled[state] += window_end - window_start
        for state, length in period_settled.items():
            if length <= 0:
                raise MeasurementError(f"{state.upper()} has no settled stretch in the period from "
                                       f"{begin * 1e9:.1f} ns")
            settled[state] += length
    return {"share": share, "current": {state: charge[state] / settled[state] for state in STATES}}


def input_leakage(states):
    """Mean current of a run with FB at V1, where P1A leaks as P1B does.

    With FB at V1 the feedback plate sits at V1 in both parts of P1, so the two differ only in what
    the input plate does, and in P1A it is still settling through the source.
    """
    share, current = states["share"], states["current"]
    return (share["p1a"] + share["p1b"]) * current["p1b"] + share["p2"] * current["p2"]


def feedback_term(states, reference):
    """Mean current that FB at a rail adds to a run with FB at V1 and the same VIN.

    The input plate settles alike in both runs, so P1A's difference is read in its own stretch.
    """
    return sum(states["share"][state] * (states["current"][state] - reference["current"][state])
               for state in STATES)


# DC TABLE
def read_table(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        raise MeasurementError(f"the leakage table {path} can't be read") from None
    if table.shape[1] != 2 or len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"the leakage table {path} is not rising pairs of VIN - V1 and current")
    return table


def table_current(table, x):
    """The table at x, interpolated on the logarithm where both neighbours have one sign."""
    steps, currents = table[:, 0], table[:, 1]
    if not steps[0] <= x <= steps[-1]:
        raise MeasurementError(f"VIN - V1 = {x:.4f} V lies outside the leakage table")
    upper = min(max(int(np.searchsorted(steps, x)), 1), len(steps) - 1)
    low, high = currents[upper - 1], currents[upper]
    fraction = (x - steps[upper - 1]) / (steps[upper] - steps[upper - 1])
    if low * high > 0 and min(abs(low), abs(high)) > RESOLUTION:
        return float(low * (high / low) ** fraction)
    return float(low + fraction * (high - low))


def largest_change(first, second):
    """The largest difference between two sets of figures of the same runs, either sign."""
    if set(first) != set(second) or not first:
        raise MeasurementError("the two skips did not measure the same runs")
    return max(abs(second[name] - first[name]) for name in first)


# RUNS
def doubled(skips):
    return {state: 2 * skip for state, skip in skips.items()}


def clocked_run(header, netlist, folder, vdd, name, vin, fb):
    data_file = f"{name}.txt"
    (Path(folder) / data_file).unlink(missing_ok=True)
    blocks.run_deck(deck(header, netlist, vdd, vin, fb, data_file), folder, name)
    waves = read_waveforms(Path(folder) / data_file)
    return [state_currents(waves, vdd, skips, MEASURED) for skips in (SKIPS, doubled(SKIPS))]


def figures(runs, table, dc, vdd):
    """The clocked figures and the DC table's at one skip, in A."""
    found = {}
    for fraction in INPUT_FRACTIONS:
        name = f"{round(100 * fraction):03d}"
        found[f"leak_{name}"] = input_leakage(runs[name])
        found[f"table_{name}"] = table_current(table, (fraction - 0.5) * vdd)
    reference = runs[f"{round(100 * FEEDBACK_FRACTION):03d}"]
    for rail in ("low", "high"):
        states = runs[f"fb_{rail}"]
        found[f"fb_{rail}"] = feedback_term(states, reference)
        found[f"table_fb_{rail}"] = dc[f"leak_fb_{rail}"]
    return found


def main():
    folder, header, netlist, vdd = blocks.run_environment("build/leakage", ("VDD",))
    probe = folder / "cells_nodes.spice"
    probe.write_text(Path(netlist).read_text() + blocks.with_inner_ports(Path(netlist).read_text()))

    cases = {f"{round(100 * fraction):03d}": (fraction * vdd, vdd / 2) for fraction in INPUT_FRACTIONS}
    cases["fb_low"] = (FEEDBACK_FRACTION * vdd, 0.0)
    cases["fb_high"] = (FEEDBACK_FRACTION * vdd, vdd)
    (folder / "dc").mkdir(exist_ok=True)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        p1a_share = blocks.p1a_length(header, netlist, folder / "dc") / blocks.FULL_RATE_TCLK
        dc = pool.submit(blocks.leakage, header, netlist, folder / "dc", vdd, p1a_share)
        pending = {name: pool.submit(clocked_run, header, probe, folder, vdd, f"clocked_{name}", vin, fb)
                   for name, (vin, fb) in cases.items()}
        dc = dc.result()
        measured = {name: job.result() for name, job in pending.items()}
    table = read_table(dc["leak_in_table"])

    first = figures({name: runs[0] for name, runs in measured.items()}, table, dc, vdd)
    second = figures({name: runs[1] for name, runs in measured.items()}, table, dc, vdd)
    for name, value in first.items():
        print(f"{name}_na = {1e9 * value:.5f}")
    pairs = [(name, f"leak_{name}", f"table_{name}") for name in cases if not name.startswith("fb")]
    pairs += [(name, name, f"table_{name}") for name in ("fb_low", "fb_high")]
    for name, clocked, model in pairs:
        print(f"ratio_{name} = {first[clocked] / first[model]:.4f}")
    for name, runs in measured.items():
        for state, value in runs[0]["current"].items():
            print(f"{name}_{state}_na = {1e9 * value:.5f}")
    for state, value in measured["fb_high"][0]["share"].items():
        print(f"share_{state} = {value:.4f}")
    clocked = [name for name in first if not name.startswith("table")]
    change = largest_change({name: first[name] for name in clocked}, {name: second[name] for name in clocked})
    print(f"skip_change_pa = {1e12 * change:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
