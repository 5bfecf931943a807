#!/usr/bin/env python3
"""SNDR of the model at the corner, worst over a sweep of the ASDM frequency across 72 to 88 MHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, model, spice  # noqa: E402

WINDOW = (72e6, 88e6)
COARSE_STEP_HZ = 0.5e6
FINE_STEP_HZ = 0.25e6
# 4 fc = 3 fs, 5 fc = 4 fs and 6 fc = 5 fs: the PWM harmonics that fold into the band
NOTCHES = ((74e6, 77e6), (79.5e6, 80.5e6), (82.75e6, 83.75e6))
# one record reads SNDR with 0.5 to 1 dB of scatter from the noise draw, so the lowest of 43
# single reads falls about 1.5 dB below the point's own SNDR; the lowest points are read
# again from fresh seeds, pooled, and the worst of those is the figure
CONFIRM_POINTS = 10
CONFIRM_SEEDS = (2, 3, 4, 5)
CALIBRATION_SAMPLES = 300
CALIBRATION_RUNS = 8
INTERIOR_TARGETS = (76e6, 80e6, 84e6)
STAGE0_STEPS = 6
WORKERS = 3


def targets():
    points = set(np.round(np.arange(WINDOW[0], WINDOW[1] + 1, COARSE_STEP_HZ) / 1e3) * 1e3)
    for low, high in NOTCHES:
        points |= set(np.round(np.arange(low, high + 1, FINE_STEP_HZ) / 1e3) * 1e3)
    return sorted(points)


def calibrate(program, parameters, folder):
    """Hysteresis scales and the model's ASDM frequency at each, spanning the window.

    The half period is close to linear in the hysteresis, so each new scale is aimed at
    just past the window's edge from the two nearest points. Where the loop delay alone
    holds fc below the window's top, the trips are taken past each other (a negative
    scale): the comparator then switches ahead of the crossing, which the delay keeps
    stable, and the sweep reaches the PWM frequencies a faster loop would run at."""
    def measure(scale, index):
        _, means = model.run(program, parameters.with_hysteresis(scale), folder / f"calibrate_{index}",
                             samples=CALIBRATION_SAMPLES)
        return means["asdm_hz"]

    points = {1.0: measure(1.0, 0), 0.0: measure(0.0, 1)}
    for index in range(2, CALIBRATION_RUNS):
        low, high = min(points.values()), max(points.values())
        if high > WINDOW[1] + 1e6 and low < WINDOW[0] - 1e6:
            break
        target = WINDOW[1] + 1.5e6 if high <= WINDOW[1] + 1e6 else WINDOW[0] - 1.5e6
        ordered = sorted(points.items(), key=lambda item: abs(1 / item[1] - 1 / target))[:2]
        (s1, f1), (s2, f2) = ordered
        slope = (1 / f2 - 1 / f1) / (s2 - s1)
        scale = s1 + (1 / target - 1 / f1) / slope
        points[scale] = measure(scale, index)
    # fc is far from linear in the scale between the bracketing points, so three more points
    # inside the window keep the sweep's targets within reach of its interpolation
    for index, target in enumerate(INTERIOR_TARGETS, start=CALIBRATION_RUNS):
        known = np.array(sorted(points))
        scale = scale_for(target, known, np.array([points[each] for each in known]))
        points[scale] = measure(scale, index)
    scales = np.array(sorted(points))
    frequencies = np.array([points[scale] for scale in scales])
    converter.note("model fc MHz at scales: " + " ".join(
        f"{scale:.3f}:{value / 1e6:.2f}" for scale, value in zip(scales, frequencies)))
    if np.any(np.diff(frequencies) >= 0):
        raise converter.DeadCircuit("the model's fc does not fall as its hysteresis grows")
    return scales, frequencies


def scale_for(frequency, scales, frequencies):
    """Hysteresis scale for a target frequency, linear in the period between calibration points."""
    periods = 1 / frequencies
    return float(np.interp(1 / frequency, periods, scales))


def main():
    corner = spice.Corner.from_environment()
    _, parameters, details = characterise.trimmed_parameters(corner)
    converter.note("blocks: " + ", ".join(f"{key} {value:.4g}" for key, value in details.items()))

    program = model.build(corner.directory / "model")
    folder = corner.directory / "model"

    # the held codes themselves
    held_sndr, held_fc = model.sndr(program, parameters, folder / "held")
    converter.note(f"held codes: model fc {held_fc / 1e6:.2f} MHz against {details['fc_hz'] / 1e6:.2f} MHz "
                   f"on transistors, SNDR {held_sndr:.2f} dB")

    # Stage 0 late at the readout by the datasheet's limit, six ring steps at each ring's own f2,
    # as a route through the ring clock's tree makes it, pooled over the confirming seeds
    delays = (STAGE0_STEPS / (30 * parameters.f2_p), STAGE0_STEPS / (30 * parameters.f2_n))
    late_sndr, _ = model.pooled_sndr(program, parameters, folder / "stage0_late", CONFIRM_SEEDS, delays)
    converter.note(f"held codes, stage 0 late by {delays[0] * 1e9:.3f} and {delays[1] * 1e9:.3f} ns: "
                   f"SNDR {late_sndr:.2f} dB over seeds {CONFIRM_SEEDS}")

    # the window
    scales, frequencies = calibrate(program, parameters, folder)
    if not (frequencies.max() >= WINDOW[1] and frequencies.min() <= WINDOW[0]):
        raise converter.DeadCircuit(
            f"the model's hysteresis reaches only {frequencies.min() / 1e6:.1f} to {frequencies.max() / 1e6:.1f} MHz,"
            " not the whole window")
    points = targets()
    sweep_scales = [scale_for(target, scales, frequencies) for target in points]

    def one(index):
        return model.sndr(program, parameters.with_hysteresis(sweep_scales[index]), folder / f"sweep_{index}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, range(len(points))))
    # The window is that of the zero-input fc, and the tone lowers a record's mean fc by a factor
    # that the hysteresis hardly moves (about 1 - m^2/2 for a modulation depth m, 3% at ss_cold),
    # so each record's fc is judged after dividing by the factor the held codes show.
    tone_factor = held_fc / float(frequencies[np.argmin(np.abs(scales - 1.0))])
    converter.note(f"the tone lowers the model's mean fc by a factor of {tone_factor:.4f}")
    inside = [index for index, (_, fc) in enumerate(results)
              if WINDOW[0] - 0.1e6 <= fc / tone_factor <= WINDOW[1] + 0.1e6]
    if len(inside) < len(points) * 0.9:
        raise converter.DeadCircuit(f"only {len(inside)} of {len(points)} sweep points fell in the window")
    screen, screen_index = min((results[index][0], index) for index in inside)

    # the lowest single reads, again from fresh seeds
    lowest = sorted(inside, key=lambda index: results[index][0])[:CONFIRM_POINTS]

    def confirm(index):
        return model.pooled_sndr(program, parameters.with_hysteresis(sweep_scales[index]),
                                 folder / f"confirm_{index}", CONFIRM_SEEDS)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        confirmed = dict(zip(lowest, pool.map(confirm, lowest)))
    sweep = folder / "sweep.txt"
    with open(sweep, "w") as out:
        out.write(f"# scale fc_hz sndr_db pooled_sndr_db (seeds {' '.join(map(str, CONFIRM_SEEDS))}, "
                  "nan where not read again)\n")
        for index, (scale, (value, fc)) in enumerate(zip(sweep_scales, results)):
            pooled = confirmed[index][0] if index in confirmed else float("nan")
            out.write(f"{scale:.5f} {fc:.6e} {value:.3f} {pooled:.3f}\n")
    for index, (pooled, frequencies) in confirmed.items():
        if max(abs(fc / results[index][1] - 1) for fc in frequencies) > 0.01:
            raise converter.DeadCircuit(f"sweep point {index} runs at another fc with another seed")
    worst, worst_index = min((pooled, index) for index, (pooled, _) in confirmed.items())
    # the zero-input fc of the worst point, as the window counts it
    worst_fc = results[worst_index][1] / tone_factor
    converter.note(f"single reads: lowest {screen:.2f} dB at {results[screen_index][1] / 1e6:.2f} MHz over "
                   f"{len(inside)} points; the {len(lowest)} lowest read again over {len(CONFIRM_SEEDS)} seeds: "
                   f"worst {worst:.2f} dB at {worst_fc / 1e6:.2f} MHz, sweep in {sweep}")

    converter.figure("sndr_db", worst)
    converter.figure("sndr_worst_fc_mhz", worst_fc / 1e6)
    converter.figure("sndr_single_read_db", screen)
    converter.figure("sndr_stage0_late_db", late_sndr)
    converter.figure("sndr_held_db", held_sndr)
    converter.figure("model_fc_error_pct", 100 * (held_fc / details["fc_hz"] - 1))
    converter.figure("comparator_noise_mv", 1e3 * parameters.comparator_noise)
    converter.figure("loop_delay_ns", 1e9 * (parameters.delay_fall + parameters.delay_rise) / 2)
    converter.cost()


if __name__ == "__main__":
    main()
