#!/usr/bin/env python3
"""Datasheet plots from the bench outputs of a sign-off run.

usage: python3 doc/plots.py SPEC_FOLDER [OUT_FOLDER]
SPEC_FOLDER holds BENCH/CORNER/ run folders, as signoff leaves them (build/signoff/hurla/spec).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, model, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


def static_transfer(runs, out):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        path = runs / "static" / corner / "transfer.txt"
        if not path.is_file():
            raise FileNotFoundError(path)
        span = float(path.read_text().splitlines()[0].split("=")[-1].split()[0])
        level, transistors, ours = np.loadtxt(path, unpack=True)
        fit = np.polyval(np.polyfit(level, transistors, 1), level)
        transfer.plot(level, transistors / 1e6, "o-", color=STYLE[corner], label=f"{corner}, extracted core")
        transfer.plot(level, ours / 1e6, "x--", color=STYLE[corner], label=f"{corner}, model")
        error.plot(level, 100 * (transistors - fit) / span, "o-", color=STYLE[corner], label=corner)
    transfer.set_ylabel("(fP - fN) / 2 (MHz)")
    transfer.legend(fontsize=7)
    transfer.grid(True)
    error.set_xlabel("differential input (V)")
    error.set_ylabel("error from best fit\n(% of f2 - f1)")
    error.axhline(0.5, color="k", lw=0.8, ls=":")
    error.axhline(-0.5, color="k", lw=0.8, ls=":")
    error.grid(True)
    error.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "static_transfer.png", dpi=90)


def output_spectrum(runs, out, corner="tt"):
    values = np.loadtxt(runs / "sndr" / corner / "model" / "held" / "dout.txt")
    power = spectrum.power_spectrum(values)
    cycles, tone = spectrum.coherent_tone(model.TONE_HZ, model.SAMPLE_HZ, len(values))
    frequency = np.arange(len(power)) * model.SAMPLE_HZ / len(values)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / power[cycles]), lw=0.6)
    axis.axvline(model.BAND_HZ / 1e6, color="k", ls=":", lw=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the tone's bin")
    axis.set_title(f"dout, -6 dBFS at {tone / 1e3:.1f} kHz, {len(values)} samples, Blackman-Harris,\n"
                   f"model at {corner} with the held codes", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "output_spectrum.png", dpi=90)


def sndr_against_fc(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        path = runs / "sndr" / corner / "model" / "sweep.txt"
        _, fc, sndr, pooled = np.loadtxt(path, unpack=True)
        order = np.argsort(fc)
        axis.plot(fc[order] / 1e6, sndr[order], ".-", color=STYLE[corner], label=f"{corner}, one record", lw=0.8)
        again = np.isfinite(pooled)
        axis.plot(fc[again] / 1e6, pooled[again], "D", color=STYLE[corner], ms=4, mfc="none",
                  label=f"{corner}, read again, pooled over fresh seeds")
    axis.axhline(50, color="k", ls=":", lw=0.8)
    axis.set_xlabel("ASDM frequency fc (MHz)")
    axis.set_ylabel("SNDR in 2 MHz (dB)")
    axis.set_title("model, -6 dBFS, hysteresis swept over the window; the figure is the worst diamond",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "sndr_against_fc.png", dpi=90)


def wakeup(runs, out, corner="tt"):
    """Ring P's mean over each whole ASDM period after each enable, against its final value."""
    data = converter.read(runs / "wakeup" / corner / "wake" / "out.txt")
    vdd = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}[corner]
    edges = measure.crossings(data["time"], data["v(pwmp)"], vdd / 2, "rise")
    # the wake-up bench's enable edges (benches/wakeup.py): en up at 1 ns, down at 451 ns, up at 551 ns
    windows = {"first wake, from the operating point": (1e-9, 451e-9),
               "restart after a 100 ns stop": (551e-9, data["time"][-1])}
    means = {}
    for name, (start, stop) in windows.items():
        inside = edges[(edges > start) & (edges < stop - converter.RING_MARGIN)]
        means[name] = []
        for a, b in zip(inside[:-1], inside[1:]):
            # periods before the ring's first whole cycle have no mean
            try:
                means[name].append(((a + b) / 2 - start, converter.ring_mean(data, "php_0", vdd, a, b)))
            except measure.MeasurementError:
                continue
    final = np.mean([value for _, value in means["restart after a 100 ns stop"][-4:]])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, points in means.items():
        time, value = np.array(points).T
        axis.plot(time * 1e9, 100 * (value / final - 1), ".-", lw=0.8, label=name)
    axis.axhspan(-1, 1, color="0.9")
    axis.set_ylim(-6, 3)
    axis.text(0.98, 0.05, "the ring's first periods lie below the scale", transform=axis.transAxes,
              ha="right", fontsize=7)
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("ring P, mean over each\nASDM period, from final (%)")
    axis.set_title(f"wake-up at zero input, {corner}, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=90)


def main():
    runs = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).resolve().parent
    static_transfer(runs, out)
    output_spectrum(runs, out)
    sndr_against_fc(runs, out)
    wakeup(runs, out)


if __name__ == "__main__":
    main()
