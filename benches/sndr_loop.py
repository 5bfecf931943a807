#!/usr/bin/env python3
"""SNDR with the codes held, on the transistor loop's own PWM: the ASDM on transistors converts
the tone, and its edges drive the model's rings and the readout."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, measure, model, spectrum, spice  # noqa: E402
from sndr_held import matched_scale  # noqa: E402

SEEDS = (1, 2, 3, 4)
# 5 whole cycles near 200 kHz in a record prime to them, the fewest the spectrum's lobes allow
TONE_CYCLES = 5
RECORD = 2501
TONE_HZ = TONE_CYCLES * model.SAMPLE_HZ / RECORD
# the model bench raises en at 35 ns, and its record starts after the settling samples
EN_AT = 35e-9
STOP = EN_AT + (model.SETTLE_SAMPLES + RECORD + 20) / model.SAMPLE_HZ
# ring control time constant of rings that follow their PWM at once
PROMPT = 1e-12


def transistor_edges(corner, codes, folder):
    """pwmp's and pwmn's edges while the ASDM on transistors converts the tone, and its mean fc."""
    text = converter.circuit("asdm", hys=codes.hys, r1=codes.r1, en0=1, amp=model.AMPLITUDE, tone=TONE_HZ)
    data = converter.simulate("HURLA ASDM converting a tone", corner.header.read_text(), corner.netlist, text,
                              ["v(pwmp)", "v(pwmn)"], STOP, folder, step=converter.COARSE_STEP)
    time, half = data["time"], corner.vdd / 2
    edges = []
    for node in ("v(pwmp)", "v(pwmn)"):
        pairs = [(0.0, data[node][0] > half)]
        pairs += [(instant, 1) for instant in measure.crossings(time, data[node], half, "rise")]
        pairs += [(instant, 0) for instant in measure.crossings(time, data[node], half, "fall")]
        edges.append(sorted(pairs))
    rises = np.array([instant for instant, level in edges[0] if level and instant > EN_AT])
    return edges, (len(rises) - 1) / (rises[-1] - rises[0])


def noise_to_signal(sndr_db):
    return 10 ** (-sndr_db / 10)


def replayed(program, parameters, pwm, folder):
    """SNDR and third harmonic of the replayed PWM over the seeds, rings with their noise."""
    records = [model.run(program, parameters, folder / f"seed_{seed}", samples=RECORD, seed=seed, pwm=pwm)[0]
               for seed in SEEDS]
    return (spectrum.pooled_sndr_db(records, model.SAMPLE_HZ, TONE_CYCLES, model.BAND_HZ),
            spectrum.pooled_harmonic_dbc(records, TONE_CYCLES, 3))


def judge(program, parameters, details, pwm, folder):
    """The SNDR of the replayed PWM with every noise of the model, and the figures behind it."""
    # The model rings' unequal rise and fall cancel part of the loop's third harmonic (about
    # 8 dB where the Schmitt regenerates weakly), and a fit to a 25 MHz step does not show
    # that the transistor rings do the same, so the loop is also read through rings that follow
    # their PWM at once, and the worse of the two is the figure.
    fitted, fitted_third = replayed(program, parameters, pwm, folder / "loop_fitted")
    prompt = replace(parameters, rise_p=PROMPT, fall_p=PROMPT, rise_n=PROMPT, fall_n=PROMPT)
    direct, direct_third = replayed(program, prompt, pwm, folder / "loop_prompt")

    # The comparator's and the feedback rail's noise, which a transient of the transistors
    # lacks, from the model's own loop with its hysteresis scaled to the transistors' fc: the
    # noise power that they add to a record whose rings already carry theirs.
    scale, _, _ = matched_scale(program, parameters, details["fc_hz"], folder)
    scaled = parameters.with_hysteresis(scale)
    rings_only = replace(scaled, comparator_noise=0.0, reference_noise=0.0)
    noisy, _ = model.pooled_sndr(program, scaled, folder / "noise_all", SEEDS)
    quiet, _ = model.pooled_sndr(program, rings_only, folder / "noise_rings", SEEDS)
    added = noise_to_signal(noisy) - noise_to_signal(quiet)
    if added <= 0:
        raise converter.DeadCircuit(f"the comparator and rail add no noise: {noisy:.2f} dB with them, "
                                    f"{quiet:.2f} dB without")
    converter.note(f"replayed loop with the rings' noise: {fitted:.2f} dB and {fitted_third:.1f} dBc of third "
                   f"harmonic through the fitted rings, {direct:.2f} dB and {direct_third:.1f} dBc through "
                   f"prompt rings; model at scale {scale:.4f}: {noisy:.2f} dB with all its noise, {quiet:.2f} dB "
                   "with the rings' alone")

    def total(sndr):
        return -10 * np.log10(noise_to_signal(sndr) + added)

    return {"sndr_db": min(total(fitted), total(direct)), "sndr_fitted_rings_db": total(fitted),
            "sndr_prompt_rings_db": total(direct), "third_harmonic_fitted_dbc": fitted_third,
            "third_harmonic_prompt_dbc": direct_third, "comparator_rail_snr_db": -10 * np.log10(added)}


def main():
    corner = spice.Corner.from_environment()
    if spectrum.coherent_tone(TONE_HZ, model.SAMPLE_HZ, RECORD)[0] != TONE_CYCLES:
        raise converter.DeadCircuit(f"the record does not hold {TONE_CYCLES} whole cycles of the tone prime to it")
    codes, parameters, details = characterise.trimmed_parameters(corner)
    folder = corner.directory / "model"
    program = model.build(folder)

    edges, tone_fc = transistor_edges(corner, codes, corner.directory / "loop_tone")
    pwm = model.write_edges(corner.directory / "loop_tone" / "pwm.txt", *edges)
    for name, value in judge(program, parameters, details, pwm, folder).items():
        converter.figure(name, value)
    converter.figure("asdm_freq_mhz", details["fc_hz"] / 1e6)
    converter.figure("tone_fc_mhz", tone_fc / 1e6)
    converter.figure("hys_code", codes.hys)
    converter.figure("r1_code", codes.r1)
    converter.cost()


if __name__ == "__main__":
    main()
