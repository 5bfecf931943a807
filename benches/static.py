#!/usr/bin/env python3
"""Static transfer: nine DC levels, each ring's mean frequency over whole ASDM periods."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

LEVELS = np.linspace(-0.5, 0.5, 9)
SETTLE = 80e-9
STOP = 220e-9
WORKERS = 3


def ring_means(data, vdd):
    """(fP, fN) averaged over the whole ASDM periods after settling."""
    time = data["time"]
    keep = time >= SETTLE
    converter.asdm_frequency({"time": time[keep], "v(pwmp)": data["v(pwmp)"][keep]}, vdd, SETTLE)
    edges = converter.asdm_edges(data, vdd, SETTLE)
    means = []
    for node in converter.RINGS:
        converter.ring_frequency(data, node, vdd, SETTLE)
        means.append(converter.ring_mean(data, node, vdd, edges[0], edges[-1]))
    return means


def main():
    corner = spice.Corner.from_environment()
    if corner.mismatch:
        raise spice.SimulationError("mismatch samples need the trim on the whole converter netlist")
    codes = converter.trim_part(corner, corner.directory)
    f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
    span = f2 - f1

    jobs = [(f"static level {level:+.3f} V",
             converter.circuit("converter", diff=level, hys=codes.hys, r1=codes.r1),
             ["v(pwmp)"] + converter.phases("php_0") + converter.phases("phn_0"), STOP,
             corner.directory / f"level_{index}")
            for index, level in enumerate(LEVELS)]
    results = converter.simulate_all(corner.header.read_text(), corner.netlist, jobs, WORKERS)

    half_difference = []
    for level, data in zip(LEVELS, results):
        p, n = ring_means(data, corner.vdd)
        half_difference.append((p - n) / 2)
        converter.note(f"level {level:+.3f} V: fP {p / 1e6:.3f} MHz, fN {n / 1e6:.3f} MHz")
    half_difference = np.array(half_difference)

    slope, _ = measure.fit_line(LEVELS, half_difference)
    expected = converter.frequency_gain(span, corner.vdd) / 2
    converter.note(f"slope {slope / 1e6:.3f} MHz/V against {expected / 1e6:.3f} MHz/V")
    if not 0.8 < slope / expected < 1.2:
        raise converter.DeadCircuit(f"static slope {slope / expected:.3f} of the design gain")

    error = measure.best_fit_error(LEVELS, half_difference)
    converter.figure("error_pct", 100 * error / span)
    converter.figure("slope_ratio", slope / expected)
    converter.cost()


if __name__ == "__main__":
    main()
