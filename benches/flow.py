# ============================================================================
# flow.py  sequencer through the stock OpenROAD flow
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
ERRORS = re.compile(r"(?m)^(?:\[ERROR [A-Z]+-\d+\].*|Error: .*)$")
UNCHECKED = re.compile(r"(?m)^Warning: There (?:is|are) \d+ .*$")

# The kit has nominal extraction rules only, so each corner scales them.
CORNERS = [
    # name   Liberty                                 RC scale
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib",   1.11),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib",   0.89),
]


def fail(message):
    raise SystemExit(f"flow: {message}")


def number(pattern, text, where):
    """The last number that pattern captures in text; fails when there is none."""
    found = re.findall(pattern, text)
    if not found:
        fail(f"no match for {pattern!r} in {where}")
    return float(found[-1])


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


# ============================================================================
# Flow run
# ============================================================================

def run_flow(flow_home, work):
    """Synthesis to final layout; everything is written under work."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work.parent / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"make exited with {done.returncode}; see {log}")


def violations(logs, reports):
    """Routing DRC violations of the detailed router, plus antenna net violations."""
    route = read(logs / "5_2_route.log")
    routing = int(number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route, "5_2_route.log"))
    listed = read(reports / "5_route_drc.rpt").count("violation type:")
    antenna = int(number(r"\[INFO ANT-0002\] Found (\d+) net violations", route, "5_2_route.log"))
    read(reports / "drt_antennas.log")
    return max(routing, listed), antenna


# ============================================================================
# Corner timing
# ============================================================================

def corner_slack(flow_home, results, run, name, liberty, scale):
    """Worst setup and hold slack of the routed layout at one corner."""
    platform = flow_home / "platforms/ihp-sg13g2"
    environment = dict(os.environ,
                       CORNER_LIB=str(platform / "lib" / liberty),
                       RC_SCALE=f"{scale}",
                       FINAL_ODB=str(results / "6_final.odb"),
                       SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                       RCX_RULES=str(platform / "rcx_patterns.rules"),
                       CORNER_SPEF=str(run / f"{name}.spef"))
    log = run / f"timing_{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "corner_timing.tcl")],
                              env=environment, cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERRORS.findall(text) + UNCHECKED.findall(text)
    if done.returncode != 0 or found:
        fail(f"{name} timing failed ({found[:2] or done.returncode}); see {log}")

    unannotated = number(r"Found (\d+) unannotated drivers", text, log.name)
    partial = number(r"Found (\d+) partially unannotated drivers", text, log.name)
    if unannotated or partial:
        fail(f"{name}: {unannotated:.0f} drivers without parasitics; see {log}")

    setup = number(r"setup_slack_ns = (-?[\d.]+(?:e[-+]?\d+)?)", text, log.name)
    hold = number(r"hold_slack_ns = (-?[\d.]+(?:e[-+]?\d+)?)", text, log.name)
    return setup, hold


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        flow_home = Path(os.environ["FLOW_HOME"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    if not (flow_home / "platforms/ihp-sg13g2").is_dir():
        fail(f"{flow_home} holds no ihp-sg13g2 platform")

    work = run / "work"
    started = time.monotonic()
    run_flow(flow_home, work)
    elapsed = time.monotonic() - started

    design = "ihp-sg13g2/sequencer/base"
    logs, reports, results = (work / kind / design for kind in ("logs", "reports", "results"))
    routing, antenna = violations(logs, reports)

    slack = {}
    for name, liberty, scale in CORNERS:
        setup, hold = corner_slack(flow_home, results, run, name, liberty, scale)
        slack[name] = min(setup, hold)
        print(f"{name} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")

    metrics = json.loads(read(logs / "6_report.json"))
    print(f"die {metrics['finish__design__die__area']:.0f} um2, "
          f"core {metrics['finish__design__core__area']:.0f} um2, "
          f"{metrics['finish__design__instance__count__stdcell']} cells "
          f"({metrics['finish__design__instance__area__stdcell']:.0f} um2) without fill")
    print(f"routing violations {routing}, antenna violations {antenna}, flow run time {elapsed:.0f} s")

    print(f"violations = {routing + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    sys.exit(main())
