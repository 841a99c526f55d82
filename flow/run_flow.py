#!/usr/bin/env python3
# Conversion control flow run

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "conversion_control" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "conversion_control" / "base"
LOGS = WORK / "logs" / "sky130hd" / "conversion_control" / "base"

STA_SCRIPT = """
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(CONTROL_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst setup and hold slack at each corner
foreach scene {slow fast} {
    set handle [sta::find_scene $scene]
    puts "figure setup_$scene [sta::worst_slack_scene $handle max]"
    puts "figure hold_$scene [sta::worst_slack_scene $handle min]"
}

# Count antenna violations and unrouted nets
puts "figure antenna [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "figure unrouted $unrouted"
"""


def fail(message):
    print(f"flow failed: {message}", file=sys.stderr)
    sys.exit(1)


def config_value(name):
    # Read a variable as the stock flow sees it, so the corners are named once
    query = f"show:\n\t@echo $({name})\n"
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", str(CONFIG), "-f", "-", "show"],
        input=query, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0 or not result.stdout.strip():
        fail(f"cannot read {name} from {CONFIG}")
    return result.stdout.strip()


def run_flow(environment):
    # Start from an empty work area, so every stage runs
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2"]
    stage = re.compile(r"(?:, stage |/logs/\S+/)(\d_\w+?)(?:\.log)?$")
    with open(WORK / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = stage.search(line)
            if match:
                print(f"stage {match.group(1)}", flush=True)
        process.wait()
    if process.returncode != 0:
        fail(f"the stock flow stopped, see {WORK / 'flow.log'}")


def route_drc():
    # Count the final detailed-route violations from its report and its log
    report = REPORTS / "5_route_drc.rpt"
    log = LOGS / "5_2_route.log"
    if not report.exists() or not log.exists():
        fail("the detailed-route report or log is missing")
    listed = report.read_text().count("violation type")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail("the detailed-route log gives no violation count")
    return max(listed, int(counts[-1]))


def measure(environment):
    script = WORK / "measure.tcl"
    script.write_text(STA_SCRIPT)
    environment = dict(environment, RESULTS=str(RESULTS), CONTROL_SDC=str(SDC))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=WORK, env=environment, capture_output=True, text=True)
    (WORK / "measure.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"OpenSTA stopped, see {WORK / 'measure.log'}")
    figures = dict(re.findall(r"^figure (\w+) (\S+)$", result.stdout, re.MULTILINE))
    expected = ["setup_slow", "hold_slow", "setup_fast", "hold_fast", "antenna", "unrouted"]
    if any(name not in figures for name in expected):
        fail(f"OpenSTA gave no figure for {[name for name in expected if name not in figures]}")
    return figures


def main():
    # Drop the caller's make flags, which would silence the stage names
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    environment["SLOW_LIB_FILES"] = config_value("SLOW_LIB_FILES")
    environment["FAST_LIB_FILES"] = config_value("FAST_LIB_FILES")

    print("running the stock OpenROAD flow on conversion_control", flush=True)
    start = time.monotonic()
    run_flow(environment)
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)

    print("timing the final database with its parasitics", flush=True)
    figures = measure(environment)
    drc = route_drc()
    antenna = int(figures["antenna"])
    unrouted = int(figures["unrouted"])
    print(f"routing DRC {drc}, antenna {antenna}, unrouted nets {unrouted}")

    slow = min(float(figures["setup_slow"]), float(figures["hold_slow"])) * 1e9
    fast = min(float(figures["setup_fast"]), float(figures["hold_fast"])) * 1e9
    print(f"violations = {drc + antenna + unrouted}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")


if __name__ == "__main__":
    main()
