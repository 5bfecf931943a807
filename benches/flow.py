#!/usr/bin/env python3
"""Readout through the stock OpenROAD flow on sky130hd, timed one corner at a time."""

import json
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
TIMING = ROOT / "flow" / "timing.tcl"
RULES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane"
SEED = 1

# corner: its SDC and RC rules; the Liberty is the flow's own for that corner
CORNERS = {
    "slow": ("slow.sdc", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("fast.sdc", "rules.openrcx.sky130A.min.calibre"),
}


def note(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    note(f"flow: {text}")
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        note("".join(Path(log).read_text().splitlines(keepends=True)[-30:]))
        fail(f"{command[0]} exited with {status}, log in {log}")


def flow_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names],
                            capture_output=True, text=True, check=True)
    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        fail(f"the flow does not set {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def route_violations(folders):
    metrics = Path(folders["LOG_DIR"]) / "5_2_route.json"
    if not metrics.exists():
        fail(f"no detailed-route metrics in {metrics}")
    values = json.loads(metrics.read_text())
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    if any(key not in values for key in keys):
        fail(f"{metrics} lacks {keys}")
    drc, antenna = (int(values[key]) for key in keys)

    # the router's own report lists one "violation type" per fault
    report = Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt"
    if not report.exists():
        fail(f"no router report {report}")
    listed = report.read_text().count("violation type")
    if listed != drc:
        fail(f"{report} lists {listed} faults against {drc} in the metrics")
    note(f"detailed route: {drc} DRC faults, {antenna} nets with antenna faults")
    return drc + antenna


def printed(text, name, corner, log):
    """The one figure that the timing script printed as 'name = value'; no timed path
    leaves it at about 1e39, which fails."""
    value = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(value) != 1:
        fail(f"no {name} in {log}")
    if not -1e3 < float(value[0]) < 1e3:
        fail(f"{corner}: {name} was not timed")
    return float(value[0])


def corner_slack(corner, liberty, odb, work):
    sdc, rules = CORNERS[corner]
    log = work / f"timing_{corner}.log"
    env = dict(os.environ, LIBERTY=liberty, SDC=str(ROOT / "flow" / sdc), RC_RULES=str(RULES / rules),
               ODB=str(odb), SPEF=str(work / f"{corner}.spef"))
    run(["openroad", "-no_init", "-exit", str(TIMING)], log, env)
    text = log.read_text()

    # every driver must carry parasitics, but for the tree's dummy loads
    found = re.search(r"Found (\d+) unannotated drivers\.\n((?: .*\n)*)", text)
    if not found:
        fail(f"no parasitic annotation report in {log}")
    bare = [pin.strip() for pin in found.group(2).splitlines() if not re.match(r"\s*clkload\d+/", pin)]
    if bare:
        fail(f"{corner}: drivers without parasitics: {' '.join(bare)}")
    if not re.search(r"^Found 0 partially unannotated drivers\.$", text, re.M):
        fail(f"{corner}: drivers with partial parasitics, see {log}")

    slack = {check: printed(text, f"{check}_slack_ns", corner, log) for check in ("setup", "hold", "window")}
    alignment = {name: printed(text, name, corner, log)
                 for name in ("stage0_margin_ns", "stage0_skew_ns_p", "stage0_skew_ns_n")}
    for line in re.findall(r"^ring [pn]: .*$", text, re.M):
        note(f"{corner}: {line}")
    note(f"{corner}: setup slack {slack['setup']:.3f} ns, hold slack {slack['hold']:.3f} ns, "
         f"counter window slack {slack['window']:.3f} ns ({log})")
    return min(slack.values()), alignment


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    cores = min(4, int(os.environ.get("NUM_CORES") or os.cpu_count() or 1))
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"OR_SEED={SEED}", f"NUM_CORES={cores}"]

    # a fresh run, so that make reuses nothing from an earlier one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    folders = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                    "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # yosys-abc hangs with a long TMPDIR
    start = time.monotonic()
    run(make + ["finish"], work / "flow.log", dict(os.environ, TMPDIR="/tmp"))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"flow: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU "
         f"on {cores} cores, seed {SEED}")

    odb = Path(folders["RESULTS_DIR"]) / "6_final.odb"
    if not odb.exists():
        fail(f"no routed design {odb}")
    violations = route_violations(folders)
    slow, slow_alignment = corner_slack("slow", folders["SLOW_LIB_FILES"], odb, work)
    fast, fast_alignment = corner_slack("fast", folders["FAST_LIB_FILES"], odb, work)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    for corner, alignment in (("slow", slow_alignment), ("fast", fast_alignment)):
        print(f"stage0_margin_{corner}_ns = {alignment['stage0_margin_ns']:.4f}")
        print(f"stage0_skew_{corner}_p_ns = {alignment['stage0_skew_ns_p']:.4f}")
        print(f"stage0_skew_{corner}_n_ns = {alignment['stage0_skew_ns_n']:.4f}")


if __name__ == "__main__":
    main()
