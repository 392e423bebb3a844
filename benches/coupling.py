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


def weighted_coupling(found):
    """Sum of Cc(plate_r2, X)(X_P1A - X_P2)/VDD over the phase lines, in farads."""
    return sum(found.get(line, 0.0) * swing for line, swing in SWING.items())


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise MeasurementError(f"netlist '{path}' is missing")
    found = couplings(subcircuit(path.read_text(), CELL))
    for line in SWING:
        print(f"{line}_ff = {1e15 * found.get(line, 0.0):.4f}")
    signed = weighted_coupling(found)
    print(f"coupling_signed_ff = {1e15 * signed:.4f}")
    print(f"coupling_ff = {1e15 * abs(signed):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
