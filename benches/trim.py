#!/usr/bin/env python3
"""ASDM frequency and f2/f1 at the corner, with the codes trimmed at 1.8 V and 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402


def main():
    corner = spice.Corner.from_environment()
    codes = converter.trim_part(corner, corner.directory)

    folder = corner.directory / "asdm_corner"
    control = f"save pwmp\ntran 50p {converter.ASDM_STOP:g}\nwrdata asdm.txt v(pwmp)\n"
    spice.run(spice.deck("asdm at corner", corner.header.read_text(), corner.netlist,
                         converter.asdm_circuit(corner.vdd, codes.hys), control), folder)
    data = converter.read(folder / "asdm.txt")
    asdm = converter.asdm_frequency(data, corner.vdd, converter.ASDM_SETTLE)

    f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
    ratios = [f2[node] / f1[node] for node in f1]
    worst = max(ratios, key=lambda ratio: abs(ratio - 2.0))

    converter.figure("hys_code", codes.hys)
    converter.figure("r1_code", codes.r1)
    converter.figure("asdm_freq_mhz", asdm / 1e6)
    converter.figure("f2_f1_ratio", worst)


if __name__ == "__main__":
    main()
