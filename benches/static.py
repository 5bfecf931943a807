#!/usr/bin/env python3
"""Static transfer: nine DC levels, each ring's mean frequency over whole ASDM periods."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, measure, model, spice  # noqa: E402

LEVELS = np.linspace(-0.5, 0.5, 9)
# the bias starts with en: vfb comes within 0.2% of its level about 190 ns after en at tt and
# 320 ns at ss_cold, where it is within 0.7% at 300 ns
SETTLE = 300e-9
STOP = 440e-9
WORKERS = 3

# model runs: 2 us of record after settling, about 160 ASDM periods
MODEL_SETTLE_SAMPLES = 30
MODEL_SAMPLES = 200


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

    # block runs for the model, beside the levels
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(characterise.parameters, corner, corner.directory / "blocks", codes, f1, f2,
                             workers=1, noise=False)
        half_difference = transistor_levels(corner, codes, span)
        parameters, _ = blocks.result()
    converter.note("model parameters: " + parameters.report())

    model_difference = model_levels(parameters, corner.directory / "model")
    for level, ours, theirs in zip(LEVELS, model_difference, half_difference):
        converter.note(f"level {level:+.3f} V: (fP - fN)/2 model {ours / 1e6:.3f} MHz, "
                       f"transistors {theirs / 1e6:.3f} MHz")
    error = np.max(np.abs(model_difference - half_difference))
    converter.figure("model_error_pct", 100 * error / span)
    np.savetxt(corner.directory / "transfer.txt", np.column_stack([LEVELS, half_difference, model_difference]),
               header=f"level_v transistors_hz model_hz; (fP - fN)/2, f2 - f1 = {span:.6e} Hz")
    converter.cost()


def model_levels(parameters, folder):
    """(fP - fN)/2 of the model at the nine levels."""
    program = model.build(folder)

    def one(index):
        _, means = model.run(program, parameters, folder / f"level_{index}", level=LEVELS[index],
                             settle=MODEL_SETTLE_SAMPLES, samples=MODEL_SAMPLES)
        return (means["ring_p_hz"] - means["ring_n_hz"]) / 2

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return np.array(list(pool.map(one, range(len(LEVELS)))))


def transistor_levels(corner, codes, span):
    """(fP - fN)/2 of the whole converter at the nine levels, and the static figures."""
    jobs = [(f"static level {level:+.3f} V",
             converter.circuit("converter", diff=level, hys=codes.hys, r1=codes.r1),
             ["v(pwmp)", "v(xhurla.vfb)"] + converter.phases("php_0")
             + converter.phases("phn_0"), STOP,
             corner.directory / f"level_{index}")
            for index, level in enumerate(LEVELS)]
    results = converter.simulate_all(corner.header.read_text(), corner.netlist, jobs, WORKERS)

    half_difference = []
    for level, data in zip(LEVELS, results):
        p, n = ring_means(data, corner.vdd)
        half_difference.append((p - n) / 2)
        converter.note(f"level {level:+.3f} V: fP {p / 1e6:.3f} MHz, fN {n / 1e6:.3f} MHz")
    half_difference = np.array(half_difference)

    slope, intercept = measure.fit_line(LEVELS, half_difference)
    rail = np.mean([converter.mean_level(data, "v(xhurla.vfb)", SETTLE) for data in results])
    expected = converter.frequency_gain(span, rail) / 2
    converter.note(f"slope {slope / 1e6:.3f} MHz/V against {expected / 1e6:.3f} MHz/V")
    if not 0.8 < slope / expected < 1.2:
        raise converter.DeadCircuit(f"static slope {slope / expected:.3f} of the design gain")

    error = measure.best_fit_error(LEVELS, half_difference)
    converter.figure("error_pct", 100 * error / span)
    converter.figure("slope_ratio", slope / expected)
    converter.figure("offset_pct", 100 * intercept / span)
    converter.figure("offset_mv", -1e3 * intercept / slope)
    return half_difference


if __name__ == "__main__":
    main()
