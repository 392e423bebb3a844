#!/usr/bin/env python3
import re
import sys
from pathlib import Path

DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLY_USES = ("POWER", "GROUND")


class ViewError(Exception):
    pass


def read_pins(lef_text):
    """The one macro's name and its pins as (name, direction, use), in the LEF's order."""
    macros = re.findall(r"^\s*MACRO\s+(\S+)\s*$", lef_text, re.MULTILINE)
    if len(macros) != 1:
        raise ViewError(f"the LEF holds {len(macros)} macros, where one is expected")
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", lef_text, re.MULTILINE | re.DOTALL):
        name, body, closing = match.groups()
        if closing != name:
            raise ViewError(f"pin {name} is closed as {closing}")
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.MULTILINE)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.MULTILINE)
        if not direction or direction.group(1) not in DIRECTIONS:
            raise ViewError(f"pin {name} has no direction that Verilog can take")
        if not re.search(r"^\s*LAYER\s+\S+\s*;", body, re.MULTILINE):
            raise ViewError(f"pin {name} has no shape")
        pins.append((name, direction.group(1), use.group(1) if use else "SIGNAL"))
    if not pins:
        raise ViewError("the LEF holds no pin")
    return macros[0], pins


def read_ports(spice_text, cell):
    """The port order of the cell's .subckt line, continuation lines included."""
    joined = re.sub(r"\n\+", " ", spice_text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ViewError(f"no .subckt {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def blackbox(cell, pins, ports):
    by_name = {name: (direction, use) for name, direction, use in pins}
    if sorted(by_name) != sorted(ports) or len(by_name) != len(pins):
        raise ViewError(f"the LEF's pins {sorted(by_name)} are not the schematic's ports {sorted(ports)}")
    for name, (direction, use) in by_name.items():
        if use in SUPPLY_USES and direction != "INOUT":
            raise ViewError(f"supply pin {name} is {direction}, not INOUT")
    supplies = [name for name in ports if by_name[name][1] in SUPPLY_USES]
    if not supplies:
        raise ViewError("the LEF has no supply pin")

    lines = [f"// Blackbox of {cell}, with its supply pins, taken from its LEF abstract.",
             "(* blackbox *)",
             f"module {cell} ("]
    for index, name in enumerate(ports):
        direction, use = by_name[name]
        comment = f"  // {use.lower()}" if use in SUPPLY_USES else ""
        separator = "," if index < len(ports) - 1 else ""
        lines.append(f"  {DIRECTIONS[direction]:<6} wire {name}{separator}{comment}")
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        raise ViewError("usage: blackbox.py CELL.lef CELL.spice OUT.v")
    lef, spice, out = (Path(name) for name in argv[1:])
    for path in (lef, spice):
        if not path.is_file():
            raise ViewError(f"{path} is missing")
    cell, pins = read_pins(lef.read_text())
    out.write_text(blackbox(cell, pins, read_ports(spice.read_text(), cell)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ViewError as error:
        print(f"blackbox: {error}", file=sys.stderr)
        sys.exit(1)
