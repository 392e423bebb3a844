#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECIMATOR = "rtl/psdm_sinc3.sv"
MODEL = "model/psdm_model.sv"

# Each top with its sources and the counts its run prints
RUNS = {
    "decimator_tb": (["rtl/decimator_tb.sv", MODEL, DECIMATOR],
                     ("codes", "early_strobes", "full_scale_codes", "zero_codes", "failures")),
    "decimator_reset_tb": (["rtl/decimator_reset_tb.sv", DECIMATOR],
                           ("checked_cycles", "unknown_outputs")),
}
PRINTED = ("failures", "codes", "early_strobes", "full_scale_codes", "zero_codes", "unknown_outputs",
           "checked_cycles")
LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """The counts a bench prints as 'name = N', each exactly once and a whole number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2)
        if name in found:
            raise BenchError(f"{name} is printed twice")
        number = COUNT.match(value)
        if not number:
            raise BenchError(f"'{line.strip()}' does not give {name} as a whole number")
        found[name] = int(number.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def check_counts(counts):
    if counts["codes"] == 0:
        raise BenchError("the decimator bench compared no code")
    if counts["checked_cycles"] == 0:
        raise BenchError("the reset test checked no cycle")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(top, sources, names, folder):
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", top] + [str(ROOT / source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    log.write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}, exit {compiled.returncode}, see {log}")

    run_command = [tool("vvp"), "-n", str(image)]
    ran = subprocess.run(run_command, capture_output=True, text=True, cwd=folder)
    with log.open("a") as stream:
        stream.write(" ".join(run_command) + "\n" + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top}, exit {ran.returncode}, see {log}")
    try:
        return parse_counts(ran.stdout, names)
    except BenchError as error:
        raise BenchError(f"{top}: {error}, see {log}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for top, (sources, names) in RUNS.items():
        counts.update(run_bench(top, sources, names, folder))
    check_counts(counts)
    for name in PRINTED:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"decimator: {error}", file=sys.stderr)
        sys.exit(1)
