#!/usr/bin/env python3
"""Wake-up: run, stop for 100 ns, restart; mean ring frequency over ASDM periods against its final value."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

# The first wake starts from the operating point with en low, which stands for a long
# power-down; the restart after a short stop covers a ring that starts from a real stop.
# Each run is 450 ns long: vfb comes within 0.2% of its level about 320 ns after en at ss_cold, and the final
# window then sits well after it.
FIRST_START = 1e-9
STOP_AT = 451e-9
RESTART_AT = STOP_AT + 100e-9
END = RESTART_AT + 450e-9
FINAL_WINDOW = 150e-9
STOPPED_AFTER = 50e-9
BAND = 0.01

# Ring means over four ASDM periods, with the ring phase from all 15 stages. Single periods
# differ by up to 1% in steady state, because the ASDM's periods themselves vary.
PERIODS = 4


def settle_time(data, vdd, start, stop, final):
    """Time from start to the end of the last four ASDM periods whose mean ring frequency is off by
    over 1%, and at least to the ASDM's first edge, since no mean exists before the loop runs."""
    time = data["time"]
    edges = converter.asdm_edges(data, vdd, start, stop)
    if len(edges) < 10:
        raise converter.DeadCircuit(f"ASDM gave {len(edges)} periods after {start * 1e9:.0f} ns")
    settled_at = edges[0]
    for node in converter.RINGS:
        stages = [data[vector] for vector in converter.phases(node)]
        events, _ = measure.ring_phase(time, stages, vdd / 2)
        for begin, end in zip(edges[:-PERIODS], edges[PERIODS:]):
            # an ASDM period that starts before the ring's first edge is not settled
            if begin < events[0]:
                settled_at = max(settled_at, end)
                continue
            mean = measure.mean_ring_frequency(time, stages, vdd / 2, begin, end)
            if abs(mean / final[node] - 1) > BAND:
                settled_at = max(settled_at, end)
    if settled_at >= edges[-2]:
        raise converter.DeadCircuit(f"no settling before {stop * 1e9:.0f} ns")
    return settled_at - start


def main():
    corner = spice.Corner.from_environment()
    if corner.mismatch:
        raise spice.SimulationError("mismatch samples need the trim on the whole converter netlist")
    codes = converter.trim_part(corner, corner.directory)

    circuit = converter.circuit("converter", hys=codes.hys, r1=codes.r1, ton=FIRST_START, toff=STOP_AT,
                                tback=RESTART_AT)
    data = converter.simulate("wake-up", corner.header.read_text(), corner.netlist, circuit,
                              ["v(pwmp)"] + converter.phases("php_0") + converter.phases("phn_0"), END,
                              corner.directory / "wake", step=converter.COARSE_STEP)

    time = data["time"]
    final_edges = converter.asdm_edges(data, corner.vdd, END - FINAL_WINDOW)
    if len(final_edges) < 5:
        raise converter.DeadCircuit("ASDM dead at the end of the run")
    final = {}
    for node in converter.RINGS:
        converter.ring_frequency(data, node, corner.vdd, END - FINAL_WINDOW)
        final[node] = converter.ring_mean(data, node, corner.vdd, final_edges[0], final_edges[-1])

    # the stop must leave both rings still
    stopped = (time > STOP_AT + STOPPED_AFTER) & (time < RESTART_AT)
    for node in converter.RINGS:
        if np.ptp(data[f"v({node})"][stopped]) > corner.vdd / 2:
            raise converter.DeadCircuit(f"{node} still toggles while en is low")

    first = settle_time(data, corner.vdd, FIRST_START, STOP_AT, final)
    restart = settle_time(data, corner.vdd, RESTART_AT, END, final)
    converter.note(f"wake from the operating point {first * 1e9:.1f} ns, after a stop {restart * 1e9:.1f} ns")
    converter.figure("wakeup_ns", max(first, restart) * 1e9)
    converter.figure("wakeup_restart_ns", restart * 1e9)
    converter.cost()


if __name__ == "__main__":
    main()
