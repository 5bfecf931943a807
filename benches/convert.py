#!/usr/bin/env python3
"""Whole converter with its readout in d_cosim: DC gain at -0.25 and +0.25 V against the design equation."""

import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice  # noqa: E402

READOUT = spice.ROOT / "build" / "readout" / "hurla_readout.vvp"

# ngspice folds the deck to lower case, so the design is copied into each run folder under a
# lower-case name; an absolute path with capitals would load nothing and leave dout at zero
READOUT_COPY = "readout.vvp"
LEVELS = (-0.25, 0.25)
SETTLE = 150e-9
STOP = 460e-9
CLOCK_DELAY = 5e-9


def readout(vdd):
    """Readout in Icarus, fed through bridges at half the supply."""
    php = " ".join(f"php_{k}" for k in reversed(range(15)))
    phn = " ".join(f"phn_{k}" for k in reversed(range(15)))
    dphp = " ".join(f"dphp_{k}" for k in reversed(range(15)))
    dphn = " ".join(f"dphn_{k}" for k in reversed(range(15)))
    half = vdd / 2
    return (
        f"vclock clock_source 0 pulse(0 {vdd:g} {CLOCK_DELAY:g} 100p 100p 4.9n 10n)\n"
        f"rclock clock_source clock 100\n"
        f"vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd:g})\n"
        f"rreset reset_source reset_n 100\n"
        f".model to_logic adc_bridge in_low={half:g} in_high={half:g} rise_delay=2p fall_delay=2p\n"
        f".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p\n"
        f".model readout d_cosim simulation=\"ivlng\" sim_args=[\"{READOUT_COPY}\"] delay=10p\n"
        f"abridge_control [clock reset_n en] [dclock dreset_n den] to_logic\n"
        f"abridge_p [{php}] [{dphp}] to_logic\n"
        f"abridge_n [{phn}] [{dphn}] to_logic\n"
        f"areadout [dclock dreset_n den {dphp} {dphn}]\n"
        f"+ [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dvalid dtestp dtestn] readout\n"
        f"abridge_out [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dvalid dtestp dtestn]\n"
        f"+ [q7 q6 q5 q4 q3 q2 q1 q0 valid testp testn] to_analog\n")


def samples(data):
    """dout at mid-period of every clk cycle, where valid is high."""
    time = data["time"]
    instants = np.arange(CLOCK_DELAY + 5e-9, time[-1], 10e-9)
    weights = [1, 2, 4, 8, 16, 32, 64, -128]
    bits = [np.interp(instants, time, data[f"v(q{bit})"]) > 0.5 for bit in range(8)]
    valid = np.interp(instants, time, data["v(valid)"]) > 0.5
    dout = sum(weight * bit.astype(int) for weight, bit in zip(weights, bits))
    keep = valid & (instants >= SETTLE)
    if keep.sum() < 20:
        raise converter.DeadCircuit(f"only {keep.sum()} valid samples after settling")
    return dout[keep]


def main():
    corner = spice.Corner.from_environment()
    if corner.mismatch:
        raise spice.SimulationError("mismatch samples need the trim on the whole converter netlist")
    if not READOUT.is_file():
        raise spice.SimulationError(f"missing {READOUT}, run make readout")
    codes = converter.trim_part(corner, corner.directory)
    f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
    span = np.mean([f2[node] - f1[node] for node in f1])

    vectors = "v(pwmp) v(php_0) v(phn_0) " + " ".join(f"v(q{bit})" for bit in range(8)) + " v(valid)"
    saves = "save pwmp php_0 phn_0 " + " ".join(f"q{bit}" for bit in range(8)) + " valid"
    jobs = []
    for index, level in enumerate(LEVELS):
        circuit = converter.converter_circuit(corner.vdd, level, codes.hys, codes.r1) + readout(corner.vdd)
        control = f"{saves}\ntran 20p {STOP:g}\nwrdata convert.txt {vectors}\n"
        folder = corner.directory / f"level_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(READOUT, folder / READOUT_COPY)
        jobs.append((spice.deck(f"convert at {level:+.3f} V", corner.header.read_text(), corner.netlist,
                                circuit, control), folder))
    folders = spice.run_all(jobs, workers=2)

    rates = []
    for level, folder in zip(LEVELS, folders):
        data = converter.read(folder / "convert.txt")
        converter.asdm_frequency(data, corner.vdd, SETTLE)
        for node in ("php_0", "phn_0"):
            converter.ring_frequency(data, node, corner.vdd, SETTLE)
        dout = samples(data)
        rate = measure.accumulated_slope(dout)
        rates.append(rate)
        converter.note(f"{level:+.3f} V: {len(dout)} samples, {rate:.3f} counts per sample")

    gain = (rates[1] - rates[0]) / (LEVELS[1] - LEVELS[0])
    expected = converter.count_gain(span, corner.vdd)
    converter.note(f"gain {gain:.3f} counts/V against {expected:.3f} (f2 - f1 = {span / 1e6:.1f} MHz)")
    converter.figure("gain_counts_per_volt", gain)
    converter.figure("gain_error_pct", 100 * (gain / expected - 1))


if __name__ == "__main__":
    main()
