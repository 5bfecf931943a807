#!/usr/bin/env python3
"""Supply power at zero and at full-scale input, the larger."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402

# the bias starts with en: vfb comes within 0.2% of its level about 190 ns after en at tt and
# 320 ns at ss_cold, where it is within 0.7% at 300 ns
SETTLE = 300e-9
STOP = 500e-9


def main():
    corner = spice.Corner.from_environment()
    codes = converter.trim_part(corner, corner.directory)

    levels = {"zero": 0.0, "full": 0.5}
    jobs = [(f"power at {name} input", converter.circuit("converter", diff=level, hys=codes.hys, r1=codes.r1),
             ["v(pwmp)", "v(php_0)", "v(phn_0)", "i(vsupply)"], STOP, corner.directory / name)
            for name, level in levels.items()]
    results = converter.simulate_all(corner.header.read_text(), corner.netlist, jobs, len(jobs),
                                     step=converter.COARSE_STEP)

    powers = []
    for name, data in zip(levels, results):
        converter.asdm_frequency(data, corner.vdd, SETTLE)
        for node in converter.RINGS:
            converter.ring_frequency(data, node, corner.vdd, SETTLE)
        current = converter.supply_current(data, "i(vsupply)", SETTLE)
        powers.append(current * corner.vdd)
        converter.note(f"{name}: {current * 1e6:.1f} uA")
    converter.figure("power_mw", max(powers) * 1e3)
    converter.cost()


if __name__ == "__main__":
    main()
