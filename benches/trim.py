#!/usr/bin/env python3
"""ASDM frequency and f2/f1 at the corner, with the codes trimmed at 1.8 V and 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter  # noqa: E402


def main():
    corner = converter.spice.Corner.from_environment()

    # a mismatch sample serves the ASDM frequency row alone, so its rings are not run
    if corner.mismatch:
        codes = converter.Trim(hys=converter.trim_hys(corner, corner.directory), r1=None)
    else:
        codes = converter.trim_part(corner, corner.directory)

    asdm = converter.asdm_run(corner.header.read_text(), corner.netlist,
                              corner.directory / "asdm_corner", corner.vdd, codes.hys)
    if asdm is None:
        raise converter.DeadCircuit("the ASDM does not oscillate at the corner with its trimmed code")
    converter.figure("hys_code", codes.hys)
    converter.figure("asdm_freq_mhz", asdm / 1e6)

    if codes.r1 is not None:
        f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
        converter.figure("r1_code", codes.r1)
        converter.figure("f2_f1_ratio", f2 / f1)
    converter.cost()


if __name__ == "__main__":
    main()
