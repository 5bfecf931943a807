#!/usr/bin/env python3
"""Wake-up: run, stop for 1 us, restart; mean ring frequency per ASDM period against its final value."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

FIRST_START = 1e-9
STOP_AT = 301e-9
RESTART_AT = STOP_AT + 1e-6
END = RESTART_AT + 0.9e-6
FINAL_WINDOW = 300e-9
BAND = 0.01

# The ring phase is read from stage 0's rising edges, interpolated in between, which at
# ss_cold misreads a single ASDM period's mean by up to 1%; four periods bring that to 0.25%.
PERIODS = 4


def settle_time(data, vdd, start, stop, final):
    """Time from start to the end of the last four ASDM periods whose mean frequency is off by over 1%."""
    time = data["time"]
    edges = converter.asdm_edges(data, vdd, start, stop)
    if len(edges) < 10:
        raise converter.DeadCircuit(f"ASDM gave {len(edges)} periods after {start * 1e9:.0f} ns")
    settled_at = start
    for node in ("php_0", "phn_0"):
        wave = data[f"v({node})"]
        rises = measure.crossings(time, wave, vdd / 2, "rise")
        for begin, end in zip(edges[:-PERIODS], edges[PERIODS:]):
            # an ASDM period that starts before the ring's first edge is not settled
            if begin < rises[0]:
                settled_at = max(settled_at, end)
                continue
            mean = measure.mean_frequency(time, wave, vdd / 2, begin, end)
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

    events = [(FIRST_START, 1), (STOP_AT, 0), (RESTART_AT, 1)]
    circuit = converter.converter_circuit(corner.vdd, 0.0, codes.hys, codes.r1, events)
    control = f"save pwmp php_0 phn_0\ntran 20p {END:g}\nwrdata wake.txt v(pwmp) v(php_0) v(phn_0)\n"
    folder = corner.directory / "wake"
    spice.run(spice.deck("wake-up", corner.header.read_text(), corner.netlist, circuit, control),
              folder)
    data = converter.read(folder / "wake.txt")

    time = data["time"]
    final_edges = converter.asdm_edges(data, corner.vdd, END - FINAL_WINDOW)
    if len(final_edges) < 5:
        raise converter.DeadCircuit("ASDM dead at the end of the run")
    final = {}
    for node in ("php_0", "phn_0"):
        converter.ring_frequency(data, node, corner.vdd, END - FINAL_WINDOW)
        final[node] = measure.mean_frequency(time, data[f"v({node})"], corner.vdd / 2,
                                             final_edges[0], final_edges[-1])

    # the stop must leave both rings still
    stopped = (time > STOP_AT + 200e-9) & (time < RESTART_AT)
    for node in ("php_0", "phn_0"):
        if np.ptp(data[f"v({node})"][stopped]) > corner.vdd / 2:
            raise converter.DeadCircuit(f"{node} still toggles while en is low")

    first = settle_time(data, corner.vdd, FIRST_START, STOP_AT, final)
    restart = settle_time(data, corner.vdd, RESTART_AT, END, final)
    converter.note(f"wake from the operating point {first * 1e9:.1f} ns, after a stop {restart * 1e9:.1f} ns")
    converter.figure("wakeup_ns", max(first, restart) * 1e9)
    converter.figure("wakeup_restart_ns", restart * 1e9)


if __name__ == "__main__":
    main()
