#!/usr/bin/env python3
"""ASDM frequency over the hys codes at the trim point, then held over supply and temperature."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, measure, spice, trim  # noqa: E402

SETTLE = 25e-9
STOP = 160e-9
HELD_POINTS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]
WORKERS = 3

# operating point probes for headroom: each pair's source node and its tail device
STAGES = {
    "pre1": ("xcore.xpre1", "srcn", "xm1", "xmt1"),
    "pre2": ("xcore.xpre2", "srcn", "xm1", "xmt1"),
    "schmitt": ("xcore.xschmitt", "srcn", "xm1", "xmt1"),
}
NFET = {"xm1": "sky130_fd_pr__nfet_01v8_lvt", "xmt1": "sky130_fd_pr__nfet_01v8"}


def loop_run(header, netlist, folder, hys):
    """Closed loop at zero input: pwmp and the differential filter node."""
    return converter.simulate(f"core sweep loop at hys {hys}", header, netlist, converter.circuit("asdm", hys=hys),
                              ["v(pwmp)", "v(xasdm.xp)", "v(xasdm.xn)", *characterise.SCHMITT_VECTORS], STOP, folder,
                              step=converter.COARSE_STEP)


def op_run(header, netlist, folder, hys):
    """The core's balanced operating point, inputs at Vdd/2 and en high."""
    text = converter.circuit("core_ramp", hys=hys, rampspan=0, en0=1)
    spice.run(spice.deck("core sweep operating point", header, netlist, text, "op\n" + "".join(headroom_prints())),
              folder)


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


def frequency(data, vdd):
    time = data["time"]
    keep = time >= SETTLE
    value = measure.frequency(time[keep], data["v(pwmp)"][keep], vdd / 2, min_cycles=3)
    if not converter.ASDM_BAND[0] < value < converter.ASDM_BAND[1]:
        raise converter.DeadCircuit(f"ASDM at {value / 1e6:.1f} MHz, outside its band")
    return value


def main():
    corner = spice.Corner.from_environment()
    root = corner.directory / "core_sweep"
    vdd = converter.TRIM_VDD
    trim_header = corner.header_at(vdd=vdd, temp=converter.TRIM_TEMP)

    # all codes at the trim point
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(loop_run, trim_header, corner.netlist, root / f"trim_{code}", code)
                for code in trim.CODES}
        loops = {code: run.result() for code, run in runs.items()}
    fc = {}
    for code in trim.CODES:
        try:
            fc[code] = frequency(loops[code], vdd)
        except (converter.DeadCircuit, measure.MeasurementError) as error:
            converter.note(f"code {code}: {error}")
            fc[code] = None
    live = {code: value for code, value in fc.items() if value is not None}
    if not live:
        raise converter.DeadCircuit("no hys code oscillates at the trim point")
    code = min(live, key=lambda c: abs(live[c] - 80e6))
    converter.note("trim MHz: " + converter.fmt(fc))

    # held code over supply and temperature, delay at the trim point
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {(supply, temp): pool.submit(loop_run, corner.header_at(vdd=supply, temp=temp), corner.netlist,
                                            root / f"held_{supply:g}_{temp:g}", code)
                for supply, temp in HELD_POINTS}
        ramp = pool.submit(characterise.ramp_run, trim_header, corner.netlist, root / "ramp", code)
        # the headroom probes name schematic devices, which an extracted core renames
        schematic = "extracted by Magic" not in Path(corner.netlist).read_text(errors="replace")
        if schematic:
            operating = pool.submit(op_run, corner.header.read_text(), corner.netlist, root / "op", code)
        held_runs = {point: run.result() for point, run in runs.items()}
        held = {point: frequency(data, point[0]) for point, data in held_runs.items()}
        trips = characterise.trip_points(ramp.result(), vdd)
        if schematic:
            operating.result()
    delays, difference = characterise.loop_delays(loops[code], vdd, trips, settle=SETTLE)
    delay = (delays["fall"] + delays["rise"]) / 2

    # figures
    converter.figure("trim_code", code)
    converter.figure("fc_trim_mhz", live[code] / 1e6)
    for (supply, temp), value in held.items():
        name = f"fc_{supply:g}v_{temp:g}c".replace(".", "p").replace("-", "m")
        converter.figure(f"{name}_mhz", value / 1e6)
        converter.figure(f"{name}_drift_pct", 100 * (value / live[code] - 1))
        converter.figure(f"{name}_schmitt_slope_v_per_ns",
                         characterise.schmitt_slope(held_runs[(supply, temp)], SETTLE))
    for each, value in fc.items():
        converter.figure(f"fc_code{each}_mhz", 0 if value is None else value / 1e6)
        if value is not None:
            converter.figure(f"schmitt_slope_code{each}_v_per_ns", characterise.schmitt_slope(loops[each], SETTLE))
    if len(live) == len(fc):
        values = [fc[c] for c in trim.CODES]
        steps = [100 * (values[k] / values[k + 1] - 1) for k in range(len(values) - 1)]
        converter.figure("code_span", max(values) / min(values))
        converter.figure("largest_step_pct", max(steps))
        converter.figure("smallest_step_pct", min(steps))
    converter.figure("trip_up_mv", 1e3 * trips[0])
    converter.figure("trip_down_mv", 1e3 * trips[1])
    converter.figure("filter_swing_mv", 1e3 * np.ptp(difference))
    converter.figure("loop_delay_ns", delay * 1e9)
    if schematic:
        headroom(root / "op")
    else:
        converter.note("headroom not read: it is read on the schematic core (signoff sim --schematic)")
    converter.cost()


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
