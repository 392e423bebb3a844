#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import coupling  # noqa: E402
import comparator_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "psdm_core.spice"
SETTLING = ROOT / "benches" / "settling.sp"
CLOCKGEN = ROOT / "benches" / "clockgen.sp"

LOOPFILTER = "psdm_loopfilter"
COMPARATOR = "psdm_comparator"
INNER = ("v1", "plate_in", "plate_fb", "plate_r2")

# Nets that hold the last decision through P1A, by the level they hold after a one or a zero
HIGH_AFTER_ONE = ("dout", "q")
HIGH_AFTER_ZERO = ("doutb", "fb", "qb")

# CLOCK AND INPUT RANGE
FULL_RATE_TCLK = 976.5625e-9    # s, 1.024 MHz
CENTRED_SPAN = 0.54             # V either side of VDD/2, the sine's peak
CENTRED_COUNT = 7
FIT_TERMS = 5                   # the plate fit: a cubic in VIN and a step with FB


class MeasurementError(Exception):
    pass


# SIGN-OFF RUN
def run_environment(default_folder, numbers):
    """The run folder, header, netlist and the named numbers (SIGNOFF_<NAME>) of a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", default_folder))
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for label in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(label, "")
        if not path or not Path(path).is_file():
            raise MeasurementError(f"{label} names no file")
        paths.append(path)
    values = []
    for name in numbers:
        try:
            values.append(float(os.environ[f"SIGNOFF_{name}"]))
        except (KeyError, ValueError):
            raise MeasurementError(f"SIGNOFF_{name} is missing or not a number") from None
    return (folder, *paths, *values)


def clock_period():
    """The clock period in s: SIGNOFF_TCLK when the run sets it, else the full rate."""
    text = os.environ.get("SIGNOFF_TCLK")
    if text is None:
        return FULL_RATE_TCLK
    try:
        period = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TCLK reads '{text}', not a period in seconds") from None
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"SIGNOFF_TCLK reads '{text}', not a positive period")
    return period


def centred_levels(vdd):
    """Seven equal steps over VDD/2 +- 0.54 V, the range that the model's sine covers."""
    return [round(vdd / 2 + step, 6) for step in np.linspace(-CENTRED_SPAN, CENTRED_SPAN, CENTRED_COUNT)]


# NGSPICE
def run_deck(deck, folder, name):
    """Runs one deck in batch mode and returns its output; any error voids the run."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"{name}: ngspice failed, see {name}.log")
    return output


def printed(output, name):
    """The value of 'name = number' in an ngspice output; a missing or repeated one fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"'{name}' is printed {len(found)} times, where once was expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"'{name}' reads '{found[0]}', not a number") from None


def with_inner_ports(netlist_text):
    """The loop filter again as psdm_loopfilter_nodes, with its inner nets brought out as ports."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == LOOPFILTER:
            inside = True
            lines.append(" ".join([".subckt", LOOPFILTER + "_nodes"] + words[2:] + list(INNER)))
            continue
        if inside:
            if words and words[0].startswith("+") and len(lines) == 1:
                raise MeasurementError("the loop filter's port list is continued on a second line")
            lines.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not lines:
        raise MeasurementError(f"no subcircuit {LOOPFILTER} in the netlist")
    body = "\n".join(lines[1:]).lower()
    for net in INNER:
        if not re.search(rf"\s{net}(\s|$)", body):
            raise MeasurementError(f"the loop filter has no net {net}: is it labelled in the layout?")
    return "\n".join(lines) + "\n"


def preamble(title, header, netlist):
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            ".control\nset num_threads=1\n.endc\n")


# PHASE LINES
# Each state holds the lines at DC: off is P low and P_N high. P1E stays high, so the input units'
# bottom plate sits at VSS as it does in both phases.
STATES = {"p1a": ("p1", "p1a"), "p1b": ("p1", "p1b"), "p2": ("p2",)}


def state_weights(p1a_share):
    """Each state's share of the period: P1A as measured, the rest of P1 in P1B, P2 for half."""
    if not 0.0 < p1a_share < 0.5:
        raise MeasurementError(f"P1A takes {p1a_share:.4g} of the period, which is no part of P1")
    return {"p1a": p1a_share, "p1b": 0.5 - p1a_share, "p2": 0.5}


# CLOCK PHASES
def p1a_length(header, netlist, folder, tclk=FULL_RATE_TCLK):
    """P1A's length in s, from the clock bench on the same cells at the clock period."""
    deck = CLOCKGEN.read_text()
    if len(re.findall(r"^\.param tclk=\S+$", deck, re.MULTILINE)) != 1:
        raise MeasurementError("the clock deck no longer has one line '.param tclk=' that this run replaces")
    deck = re.sub(r"^\.param tclk=\S+$", f".param tclk={tclk:.9e}", deck, flags=re.MULTILINE)
    title, body = deck.split("\n", 1)
    folder = Path(folder) / "clock"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    output = run_deck(f"{title}\n.include {header}\n.include {netlist}\n{body}", folder, "clockgen")
    length = 1e-9 * printed(output, "p1a_ns")
    if not 0.0 < length < tclk / 2:
        raise MeasurementError(f"P1A reads {1e9 * length:.3f} ns, not a part of P1")
    return length


def phase_sources(on):
    lines = []
    for line in ("p1", "p1a", "p1b", "p2"):
        level = "{vdd}" if line in on else "0"
        inverse = "0" if line in on else "{vdd}"
        lines.append(f"v{line} {line} 0 {level}\nv{line}_n {line}_n 0 {inverse}")
    lines.append("vp1e p1e 0 {vdd}")
    return "\n".join(lines) + "\n"


# CAPACITANCE
def capacitances(header, netlist, folder):
    """Each node's capacitance to the nets outside the group that it shares charge with.

    AC runs at 1 MHz with every phase line off drive a whole group at once, V1 with the three
    plates as in P2, then V2 with the R2 plate as in P1A, so that capacitance inside the group
    carries no current. The plate_in to plate_fb coupling of about 35 fF then drops out, as it
    does from the charge that the group holds. V2 carries the comparator's input as in the loop.
    """
    groups = {"p2": ("v1", "plate_in", "plate_fb", "plate_r2"), "p1a": ("v2", "plate_r2")}
    wanted = {"c1": ("p2", "v1"), "c_in": ("p2", "plate_in"), "c_fb": ("p2", "plate_fb"),
              "c_r2": ("p2", "plate_r2"), "c2": ("p1a", "v2")}
    nodes = ("v1", "plate_in", "plate_fb", "plate_r2", "v2")
    probe = Path(folder) / "cells_nodes.spice"
    probe.write_text(Path(netlist).read_text() + with_inner_ports(Path(netlist).read_text()))
    deck = preamble("capacitance of the loop filter's nodes", header, probe)
    deck += "vsupply vdd 0 {vdd}\nvin vin 0 {vdd/2}\nvref vref 0 {vdd/2}\n" + phase_sources(())
    for node in nodes:
        deck += f"vn_{node} {node} 0 dc {{vdd/2}} ac 0\n"
    deck += ("xlf vin fb v2 p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e vdd 0 v1 plate_in plate_fb plate_r2 "
             f"{LOOPFILTER}_nodes\n"
             f"xcmp v2 vref p1b dout doutb fb vdd 0 {COMPARATOR}\n")
    deck += ".control\n"
    for group, members in groups.items():
        deck += "".join(f"alter vn_{node} ac = {1 if node in members else 0}\n" for node in nodes)
        deck += "ac lin 1 1meg 1meg\n"
        for node in members:
            deck += f"let cap_{group}_{node} = -imag(i(vn_{node}))/(2*pi*1e6)\nprint cap_{group}_{node}\n"
    deck += ".endc\n.end\n"
    output = run_deck(deck, folder, "capacitance")
    values = {key: printed(output, f"cap_{group}_{node}") for key, (group, node) in wanted.items()}
    for key, value in values.items():
        if not 1e-15 < value < 1e-9:
            raise MeasurementError(f"{key} reads {value:.4g} F, not a capacitance of this loop")
    return values


# LEAKAGE
def leakage(header, netlist, folder, vdd, p1a_share):
    """Current of the open gates into the V1 side, averaged over a period.

    V1 is held at VDD/2 and the current of its source is read by DC runs in the P1A, P1B and P2
    states, each weighted by its share of the period. VIN is stepped about V1 in 19 steps over 0.9 VDD for the input gates'
    table, FB is set to each rail for the feedback gates, and V2 is set 0.1 V either side of V1 for
    the R2 gates. ngspice prints six digits, so a current under about 1e-19 A of the 3e-14 A
    through V1 reads as none.
    """
    probe = Path(folder) / "cells_nodes.spice"
    probe.write_text(Path(netlist).read_text() + with_inner_ports(Path(netlist).read_text()))
    steps = np.linspace(-0.45, 0.45, 19) * vdd
    cases = [("in", step, 0.0, 0.0) for step in steps]
    cases += [("fb_high", 0.0, vdd / 2, 0.0), ("fb_low", 0.0, -vdd / 2, 0.0)]
    cases += [("r2_up", 0.0, 0.0, 0.1), ("r2_down", 0.0, 0.0, -0.1)]
    deck = preamble("leakage of the open gates into V1", header, probe)
    deck += ("vsupply vdd 0 {vdd}\nvref vref 0 {vdd/2}\nvv1 v1 0 {vdd/2}\n"
             "vin vin 0 {vdd/2}\nvfb fb 0 {vdd/2}\nvv2 v2 0 {vdd/2}\n")
    deck += ("xlf vin fb v2 p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e vdd 0 v1 plate_in plate_fb plate_r2 "
             f"{LOOPFILTER}_nodes\n")
    deck += phase_sources(())
    deck += ".options abstol=1e-16 reltol=1e-6\n.control\n"
    for state, on in STATES.items():
        for line in ("p1", "p1a", "p1b", "p2"):
            deck += f"alter v{line} dc = {vdd if line in on else 0}\n"
            deck += f"alter v{line}_n dc = {0 if line in on else vdd}\n"
        for index, (name, vin_step, fb_step, v2_step) in enumerate(cases):
            deck += (f"alter vin dc = {vdd / 2 + vin_step}\nalter vfb dc = {vdd / 2 + fb_step}\n"
                     f"alter vv2 dc = {vdd / 2 + v2_step}\nop\n"
                     f"let leak_{state}_{index} = i(vv1)\nprint leak_{state}_{index}\n")
    deck += ".endc\n.end\n"
    output = run_deck(deck, folder, "leakage")
    weights = state_weights(p1a_share)
    current = sum(weights[state] * np.array([printed(output, f"leak_{state}_{index}") for index in range(len(cases))])
                  for state in STATES)
    count = len(steps)
    centre = current[count // 2]
    table = Path(folder) / "leak_in.txt"
    table.write_text("".join(f"{x:.6f} {value:.6e}\n" for x, value in zip(steps, current[:count])))
    return {
        "leak_in_table": str(table.resolve()),
        "leak_in_zero": centre,
        "leak_in_low": current[0],
        "leak_in_high": current[count - 1],
        "leak_fb_high": current[count] - centre,
        "leak_fb_low": current[count + 1] - centre,
        "leak_r2": (current[count + 2] - current[count + 3]) / 0.2,
    }


# COMPARATOR START
def start_charge(header, netlist, folder, tclk=FULL_RATE_TCLK):
    """Charge that the comparator's first evaluation takes from V2 beyond what a later one takes.

    The loop starts with the comparator's inner nodes at their operating point, and its first
    evaluation leaves the pair's tail and channel where later resets leave them, which moves V2
    once. V2 is held at VDD/2 by a source here, with VREF as in the loop, and the source's charge
    over the first period is compared with that over the fourth, up to the run's end 6 ns before
    that period's, in the reset phase. The reset phase lasts half the run's period.
    """
    first_end = 200e-9 + tclk
    later_start = 200e-9 + 3 * tclk
    stop = 200e-9 + 4 * tclk - 6.25e-9
    deck = preamble("charge of the comparator's first evaluation", header, netlist)
    deck += ("vsupply vdd 0 {vdd}\nrtop vdd vref 100k\nrbottom vref 0 100k\ncref vref 0 10p\n"
             "vv2 v2 0 {vdd/2}\n"
             f".param tclk={tclk:.9e}\n"
             "vp1b p1b_source 0 pulse(0 {vdd} 280n 0.3n 0.3n {tclk/2 - 80.3n} {tclk})\n"
             "rp1b p1b_source p1b 1k\n"
             f"xcmp v2 vref p1b dout doutb fb vdd 0 {COMPARATOR}\n"
             "cdout dout 0 20f\ncdoutb doutb 0 20f\ncfb fb 0 1.1p\n"
             ".ic v(vref)={vdd/2} v(xcmp.q)=0 v(xcmp.qb)={vdd}\n"
             f".options reltol=1e-5\n.tran 1n {stop:.9e}\n.save i(vv2)\n"
             ".control\nrun\n"
             f"meas tran first integ i(vv2) from=0 to={first_end:.9e}\n"
             f"meas tran later integ i(vv2) from={later_start:.9e} to={stop:.9e}\n"
             "let start_fc = 1e15*(later - first)\nprint start_fc\n.endc\n.end\n")
    return 1e-15 * printed(run_deck(deck, folder, "start"), "start_fc")


# PLATES AFTER THEIR GATES OPEN
LEVEL_LINE = re.compile(r"^vin (\S+) V: before opening input (\S+) mV, feedback (\S+) mV; after opening "
                        r"input charge less VIN (\S+) mV; feedback charge less its rail (\S+) mV at FB (high|low); "
                        r"R2 plate step (\S+) mV; V2 step (\S+) mV$", re.MULTILINE)


P2_LINE = re.compile(r"^vin (\S+) V: as P2 opens V1 (\S+) mV, input units (\S+) mV, feedback plate (\S+) mV, "
                     r"R2 plate (\S+) mV$", re.MULTILINE)


def plate_terms(header, netlist, folder, vdd, levels, tclk=FULL_RATE_TCLK):
    """The settling bench's sweep on the same cells at the given levels: each plate's charge after
    its gates open, and the input plate's charge error fitted over those levels.

    The deck's fixed and centred sets are both replaced by the levels, which it then runs once each.
    """
    levels = sorted(set(round(float(level), 6) for level in levels))
    if len(levels) < 2:
        raise MeasurementError("the plate fit needs at least two input levels")
    deck = SETTLING.read_text()
    for pattern in (r"^\.param vdd=\S+$", r"^\.param tclk=\S+$", r"^let levels = .*$", r"^let centred_levels = .*$"):
        if len(re.findall(pattern, deck, re.MULTILINE)) != 1:
            raise MeasurementError(f"the settling deck no longer has one line '{pattern}' that this run replaces")
    if ".include ../spice/psdm_core.spice" not in deck:
        raise MeasurementError("the settling deck no longer includes ../spice/psdm_core.spice")
    deck = deck.replace(".include ../spice/psdm_core.spice",
                        f".include {header}\n.include {netlist}\n.include {CORE}")
    deck = re.sub(r"^\.param vdd=\S+$", "", deck, flags=re.MULTILINE)
    deck = re.sub(r"^\.param tclk=\S+$", f".param tclk={tclk:.9e}", deck, flags=re.MULTILINE)
    deck = re.sub(r"^let levels = .*$", "compose levels values " + " ".join(f"{level:.6f}" for level in levels),
                  deck, flags=re.MULTILINE)
    deck = re.sub(r"^let centred_levels = .*$", "let centred_levels = levels", deck, flags=re.MULTILINE)
    deck = deck.replace(".control\n", ".control\nset num_threads=1\n", 1)
    output = run_deck(deck, folder, "settling")
    rows = LEVEL_LINE.findall(output)
    expected = len(levels)
    if len(rows) != expected:
        raise MeasurementError(f"the settling run printed {len(rows)} input levels, where {expected} were expected")
    opening = P2_LINE.findall(output)
    if len(opening) != expected:
        raise MeasurementError(f"the settling run printed {len(opening)} P2 steps, where {expected} were expected")
    p2_steps = 1e-3 * np.array([[float(word) for word in row[1:]] for row in opening]).mean(axis=0)
    table = np.array([[float(row[0]), float(row[3]), float(row[4]), float(row[6]), float(row[7])] for row in rows])
    high = [float(row[4]) for row in rows if row[5] == "high"]
    low = [float(row[4]) for row in rows if row[5] == "low"]
    if not high or not low:
        raise MeasurementError("the settling run ended with FB at one rail at every level, so one rail has no reading")
    if np.max(np.abs(np.sort(table[:, 0]) - np.array(levels))) > 1e-5:
        raise MeasurementError("the settling run printed other input levels than it was given")
    # The input plate's error is a cubic in VIN and a step with the sign of FB in the same period,
    # the feedback gate's charge through the plates' coupling. A cubic alone took that step into
    # its curvature, and left residuals that followed FB (design notes).
    x = table[:, 0] - vdd / 2
    rail = np.array([1.0 if row[5] == "high" else -1.0 for row in rows])
    if len(x) < FIT_TERMS + 1:
        raise MeasurementError(f"the plate fit of {FIT_TERMS} terms needs more than {len(x)} input levels")
    design = np.column_stack([x ** power for power in range(4)] + [rail])
    fit, _, rank, _ = np.linalg.lstsq(design, table[:, 1] * 1e-3, rcond=None)
    if rank < FIT_TERMS:
        raise MeasurementError("the plate fit is singular at these levels and FB states")
    return {
        "in_error0": fit[0], "in_error1": fit[1], "in_error2": fit[2], "in_error3": fit[3], "in_error_fb": fit[4],
        "in_fit_low": float(np.min(table[:, 0])),
        "in_fit_high": float(np.max(table[:, 0])),
        "fb_error_high": 1e-3 * float(np.mean(high)),
        "fb_error_low": 1e-3 * float(np.mean(low)),
        "r2_step": 1e-3 * float(np.mean(table[:, 3])),
        "v2_step": 1e-3 * float(np.mean(table[:, 4])),
        "p2_step_v1": p2_steps[0],
        "p2_step_in": p2_steps[1],
        "p2_step_fb": p2_steps[2],
        "p2_step_r2": p2_steps[3],
        "input_charge_error_mv": table[:, 1].tolist(),
        "input_levels_v": table[:, 0].tolist(),
    }


# COUPLED CHARGE
def coupled_charge(netlist, vdd):
    """Charge that the R2 plate carries into C2 each period, its capacitance to the input plate, whose
    charge follows VIN - V1, and V2's capacitance to the held nets."""
    text = Path(netlist).read_text()
    found = coupling.couplings(coupling.subcircuit(text, LOOPFILTER))
    coupling.check_known(found)
    held = {}
    for cell in (LOOPFILTER, COMPARATOR):
        for net, value in coupling.couplings(coupling.subcircuit(text, cell), "v2").items():
            held[net] = held.get(net, 0.0) + value
    return {
        "r2_coupled": coupling.weighted_coupling(found) * vdd,
        "r2_coupled_in": found.get(coupling.INPUT_PLATE, 0.0),
        "v2_held_high": sum(held.get(net, 0.0) for net in HIGH_AFTER_ONE),
        "v2_held_low": sum(held.get(net, 0.0) for net in HIGH_AFTER_ZERO),
    }


# ALL OF THEM
def model_parameters(header, netlist, folder, vdd, temp, levels=None, tclk=FULL_RATE_TCLK):
    """Every parameter of psdm_model at one corner and clock period, from the cells that the
    sign-off run gave. The plate fit covers the levels given, by default VDD/2 +- 0.54 V."""
    folder = Path(folder)
    parameters = {"vdd": vdd, "kelvin": temp + 273.15, "tclk": tclk}
    if levels is None:
        levels = centred_levels(vdd)

    # The comparator goes first, because a comparator that locks up also spoils the other runs.
    (folder / "comparator").mkdir(exist_ok=True)
    comparator = comparator_runs.comparator_parameters(Path(header), Path(netlist), folder / "comparator", vdd,
                                                       tclk)
    parameters.update(capacitances(header, netlist, folder))
    parameters["p1a_ns"] = 1e9 * p1a_length(header, netlist, folder, tclk)
    parameters.update(leakage(header, netlist, folder, vdd, 1e-9 * parameters["p1a_ns"] / tclk))
    parameters.update(coupled_charge(netlist, vdd))
    parameters["start_charge"] = start_charge(header, netlist, folder, tclk)
    plates = plate_terms(header, netlist, folder, vdd, levels, tclk)
    parameters.update({key: value for key, value in plates.items() if not key.startswith("input_")})
    parameters.update({
        "trip": 1e-3 * comparator["trip_mv"],
        "vref_shift": 1e-3 * comparator["vref_mv"],
        "hysteresis": 1e-3 * comparator["hysteresis_mv"],
        "dead_zone": 1e-3 * comparator["dead_zone_mv"],
        "dead_zone_at_resolution": bool(comparator["dead_zone_at_resolution"]),
        "comparator_noise": 1e-3 * comparator["noise_mv"],
        "comparator_noise_low": 1e-3 * comparator["noise_low_mv"],
        "decision_ns": comparator["decision_ns_1mv"],
    })
    record = dict(parameters)
    record["comparator"] = comparator
    record["plates"] = plates
    (folder / "parameters.json").write_text(json.dumps(record, indent=2))
    return parameters
