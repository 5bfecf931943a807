#!/usr/bin/env python3
"""Whole converter with its readout in d_cosim: DC gain at -0.25 and +0.25 V against the design equation."""

import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

READOUT = spice.ROOT / "build" / "readout" / "hurla_readout.vvp"

READOUT_COPY = "readout.vvp"
LEVELS = (-0.25, 0.25)
# the bias starts with en: vfb comes within 0.2% of its level about 190 ns after en at tt and
# 320 ns at ss_cold, where it is within 0.7% at 300 ns
SETTLE = 300e-9
STOP = 600e-9
CLOCK_DELAY = 5e-9

# The readout marks samples valid only once it has seen en low at a clk edge after its reset
# (released at 3.1 ns), so en rises after the first edge at 5 ns.
ENABLE_AT = 6e-9


# the feedback rail, whose level sets the design gain
RAIL = "v(xhurla.vfb)"

# the readout's outputs, read as event nodes (benches/tb/readout.cir)
OUTPUTS = [f"dq{bit}" for bit in range(8)] + ["dvalid"]


def samples(data):
    """dout at mid-period of every clk cycle, where valid is high."""
    time = data["time"]
    instants = np.arange(CLOCK_DELAY + 5e-9, time[-1], 10e-9)
    weights = [1, 2, 4, 8, 16, 32, 64, -128]
    bits = [measure.event_levels(data[f"e(dq{bit})"], instants) for bit in range(8)]
    valid = measure.event_levels(data["e(dvalid)"], instants) == 1.0
    keep = valid & (instants >= SETTLE)
    if keep.sum() < 20:
        raise converter.DeadCircuit(f"only {keep.sum()} valid samples after settling")
    if any(np.isnan(bit[keep]).any() for bit in bits):
        raise converter.DeadCircuit("dout unknown in a valid sample")
    dout = sum(weight * bit[keep].astype(int) for weight, bit in zip(weights, bits))
    return dout


def main():
    corner = spice.Corner.from_environment()
    if corner.mismatch:
        raise spice.SimulationError("mismatch samples need the trim on the whole converter netlist")
    if not READOUT.is_file():
        raise spice.SimulationError(f"missing {READOUT}, run make readout")
    codes = converter.trim_part(corner, corner.directory)
    f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
    span = f2 - f1

    vectors = ["v(pwmp)", "v(php_0)", "v(phn_0)", RAIL]
    folders = [corner.directory / f"level_{index}" for index in range(len(LEVELS))]
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(READOUT, folder / READOUT_COPY)
    jobs = [(f"convert at {level:+.3f} V",
             converter.circuit("converter", diff=level, hys=codes.hys, r1=codes.r1, ton=ENABLE_AT)
             + converter.circuit("readout", tclock=CLOCK_DELAY), vectors, STOP, folder)
            for level, folder in zip(LEVELS, folders)]
    results = converter.simulate_all(corner.header.read_text(), corner.netlist, jobs, len(jobs), events=OUTPUTS)

    rates, rails = [], []
    for level, data in zip(LEVELS, results):
        rails.append(converter.mean_level(data, RAIL, SETTLE))
        converter.asdm_frequency(data, corner.vdd, SETTLE)
        for node in converter.RINGS:
            converter.ring_frequency(data, node, corner.vdd, SETTLE)
        dout = samples(data)
        rate = measure.accumulated_slope(dout)
        rates.append(rate)
        converter.note(f"{level:+.3f} V: {len(dout)} samples, {rate:.3f} counts per sample")

    gain = (rates[1] - rates[0]) / (LEVELS[1] - LEVELS[0])
    rail = sum(rails) / len(rails)
    expected = converter.count_gain(span, rail)
    converter.note(f"gain {gain:.3f} counts/V against {expected:.3f} (f2 - f1 = {span / 1e6:.1f} MHz, "
                   f"feedback rail {rail:.4f} V)")
    converter.figure("feedback_rail_v", rail)
    converter.figure("gain_counts_per_volt", gain)
    converter.figure("gain_error_pct", 100 * (gain / expected - 1))
    converter.cost()


if __name__ == "__main__":
    main()
