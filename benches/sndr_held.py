#!/usr/bin/env python3
"""SNDR of the model with the codes trimmed at 1.8 V and 27 C and held at the row's point, at
the ASDM frequency that the transistors give there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, model, spice  # noqa: E402

SEEDS = (1, 2, 3, 4)
CALIBRATION_SAMPLES = 300
CALIBRATION_RUNS = 5
# the model's own fc must stand near the transistors' before its hysteresis is scaled to them
MODEL_FC_LIMIT = 0.05
FC_MATCH = 0.002


def matched_scale(program, parameters, target, folder):
    """The hysteresis scale at which the model's zero-input fc equals target, from secant
    steps on the half period, which is close to linear in the scale; and the unscaled fc."""
    def measure(scale, index):
        _, means = model.run(program, parameters.with_hysteresis(scale), folder / f"calibrate_{index}",
                             samples=CALIBRATION_SAMPLES)
        return means["asdm_hz"]

    points = [(1.0, measure(1.0, 0))]
    unscaled = points[0][1]
    if abs(unscaled / target - 1) > MODEL_FC_LIMIT:
        raise converter.DeadCircuit(f"the unscaled model runs at {unscaled / 1e6:.2f} MHz against "
                                    f"{target / 1e6:.2f} MHz on transistors")
    points.append((0.8 if unscaled < target else 1.2, measure(0.8 if unscaled < target else 1.2, 1)))
    for index in range(2, CALIBRATION_RUNS + 2):
        (s1, f1), (s2, f2) = points[-2:]
        if abs(f2 / target - 1) <= FC_MATCH:
            return s2, f2, unscaled
        slope = (1 / f2 - 1 / f1) / (s2 - s1)
        if slope == 0:
            break
        scale = s2 + (1 / target - 1 / f2) / slope
        points.append((scale, measure(scale, index)))
    scale, frequency = min(points, key=lambda point: abs(point[1] / target - 1))
    if abs(frequency / target - 1) > FC_MATCH:
        raise converter.DeadCircuit(f"the model's fc reaches {frequency / 1e6:.2f} MHz, not "
                                    f"{target / 1e6:.2f} MHz")
    return scale, frequency, unscaled


def main():
    corner = spice.Corner.from_environment()
    codes, parameters, details = characterise.trimmed_parameters(corner)

    folder = corner.directory / "model"
    program = model.build(folder)
    fc = details["fc_hz"]
    scale, model_fc, unscaled = matched_scale(program, parameters, fc, folder)
    converter.note(f"model fc {unscaled / 1e6:.2f} MHz unscaled, {model_fc / 1e6:.2f} MHz at scale {scale:.4f}, "
                   f"transistors {fc / 1e6:.2f} MHz")

    sndr, frequencies = model.pooled_sndr(program, parameters.with_hysteresis(scale), folder / "held", SEEDS)
    converter.figure("sndr_db", sndr)
    converter.figure("asdm_freq_mhz", fc / 1e6)
    converter.figure("model_fc_mhz", sum(frequencies) / len(frequencies) / 1e6)
    converter.figure("model_fc_error_pct", 100 * (unscaled / fc - 1))
    converter.figure("hysteresis_scale", scale)
    converter.figure("hys_code", codes.hys)
    converter.figure("r1_code", codes.r1)
    converter.cost()


if __name__ == "__main__":
    main()
