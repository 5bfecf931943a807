#!/usr/bin/env python3
"""Supply power of each block at zero input, with the codes trimmed at 1.8 V and 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402

# the bias starts with en: vfb comes within 0.2% of its level about 190 ns after en at tt and
# 320 ns at ss_cold, where it is within 0.7% at 300 ns
SETTLE = 300e-9
STOP = 500e-9
SUPPLIES = {"bias": "vbias", "asdm": "vasdm", "vco_input": "vinput", "rings": "vring"}


def main():
    corner = spice.Corner.from_environment()
    codes = converter.trim_part(corner, corner.directory)

    currents = [f"i({source})" for source in SUPPLIES.values()]
    data = converter.simulate("power split at zero input", corner.header.read_text(), corner.netlist,
                              converter.circuit("converter_split", diff=0.0, hys=codes.hys, r1=codes.r1),
                              ["v(pwmp)", "v(php_0)", "v(phn_0)"] + currents, STOP, corner.directory / "split",
                              step=converter.COARSE_STEP)

    # a dead loop or ring would read as a low power
    converter.asdm_frequency(data, corner.vdd, SETTLE)
    for node in converter.RINGS:
        converter.ring_frequency(data, node, corner.vdd, SETTLE)

    total = 0.0
    for block, source in SUPPLIES.items():
        current = converter.supply_current(data, f"i({source})", SETTLE)
        converter.figure(f"{block}_uw", current * corner.vdd * 1e6)
        total += current * corner.vdd
    converter.figure("hys_code", codes.hys)
    converter.figure("r1_code", codes.r1)
    converter.figure("total_mw", total * 1e3)
    converter.cost()


if __name__ == "__main__":
    main()
