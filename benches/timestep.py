#!/usr/bin/env python3
"""Time-step study: ASDM, ring and converter frequencies at 20, 10 and 5 ps, against 5 ps."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402

STEPS = (20e-12, 10e-12, 5e-12)
HYS = 4
R1 = 4
LEVELS = (-0.25, 0.25)
SETTLE = 100e-9
STOP = 250e-9
WORKERS = 2


def asdm(header, netlist, folder, step):
    data = converter.simulate("asdm", header, netlist, converter.circuit("asdm", hys=HYS), ["v(pwmp)"],
                              converter.ASDM_STOP, folder, step=step)
    return {"asdm": converter.asdm_frequency(data, 1.8, converter.ASDM_SETTLE)}


def rings(header, netlist, folder, step, ftest):
    data = converter.simulate("ring", header, netlist, converter.circuit("vco", r1=R1, ftest=ftest),
                              ["v(php_0)"], converter.RING_RUNS[ftest][1], folder, step=step)
    return {f"php_0_ftest{ftest}": converter.ring_frequency(data, "php_0", 1.8, converter.RING_RUNS[ftest][0])}


def whole(header, netlist, folder, step, level):
    """Ring means over whole ASDM periods, as the static bench takes them."""
    data = converter.simulate("converter", header, netlist,
                              converter.circuit("converter", diff=level, hys=HYS, r1=R1),
                              ["v(pwmp)"] + converter.phases("php_0") + converter.phases("phn_0"), STOP,
                              folder, step=step)
    edges = converter.asdm_edges(data, 1.8, SETTLE)
    figures = {f"asdm_{level:+g}": (len(edges) - 1) / (edges[-1] - edges[0])}
    for node in converter.RINGS:
        figures[f"{node}_{level:+g}"] = converter.ring_mean(data, node, 1.8, edges[0], edges[-1])
    return figures


def main():
    corner = spice.Corner.from_environment()
    if corner.name != "tt":
        raise spice.SimulationError("the time-step study runs at tt")
    header = corner.header.read_text()
    jobs = []
    for step in STEPS:
        tag = f"{step * 1e12:.0f}ps"
        folder = corner.directory / tag
        jobs.append((step, asdm, (header, corner.netlist, folder / "asdm", step)))
        for ftest in (1, 2):
            jobs.append((step, rings, (header, corner.netlist, folder / f"rings_{ftest}", step, ftest)))
        for index, level in enumerate(LEVELS):
            jobs.append((step, whole, (header, corner.netlist, folder / f"converter_{index}", step, level)))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(step, pool.submit(function, *arguments)) for step, function, arguments in jobs]
        results = {}
        for step, future in futures:
            results.setdefault(step, {}).update(future.result())

    reference = results[STEPS[-1]]
    span = reference["php_0_ftest2"] - reference["php_0_ftest1"]
    for step in STEPS:
        tag = f"{step * 1e12:.0f}ps"
        for name, value in sorted(results[step].items()):
            converter.note(f"{tag} {name} {value / 1e6:.3f} MHz, {100 * (value / reference[name] - 1):+.3f}%")
        for level in LEVELS:
            difference = results[step][f"php_0_{level:+g}"] - results[step][f"phn_0_{level:+g}"]
            exact = reference[f"php_0_{level:+g}"] - reference[f"phn_0_{level:+g}"]
            converter.figure(f"difference_error_{tag}_{'neg' if level < 0 else 'pos'}_pct",
                             100 * (difference - exact) / span)
        slope = (results[step][f"php_0_{LEVELS[1]:+g}"] - results[step][f"phn_0_{LEVELS[1]:+g}"]
                 - results[step][f"php_0_{LEVELS[0]:+g}"] + results[step][f"phn_0_{LEVELS[0]:+g}"])
        exact = (reference[f"php_0_{LEVELS[1]:+g}"] - reference[f"phn_0_{LEVELS[1]:+g}"]
                 - reference[f"php_0_{LEVELS[0]:+g}"] + reference[f"phn_0_{LEVELS[0]:+g}"])
        converter.figure(f"slope_error_{tag}_pct", 100 * (slope / exact - 1))
        worst = max(abs(results[step][name] / reference[name] - 1) for name in reference)
        converter.figure(f"worst_frequency_error_{tag}_pct", 100 * worst)
    converter.cost()


if __name__ == "__main__":
    main()
