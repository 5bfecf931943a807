#!/usr/bin/env python3
"""ASDM frequency at the trim point and with the code held at the four ends of the supply and
temperature range, for the trimmed code and its neighbour on the far side of 80 MHz.

Design bench: with --schematic it runs the schematic core with the drawn core's wiring
(core_wired.WIRING), so that a change to a leaf can be judged before the core is drawn again."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hurla import converter, spice, trim  # noqa: E402
import core_wired  # noqa: E402

ENDS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]
WORKERS = 3


def main():
    corner = spice.Corner.from_environment()
    netlist = corner.netlist
    text = Path(netlist).read_text()
    if "extracted by Magic" not in text:
        netlist = corner.directory / "core_wired.spice"
        netlist.write_text(core_wired.wired(text))
    corner.netlist = netlist

    hys, searched = converter.trim_hys(corner, corner.directory)
    live = {code: value for code, value in searched.items() if value is not None}

    # the neighbour on the other side of the target, which a trim tie could also pick
    above = [code for code, value in live.items() if value > trim.ASDM_TARGET_HZ]
    below = [code for code, value in live.items() if value <= trim.ASDM_TARGET_HZ]
    neighbour = None
    if hys in above and below:
        neighbour = min(below, key=lambda code: trim.ASDM_TARGET_HZ - live[code])
    elif hys in below and above:
        neighbour = min(above, key=lambda code: live[code] - trim.ASDM_TARGET_HZ)
    codes = [hys] + ([neighbour] if neighbour is not None else [])

    def held(code, vdd, temp):
        header = corner.header_at(vdd=vdd, temp=temp)
        return converter.asdm_run(header, netlist, corner.directory / f"held_{code}_{vdd:g}_{temp:g}", vdd, code)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {(code, vdd, temp): pool.submit(held, code, vdd, temp) for code in codes for vdd, temp in ENDS}
        results = {key: job.result() for key, job in jobs.items()}

    for rank, code in enumerate(codes):
        name = "trim" if rank == 0 else "tie"
        converter.figure(f"{name}_code", code)
        converter.figure(f"{name}_fc_mhz", live[code] / 1e6)
        drifts = []
        for vdd, temp in ENDS:
            value = results[(code, vdd, temp)]
            label = f"{name}_fc_{vdd * 100:.0f}_{'m' if temp < 0 else ''}{abs(temp):.0f}_mhz"
            converter.figure(label, 0 if value is None else value / 1e6)
            if value is not None:
                drifts.append(100 * (value / live[code] - 1))
        if len(drifts) == len(ENDS):
            converter.figure(f"{name}_drift_low_pct", min(drifts))
            converter.figure(f"{name}_drift_high_pct", max(drifts))
    converter.cost()


if __name__ == "__main__":
    main()
