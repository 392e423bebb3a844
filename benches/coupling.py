#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

CELL = "psdm_loopfilter"
VICTIM = "plate_r2"

# Level of each phase line in P1A less its level in P2, in units of VDD. P1B and its complement
# are low in both, and P1E is high in both, so they leave no net charge on the R2 plate.
SWING = {"p1": 1, "p1_n": -1, "p1a": 1, "p1a_n": -1, "p1b": 0, "p1b_n": 0, "p2": -1, "p2_n": 1, "p1e": 0}

# The input plate is on VIN in P1A and on V1 in P2, so it swings by VIN - V1, which is taken at the
# density rows' two inputs with V1 at VDD/2.
INPUT_PLATE = "plate_in"
INPUT_FRACTIONS = (0.3, 0.7)

# Nets at the same level in P1A as in the P2 before it. The R2 plate is joined to V2 in P1A and to
# V1 in P2, the feedback plate floats at V1 through P1A, the input units' bottom plate is held at
# VSS by P1E in both, and VIN moves by microvolts in a period. Any other coupled net fails the sum.
STILL = ("v1", "v2", "plate_fb", "bottom_in", "vin", "vdd", "vss")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumakgt])?[a-z]*$")


class MeasurementError(Exception):
    pass


def value(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a capacitance")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The element lines of one subcircuit."""
    body, inside, closed = [], False, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and keyword == ".ends":
            closed = True
            break
        elif inside:
            body.append(words)
    if not inside or not closed:
        raise MeasurementError(f"no whole subcircuit {name} in the netlist")
    return body


def couplings(body, victim=VICTIM):
    """Capacitance from the victim to every other net, summed over the C elements."""
    found = {}
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor line '{' '.join(words)}' is incomplete")
        first, second = words[1].lower(), words[2].lower()
        amount = value(words[3].split("=")[-1])
        if first == victim and second != victim:
            found[second] = found.get(second, 0.0) + amount
        elif second == victim and first != victim:
            found[first] = found.get(first, 0.0) + amount
    return found


def check_known(found):
    """Fails on a coupled net whose levels in P1A and P2 the sum does not know."""
    unknown = sorted(net for net in found if net not in SWING and net not in STILL and net != INPUT_PLATE)
    if unknown:
        raise MeasurementError(f"{VICTIM} couples to {', '.join(unknown)}, whose levels in P1A and P2 are not known")


def weighted_coupling(found):
    """Sum of Cc(plate_r2, X)(X_P1A - X_P2)/VDD over the phase lines, in farads."""
    return sum(found.get(line, 0.0) * swing for line, swing in SWING.items())


def input_plate_part(found, fraction):
    """The input plate's part of the sum at VIN = fraction x VDD and V1 = VDD/2, in farads."""
    return found.get(INPUT_PLATE, 0.0) * (fraction - 0.5)


def worst_input(found):
    """The input fraction at which the whole sum is largest in magnitude, and the sum there."""
    sums = {fraction: weighted_coupling(found) + input_plate_part(found, fraction) for fraction in INPUT_FRACTIONS}
    fraction = max(sums, key=lambda key: abs(sums[key]))
    return fraction, sums[fraction]


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise MeasurementError(f"netlist '{path}' is missing")
    found = couplings(subcircuit(path.read_text(), CELL))
    check_known(found)
    for line in SWING:
        print(f"{line}_ff = {1e15 * found.get(line, 0.0):.4f}")
    print(f"{INPUT_PLATE}_ff = {1e15 * found.get(INPUT_PLATE, 0.0):.4f}")
    for fraction in INPUT_FRACTIONS:
        label = f"{fraction:g}".replace(".", "p")
        total = weighted_coupling(found) + input_plate_part(found, fraction)
        print(f"coupling_at_{label}_ff = {1e15 * total:.4f}")
    fraction, signed = worst_input(found)
    print(f"worst_input_fraction = {fraction:g}")
    print(f"phase_lines_part_ff = {1e15 * weighted_coupling(found):.4f}")
    print(f"input_plate_part_ff = {1e15 * input_plate_part(found, fraction):.4f}")
    print(f"coupling_signed_ff = {1e15 * signed:.4f}")
    print(f"coupling_ff = {1e15 * abs(signed):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
