#!/usr/bin/env python3
"""ASDM frequency and f2/f1 at the corner, with the codes trimmed at 1.8 V and 27 C."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter  # noqa: E402

WORKERS = 3


def main():
    corner = converter.spice.Corner.from_environment()
    folder = corner.directory
    header = corner.header.read_text()

    # a mismatch sample serves the ASDM frequency row alone, so its rings and stages are not run
    if corner.mismatch:
        hys, searched = converter.trim_hys(corner, folder)
        codes = converter.Trim(hys=hys, r1=None, asdm_hz=searched)
        asdm = converter.asdm_run(header, corner.netlist, folder / "asdm_corner", corner.vdd, codes.hys)
    else:
        codes = converter.trim_part(corner, folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            loop = pool.submit(converter.asdm_loop, header, corner.netlist, folder / "asdm_corner", corner.vdd,
                               codes.hys, characterise.STAGE_VECTORS)
            ramp = pool.submit(characterise.ramp_run, header, corner.netlist, folder / "ramp", codes.hys,
                               characterise.PREAMP_VECTORS)
            operating = pool.submit(characterise.headroom, header, corner.netlist, folder / "op", codes.hys)
            (asdm, loop), ramp, headroom = loop.result(), ramp.result(), operating.result()
    if asdm is None:
        raise converter.DeadCircuit("the ASDM does not oscillate at the corner with its trimmed code")

    converter.figure("hys_code", codes.hys)
    converter.figure("asdm_freq_mhz", asdm / 1e6)
    for code, value in sorted(codes.asdm_hz.items()):
        converter.figure(f"fc_trim_code{code}_mhz", 0 if value is None else value / 1e6)

    if not corner.mismatch:
        breakdown = characterise.loop_breakdown(loop, ramp, corner.vdd)
        for name, value in breakdown.items():
            converter.figure(f"{name}_ns", value)
        converter.figure("hs_ns", 1e9 * characterise.hysteresis_time(asdm, 1e-9 * breakdown["loop_delay"]))
        converter.figure("schmitt_slope_v_per_ns", characterise.schmitt_slope(loop))
        for stage, value in headroom.items():
            converter.figure(f"headroom_{stage}_mv", 1e3 * value)
        f1, f2 = converter.ring_band_at_corner(corner, folder / "vco_corner", codes.r1)
        converter.figure("r1_code", codes.r1)
        converter.figure("f2_f1_ratio", f2 / f1)
    converter.cost()


if __name__ == "__main__":
    main()
