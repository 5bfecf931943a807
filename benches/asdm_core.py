#!/usr/bin/env python3
"""Zero-input ASDM frequency of the drawn core in its loop, hys trimmed at 1.8 V and 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402

# the loop around the core has no layout, so these cells come from their schematics
SURROUNDINGS = ["hurla_bias", "hurla_filter", "hurla_vco_input"]


def main():
    corner = spice.Corner.from_environment()
    cells = corner.directory / "core_and_loop.spice"
    cells.write_text(f".include {corner.netlist}\n" + "".join(
        f".include {spice.ROOT / 'build' / 'xschem' / (cell + '.spice')}\n" for cell in SURROUNDINGS))
    corner.netlist = cells

    hys, _ = converter.trim_hys(corner, corner.directory)
    asdm = converter.asdm_run(corner.header.read_text(), corner.netlist, corner.directory / "asdm_corner",
                              corner.vdd, hys)
    if asdm is None:
        raise converter.DeadCircuit("the ASDM does not oscillate at the corner with its trimmed code")
    converter.figure("hys_code", hys)
    converter.figure("asdm_freq_mhz", asdm / 1e6)
    converter.cost()


if __name__ == "__main__":
    main()
