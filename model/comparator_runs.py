#!/usr/bin/env python3
import math
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CELL = "psdm_comparator"
HELD = "psdm_comparator_held"
SENSE_NETS = ("sense_in", "sense_ref")

LADDER_MV = (2.0, 1.0, 0.5, 0.2, 0.1, 0.05, 0.02, 0.01)
FINEST_STEP_UV = 10.5           # the finest ramps' step on V2, 10 uV and its reading
FIRST_MV = -5.0                 # decision 0, so the ladder starts after a low decision
BOUND_NS = 300.0                # decisions after it leave the feedback plate too little of P1B
FULL_RATE_PERIOD = 976.5625e-9  # s, 1.024 MHz

SUPPLY_TOLERANCE = 1e-3
MISSING = -0.5                  # the ladder deck leaves an unread level at -1 V
BALANCE = 0.1                   # sense currents at the noise bias, relative difference
MINIMUM_CURRENT_UA = 0.1
NOISE_RANGE_MV = (0.01, 10.0)   # target 0.3 mV

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|could not find include|unknown subckt", re.IGNORECASE)
MARKER = re.compile(r"@[A-Z]+@")


class MeasurementError(Exception):
    pass


class ComparatorLockup(MeasurementError):
    """DOUT never moved after the first decision: a measured result, which a bench may turn into its figure."""


# DECKS

def fill(template, folder, values):
    """Writes the template into folder with each @KEY@ replaced by its value."""
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise MeasurementError(f"{template} has no {marker}")
        text = text.replace(marker, str(value))
    left = MARKER.search(text)
    if left:
        raise MeasurementError(f"{template}: {left.group(0)} was not filled in")
    deck = folder / template
    deck.write_text(text)
    return deck


def simulate(deck):
    """ngspice's output for the deck, also kept beside it as a .log file."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the PATH") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {deck.name}, see {log}")
    fatal = FATAL.search(output)
    if fatal:
        raise MeasurementError(f"{deck.name}: '{fatal.group(0)}', see {log}")
    for line in output.splitlines():
        if line.startswith("failed:"):
            raise MeasurementError(f"{deck.name}: {line[7:].strip()}, see {log}")
    return output


def results(output, names):
    """The 'result NAME VALUE' lines that a deck echoes, as floats."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["result"]:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            found[words[1]] = float(words[2])
        except ValueError:
            raise MeasurementError(f"unparsed line '{line}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no result for {', '.join(missing)}")
    unusable = [name for name in names if not math.isfinite(found[name])]
    if unusable:
        raise MeasurementError(f"{', '.join(unusable)} is not finite")
    return found


def lockup(found, vdd):
    """The reason that the ramps' lockup lines give, or None when the ramps found a trip point."""
    if "lockup" not in found:
        return None
    if found["lockup"] != 1 or "dout_level" not in found:
        raise MeasurementError("the ramps printed a lockup line without its DOUT level")
    level = found["dout_level"]
    side = "high" if level > vdd / 2 else "low"
    return (f"DOUT stayed {side} ({level:.3g} V) after the first decision, through ramps of "
            f"{1000 * vdd / 4:.0f} mV either side of VDD/2")


def check_supply(found, vdd):
    if abs(found["supply"] - vdd) > SUPPLY_TOLERANCE:
        raise MeasurementError(f"the header sets vdd to {found['supply']:g} V, not {vdd:g} V")


# OVERDRIVE LADDER

def sequence(ladder=LADDER_MV):
    """Signed overdrive of each decision in mV, decision 0 first."""
    signed = [FIRST_MV]
    for level in sorted(ladder, reverse=True):
        signed += [level, -level]
    return signed


def about_trip(overdrive_mv):
    """A high overdrive follows a low decision, so it is taken above the up trip, and a low one below the down trip."""
    if overdrive_mv < 0:
        return f"{{trip_down - {abs(overdrive_mv):g}m}}"
    return f"{{trip_up + {overdrive_mv:g}m}}"


def steps(signed):
    """PWL continuation lines that move V2 in the reset phase ahead of each decision."""
    lines = []
    for index in range(1, len(signed)):
        change = f"{{{index - 1}*period + change}}"
        moved = f"{{{index - 1}*period + change + 1n}}"
        lines.append(f"+ {change} {about_trip(signed[index - 1])} {moved} {about_trip(signed[index])}")
    return "\n".join(lines)


def decision_rows(output, count):
    """(DOUT before the edge, DOUT at the bound, first crossing in ns) for each decision."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["decision"]:
            continue
        try:
            if len(words) != 5:
                raise ValueError
            rows[int(words[1])] = tuple(float(word) for word in words[2:])
        except ValueError:
            raise MeasurementError(f"unparsed line '{line}'") from None
    if sorted(rows) != list(range(count)):
        raise MeasurementError(f"expected decisions 0 to {count - 1}, found {sorted(rows)}")
    return [rows[index] for index in range(count)]


def judge(signed, rows, vdd):
    """Decision time in ns of each ladder decision, keyed (overdrive, sign), None when it failed.

    A decision resolves when DOUT stood at the other level just before the P1B edge, stands at its
    own level at the bound, and first crossed VDD/2 inside the bound.
    """
    if len(signed) != len(rows):
        raise MeasurementError(f"{len(signed)} overdrives but {len(rows)} decisions")
    half = vdd / 2
    outcomes = {}
    for index, (overdrive, (before, after, delay_ns)) in enumerate(zip(signed, rows)):
        if not all(math.isfinite(value) for value in (before, after, delay_ns)):
            raise MeasurementError(f"decision {index} has a value that is not finite")
        if before < MISSING or after < MISSING:
            raise MeasurementError(f"DOUT was not read at decision {index}")
        high = overdrive > 0
        if index == 0:
            if (after > half) != high:
                raise MeasurementError(f"the first decision, at {overdrive:g} mV, came out wrong")
            continue
        resolved = (before > half) != high and (after > half) == high and 0 < delay_ns <= BOUND_NS
        outcomes[(abs(overdrive), 1 if high else -1)] = delay_ns if resolved else None
    return outcomes


def dead_zone(outcomes, ladder=LADDER_MV):
    """The dead zone in mV and the slower decision time in ns at each level of the ladder.

    The dead zone is the smallest overdrive that resolves on both sides, with every larger one.
    Levels below the first failure get no decision time, because their decisions may no longer follow
    one of the other sign. The smallest level is an upper bound when it resolves.
    """
    smallest = None
    failed = False
    times = {}
    for level in sorted(ladder, reverse=True):
        try:
            delays = [outcomes[(level, sign)] for sign in (1, -1)]
        except KeyError:
            raise MeasurementError(f"no decision at {level:g} mV of both signs") from None
        failed = failed or None in delays
        times[level] = None if failed else max(delays)
        if not failed:
            smallest = level
    if smallest is None:
        raise MeasurementError(f"not even {max(ladder):g} mV resolves on both sides")
    return smallest, times


def time_key(level):
    return "decision_ns_" + f"{level:g}".replace(".", "p") + "mv"


# NOISE ESTIMATE

def held_copy(text, nets=SENSE_NETS):
    """The comparator subcircuit renamed to psdm_comparator_held, with the sense nodes as ports."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            start = number
            break
    if start is None:
        raise MeasurementError(f"the netlist has no .subckt {CELL}")
    end = None
    for number in range(start + 1, len(lines)):
        words = lines[number].split()
        if words and words[0].lower() == ".ends":
            end = number
            break
    if end is None:
        raise MeasurementError(f".subckt {CELL} has no .ends")
    first = start + 1
    while first < end and lines[first].lstrip().startswith("+"):
        first += 1
    header = " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:first]]).split()
    if any("=" in word or word.lower() == "params:" for word in header):
        raise MeasurementError(f".subckt {CELL} has parameters, and the sense nodes cannot be added as ports")
    ports = [word.lower() for word in header[2:]]
    body = lines[first:end]
    names = set()
    for line in body:
        if not line.lstrip().startswith("*"):
            names.update(word.lower() for word in re.split(r"[\s=()]+", line))
    missing = [net for net in nets if net not in names or net in ports]
    if missing:
        raise MeasurementError(f"{CELL} has no inner net {', '.join(missing)}")
    return "\n".join([" ".join([".subckt", HELD, *header[2:], *nets]), *body, f".ends {HELD}", ""])


def equivalent_bandwidth(decision_ns):
    """Noise bandwidth of an integration over the decision time, 1/(2T), in Hz."""
    if decision_ns is None or not decision_ns > 0:
        raise MeasurementError("no decision time at 1 mV for the noise bandwidth")
    return 1 / (2e-9 * decision_ns)


def check_noise_bias(found, vdd):
    for net in SENSE_NETS:
        if abs(found[f"{net}_v"] - vdd) > SUPPLY_TOLERANCE:
            raise MeasurementError(f"{net} sits at {found[net + '_v']:.4g} V at the noise bias, not at VDD")
    currents = (found["sense_in_ua"], found["sense_ref_ua"])
    if min(currents) < MINIMUM_CURRENT_UA:
        raise MeasurementError(f"sense currents {currents[0]:.3g} and {currents[1]:.3g} uA, the pair is not on")
    if abs(currents[0] - currents[1]) > BALANCE * max(currents):
        raise MeasurementError(f"sense currents {currents[0]:.3g} and {currents[1]:.3g} uA, the bias is one-sided")


def check_noise(noise_mv):
    low, high = NOISE_RANGE_MV
    if not low <= noise_mv <= high:
        raise MeasurementError(f"noise estimate {noise_mv:.3g} mV is outside {low:g} to {high:g} mV, so the bias is wrong")


# BLOCK RUNS

def comparator_parameters(header: Path, netlist: Path, folder: Path, vdd: float,
                          period: float = FULL_RATE_PERIOD) -> dict:
    """Comparator parameters for the real-number model, at V2, in mV and ns, with P1B clocked at
    the given period in s. The reset phase and VREF's recovery between kicks follow the period.

    trip_mv and hysteresis_mv come from up and down ramps on 10 pF: through 1 MOhm in 0.1 mV steps,
    as in comparator.sp, then in 10 uV steps with V2 floating through each evaluation and driven in
    the reset phase. vref_mv is VREF at those decisions less VDD/2. dead_zone_mv is the smallest
    overdrive of LADDER_MV, taken above the up trip after a low decision and below the down trip
    after a high one, that resolves within 300 ns of the P1B edge on both sides, with every larger
    one. When even the smallest level resolves, the dead zone lies below the ladder's resolution,
    stays at that level, and dead_zone_at_resolution is 1. decision_ns_<level>mv is the slower sign
    at each level, None below the dead zone.

    noise_mv is an estimate, since ngspice has no periodic noise analysis. The comparator is
    biased as at the start of evaluation (P1B high, V2 at the trip point, sense nodes at VDD, held
    there for the operating point alone by large inductors). The whole circuit's noise at the
    differential sense output is referred to V2 by the gain to that output, and integrated from
    1 kHz to 1/(2 T), the equivalent bandwidth of an integration over T, where T is the decision
    time at 1 mV. It assumes that the comparator stays near that bias for the part of the
    evaluation that sets the decision, and holds the regeneration's own noise only as far as the
    latch's small-signal gain at that bias carries it. noise_low_mv is the same from 48 Hz to
    1 kHz, where the noise acts as a drift of the trip point.
    """
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"the clock period {period!r} s is not a positive number")
    period_text = f"{period:.9e}"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    parameters = {}

    # TRIP POINT AND HYSTERESIS
    deck = fill("comparator_ramps.sp", folder, {"HEADER": header, "NETLIST": netlist, "PERIOD": period_text})
    output = simulate(deck)
    found = results(output, ("supply",))
    check_supply(found, vdd)
    reason = lockup(found, vdd)
    if reason:
        raise ComparatorLockup(f"{reason}, see {deck.with_suffix('.log')}")
    found = results(output, ("supply", "trip_mv", "vref_mv", "hysteresis_mv", "glitches", "step_uv", "trip_up_mv",
                             "trip_up_uv", "trip_down_mv", "trip_down_uv"))
    if found["glitches"] > 0:
        raise MeasurementError(f"DOUT changed back during the fine ramps, see {deck.with_suffix('.log')}")
    if not 0 < found["step_uv"] <= FINEST_STEP_UV:
        raise MeasurementError(f"the finest ramps moved V2 by {found['step_uv']:g} uV a period, not at most "
                               f"{FINEST_STEP_UV:g} uV, see {deck.with_suffix('.log')}")
    trips = {side: found[f"trip_{side}_mv"] / 1e3 + found[f"trip_{side}_uv"] / 1e6 for side in ("up", "down")}
    parameters["trip_mv"] = found["trip_mv"]
    parameters["vref_mv"] = found["vref_mv"]
    parameters["hysteresis_mv"] = found["hysteresis_mv"]

    # DEAD ZONE AND DECISION TIMES
    signed = sequence()
    deck = fill("comparator_ladder.sp", folder, {
        "HEADER": header, "NETLIST": netlist, "PERIOD": period_text, "TRIP_UP": f"{trips['up']:.9f}",
        "TRIP_DOWN": f"{trips['down']:.9f}", "BOUND": f"{BOUND_NS:g}",
        "DECISIONS": len(signed), "STEPS": steps(signed)})
    output = simulate(deck)
    check_supply(results(output, ("supply",)), vdd)
    smallest, times = dead_zone(judge(signed, decision_rows(output, len(signed)), vdd))
    parameters["dead_zone_mv"] = smallest
    # A dead zone that the smallest level still resolves lies below the ladder's resolution.
    parameters["dead_zone_at_resolution"] = 1.0 if smallest == min(LADDER_MV) else 0.0
    for level, time_ns in times.items():
        parameters[time_key(level)] = time_ns

    # NOISE ESTIMATE
    bandwidth = equivalent_bandwidth(times.get(1.0))
    held = folder / "comparator_held.spice"
    held.write_text(held_copy(netlist.read_text()))
    deck = fill("comparator_noise.sp", folder, {
        "HEADER": header, "NETLIST": netlist, "HELD": held, "OFFSET": f"{parameters['trip_mv'] / 1000:.6g}",
        "BANDWIDTH": f"{bandwidth:.6g}"})
    found = results(simulate(deck), ("supply", "sense_in_ua", "sense_ref_ua", "sense_in_v", "sense_ref_v",
                                     "noise_rms", "noise_low_rms"))
    check_supply(found, vdd)
    check_noise_bias(found, vdd)
    parameters["noise_mv"] = 1000 * found["noise_rms"]
    check_noise(parameters["noise_mv"])
    parameters["noise_low_mv"] = 1000 * found["noise_low_rms"]
    parameters["noise_bandwidth_mhz"] = bandwidth / 1e6
    return parameters


def main(argv):
    if len(argv) not in (5, 6):
        print("usage: comparator_runs.py HEADER NETLIST FOLDER VDD [TCLK]", file=sys.stderr)
        return 2
    try:
        vdd = float(argv[4])
        period = float(argv[5]) if len(argv) == 6 else FULL_RATE_PERIOD
    except ValueError:
        print(f"comparator_runs: VDD '{argv[4]}' or TCLK is not a number", file=sys.stderr)
        return 2
    try:
        parameters = comparator_parameters(Path(argv[1]), Path(argv[2]), Path(argv[3]), vdd, period)
    except MeasurementError as error:
        print(f"comparator_runs: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {'failed' if value is None else f'{value:.4f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
