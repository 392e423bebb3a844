#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
DESIGN = "psdm_sinc3"
PLATFORM = "sky130hd"
CORES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# Extraction rules for each corner, as sign-off takes them
RC_RULES = {"slow": "max", "fast": "min"}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set_cmd_units -time ns
if {{![check_setup -verbose]}} {{
  puts "check_setup is not clean"
  exit 1
}}
report_checks -path_delay {side} -format full_clock_expanded -digits 3
puts "worst_slack_ns [format %.4f [worst_slack -{side}]]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=40):
    text = path.read_text(errors="replace").splitlines() if path.exists() else []
    return "\n".join(text[-lines:])


def run_logged(command, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        print(tail(log), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


# TOOLS
flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
if not (flow_home / "Makefile").is_file():
    fail(f"no OpenROAD-flow-scripts Makefile in {flow_home}")
for tool in ("make", "yosys", "openroad", "klayout"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on PATH")
rules_folder = pdk_root / "sky130A" / "libs.tech" / "openlane"
for rules in RC_RULES.values():
    if not (rules_folder / f"rules.openrcx.sky130A.{rules}.calibre").is_file():
        fail(f"no {rules} extraction rules in {rules_folder}")

# RUN FOLDER
# Earlier results are removed first, because the flow's make rules do not depend on config.mk.
work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
work.mkdir(parents=True, exist_ok=True)
for folder in FLOW_FOLDERS:
    shutil.rmtree(work / folder, ignore_errors=True)
logs = work / "logs" / PLATFORM / DESIGN / "base"
reports = work / "reports" / PLATFORM / DESIGN / "base"
results = work / "results" / PLATFORM / DESIGN / "base"

# FLOW
# A calling make's job server and flags are dropped, so the flow runs alone on its two threads.
environment = {key: value for key, value in os.environ.items()
               if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
environment["PDK_ROOT"] = str(pdk_root)

# The flow's scripts import yaml from the system's Python, so a project environment that stands
# ahead of it on PATH is taken off.
environment["PATH"] = os.pathsep.join(entry for entry in environment.get("PATH", "").split(os.pathsep)
                                      if not (Path(entry).parent / "pyvenv.cfg").is_file())
environment.pop("VIRTUAL_ENV", None)
if subprocess.run(["python3", "-c", "import yaml"], env=environment, capture_output=True).returncode != 0:
    fail("the python3 that the flow runs has no yaml module (Debian: python3-yaml)")

# ABC inside Yosys hangs where TERM is unset and TMPDIR is long, so the flow gets a short one.
environment["TMPDIR"] = "/tmp"

start = time.monotonic()
run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", "finish"], work / "flow.log", env=environment)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)

# ROUTING VIOLATIONS
route_log = logs / "5_2_route.log"
route_report = reports / "5_route_drc.rpt"
if not route_log.is_file() or not route_report.is_file():
    fail(f"detailed routing left no {route_log.name} or {route_report.name}")
counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log.read_text(), re.M)
if not counts:
    fail(f"no violation count in {route_log}")
violations = int(counts[-1])
listed = len(re.findall(r"^\s*violation type:", route_report.read_text(), re.M))
if listed != violations:
    fail(f"{route_log.name} counts {violations} violations and {route_report.name} lists {listed}")

# LIBERTY OF EACH CORNER
final_log = logs / "6_report.log"
if not final_log.is_file():
    fail(f"no {final_log}")
liberty = dict(re.findall(r"^read_liberty -corner (\w+) (\S+)$", final_log.read_text(), re.M))
if sorted(liberty) != sorted(RC_RULES):
    fail(f"the flow ran corners {sorted(liberty)}, not {sorted(RC_RULES)}")

# STATIC TIMING
# Parasitics are extracted again at each corner, because the flow's own SPEF uses nominal rules.
slack = {}
for corner, side in (("slow", "max"), ("fast", "min")):
    folder = work / "sta" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = folder / "sta.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty[corner], odb=results / "6_final.odb", sdc=CONSTRAINTS,
        rules=rules_folder / f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre",
        spef=folder / f"{DESIGN}.spef", side=side))
    log = folder / "sta.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], log, cwd=folder)
    found = re.findall(r"^worst_slack_ns (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        fail(f"no worst slack in {log}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"unreadable worst slack {found[0]} in {log}")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"no constrained path at the {corner} corner, see {log}")
    slack[corner] = value

# FIGURES
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {slack['slow']:.4f}")
print(f"hold_slack_ns = {slack['fast']:.4f}")
