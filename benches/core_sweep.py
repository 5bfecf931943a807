#!/usr/bin/env python3
"""ASDM frequency over the hys codes at the trim point, then held over supply and temperature."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

SETTLE = 25e-9
STOP = 100e-9
HELD_POINTS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]
WORKERS = int(os.environ.get("CORE_SWEEP_WORKERS", "3"))

# Schmitt trip from a slow ramp of the core's input, 1.5 mV/ns, up then down
RAMP_SPAN = 0.3
RAMP_TIME = 200e-9
RAMP_START = 20e-9

# operating point probes for headroom: each pair's source node and its tail device
STAGES = {
    "pre1": ("xcore.xpre1", "srcn", "xm1", "xmt1"),
    "pre2": ("xcore.xpre2", "srcn", "xm1", "xmt1"),
    "schmitt": ("xcore.xschmitt", "srcn", "xm1", "xmt1"),
}
NFET = {"xm1": "sky130_fd_pr__nfet_01v8_lvt", "xmt1": "sky130_fd_pr__nfet_01v8"}


def loop_run(vdd, hys):
    """Closed loop at zero input: pwmp and the differential filter node."""
    control = ("save pwmp xasdm.xp xasdm.xn\n"
               f"tran 50p {STOP:g}\nwrdata loop.txt v(pwmp) v(xasdm.xp) v(xasdm.xn)\n")
    return converter.asdm_circuit(vdd, hys), control


def op_run(vdd, hys):
    """The core's balanced operating point, inputs at the loop's common mode and en high."""
    circuit = core_circuit(vdd, hys, "0")
    enable = converter.enable_source(vdd, [(1e-9, 1)]).splitlines()[0]
    return circuit.replace(enable, f"ven en_source 0 dc {vdd:g}"), "op\n" + "".join(headroom_prints())


def headroom_prints():
    lines = []
    for stage, (path, source, pair, tail) in STAGES.items():
        pair_device = f"@m.{path}.{pair}.m{NFET[pair]}"
        tail_device = f"@m.{path}.{tail}.m{NFET[tail]}"
        lines.append(f"let {stage}_source = v({path}.{source})\n")
        lines.append(f"let {stage}_vgs = {pair_device}[vgs]\n")
        lines.append(f"let {stage}_vdsat = {tail_device}[vdsat]\n")
        lines.append(f"echo op {stage} $&{stage}_source $&{stage}_vgs $&{stage}_vdsat\n")
    for node in ("xp", "xcore.a1p", "xcore.a1n", "xcore.a2p", "xcore.a2n"):
        lines.append(f"let node_v = v({node})\necho op node {node} $&node_v\n")
    return lines


def ramp_run(vdd, hys):
    """Core alone, filter on its outputs, input ramped slowly through both trip points."""
    half = RAMP_SPAN / 2
    points = (f"0 {-half:g} {RAMP_START:g} {-half:g} {RAMP_START + RAMP_TIME:g} {half:g} "
              f"{RAMP_START + 2 * RAMP_TIME:g} {-half:g}")
    circuit = core_circuit(vdd, hys, f"pwl({points})")
    control = (f"save pwmp ramp\ntran 50p {RAMP_START + 2 * RAMP_TIME:g}\n"
               "wrdata ramp.txt v(pwmp) v(ramp)\n")
    return circuit, control


def core_circuit(vdd, hys, ramp):
    """Bias and core, the core's input driven differentially around Vdd/2."""
    return (converter.supply(vdd) + converter.enable_source(vdd, [(1e-9, 1)])
            + converter.static_sources("c", converter.HYS, hys, vdd)
            + converter.input_sources(vdd, 0.0)
            + f"vramp ramp 0 {ramp}\n"
            + f"bxp xp 0 v={vdd / 2:g}+v(ramp)/2\n"
            + f"bxn xn 0 v={vdd / 2:g}-v(ramp)/2\n"
            + "xbias vdd 0 en nbias hurla_bias\n"
            + "xcore vdd 0 xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm_core\n"
            + "xfilter inp inn pwmp pwmn xfp xfn 0 hurla_filter\n")


def deck(title, header, corner, circuit_control):
    circuit, control = circuit_control
    return spice.deck(title, header, corner.netlist, circuit, control)


def frequency(folder, vdd):
    data = converter.read(Path(folder) / "loop.txt")
    time = data["time"]
    keep = time >= SETTLE
    value = measure.frequency(time[keep], data["v(pwmp)"][keep], vdd / 2, min_cycles=3)
    if not converter.ASDM_BAND[0] < value < converter.ASDM_BAND[1]:
        raise converter.DeadCircuit(f"ASDM at {value / 1e6:.1f} MHz, outside its band")
    return value


def trip_points(folder, vdd):
    """Differential input at which pwmp switches on the slow ramp: up trip, down trip."""
    data = converter.read(Path(folder) / "ramp.txt")
    time, pwmp, ramp = data["time"], data["v(pwmp)"], data["v(ramp)"]
    keep = time > RAMP_START
    falls = measure.crossings(time[keep], pwmp[keep], vdd / 2, "fall")
    rises = measure.crossings(time[keep], pwmp[keep], vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1:
        raise measure.MeasurementError(f"ramp gave {len(falls)} falls and {len(rises)} rises of pwmp")
    return float(np.interp(falls[0], time, ramp)), float(np.interp(rises[0], time, ramp))


def loop_delay(folder, vdd, trips):
    """Mean time from the filter node crossing a trip point to pwmp crossing Vdd/2."""
    data = converter.read(Path(folder) / "loop.txt")
    time = data["time"]
    keep = time >= SETTLE
    time = time[keep]
    pwmp = data["v(pwmp)"][keep]
    difference = data["v(xasdm.xp)"][keep] - data["v(xasdm.xn)"][keep]
    up, down = trips
    delays = []
    for edge, level, cross in (("fall", up, "rise"), ("rise", down, "fall")):
        switches = measure.crossings(time, pwmp, vdd / 2, edge)
        trips_at = measure.crossings(time, difference, level, cross)
        for switch in switches:
            before = trips_at[trips_at < switch]
            if len(before):
                delays.append(switch - before[-1])
    if len(delays) < 4:
        raise measure.MeasurementError("too few loop edges for the delay")
    return float(np.mean(delays)), difference


def main():
    corner = spice.Corner.from_environment()
    root = corner.directory / "core_sweep"
    vdd = converter.TRIM_VDD
    trim_header = corner.header_at(vdd=vdd, temp=converter.TRIM_TEMP)

    # all codes at the trim point
    jobs = [(deck(f"core sweep code {code}", trim_header, corner, loop_run(vdd, code)),
             root / f"trim_{code}") for code in converter.CODES]
    spice.run_all(jobs, workers=WORKERS)
    fc = {}
    for code in converter.CODES:
        try:
            fc[code] = frequency(root / f"trim_{code}", vdd)
        except (converter.DeadCircuit, measure.MeasurementError) as error:
            converter.note(f"code {code}: {error}")
            fc[code] = None
    live = {code: value for code, value in fc.items() if value is not None}
    if not live:
        raise converter.DeadCircuit("no hys code oscillates at the trim point")
    code = min(live, key=lambda c: abs(live[c] - 80e6))
    converter.note("trim MHz: " + converter.fmt(fc))

    # held code over supply and temperature, delay at the trim point
    jobs = []
    for supply, temp in HELD_POINTS:
        header = corner.header_at(vdd=supply, temp=temp)
        jobs.append((deck(f"core sweep held {supply:g} V {temp:g} C", header, corner,
                          loop_run(supply, code)), root / f"held_{supply:g}_{temp:g}"))
    jobs.append((deck("core sweep operating point", corner.header.read_text(), corner,
                      op_run(corner.vdd, code)), root / "op"))
    jobs.append((deck("core sweep ramp", trim_header, corner, ramp_run(vdd, code)), root / "ramp"))
    spice.run_all(jobs, workers=WORKERS)

    held = {}
    for supply, temp in HELD_POINTS:
        held[(supply, temp)] = frequency(root / f"held_{supply:g}_{temp:g}", supply)
    trips = trip_points(root / "ramp", vdd)
    delay, difference = loop_delay(root / f"trim_{code}", vdd, trips)

    # figures
    converter.figure("trim_code", code)
    converter.figure("fc_trim_mhz", live[code] / 1e6)
    for (supply, temp), value in held.items():
        name = f"fc_{supply:g}v_{temp:g}c".replace(".", "p").replace("-", "m")
        converter.figure(f"{name}_mhz", value / 1e6)
        converter.figure(f"{name}_drift_pct", 100 * (value / live[code] - 1))
    for each, value in fc.items():
        converter.figure(f"fc_code{each}_mhz", 0 if value is None else value / 1e6)
    if len(live) == len(fc):
        values = [fc[c] for c in converter.CODES]
        steps = [100 * (values[k] / values[k + 1] - 1) for k in range(len(values) - 1)]
        converter.figure("code_span", max(values) / min(values))
        converter.figure("largest_step_pct", max(steps))
        converter.figure("smallest_step_pct", min(steps))
    converter.figure("trip_up_mv", 1e3 * trips[0])
    converter.figure("trip_down_mv", 1e3 * trips[1])
    converter.figure("filter_swing_mv", 1e3 * np.ptp(difference))
    converter.figure("loop_delay_ns", delay * 1e9)
    headroom(root / "op")


def headroom(folder):
    """Each pair's source node above its tail's saturation voltage, at the corner itself."""
    log = (Path(folder) / "run.log").read_text(errors="replace")
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "op" and fields[1] in STAGES:
            source, vgs, vdsat = (float(field) for field in fields[2:])
            converter.figure(f"{fields[1]}_headroom_mv", 1e3 * (source - vdsat))
            converter.figure(f"{fields[1]}_vgs_mv", 1e3 * vgs)
        elif len(fields) == 4 and fields[:2] == ["op", "node"]:
            converter.note(f"op {fields[2]} = {float(fields[3]):.3f} V")


if __name__ == "__main__":
    main()
