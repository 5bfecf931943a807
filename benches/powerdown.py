#!/usr/bin/env python3
"""Power-down current: from the operating point with en low, and after a run and a real stop."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, spice  # noqa: E402

STOP_AT = 201e-9
END = 801e-9
WINDOW = 200e-9

# leakage hardly moves with the codes, so the middle ones serve and no trim is run
HYS = 4
R1 = 4


def main():
    corner = spice.Corner.from_environment()
    folder = corner.directory / "powerdown"
    data = converter.simulate("power-down", corner.header.read_text(), corner.netlist,
                              converter.circuit("converter", hys=HYS, r1=R1, toff=STOP_AT),
                              ["v(pwmp)", "v(php_0)", "v(phn_0)", "i(vsupply)"], END, folder,
                              extra="op\nwrdata operating.txt i(vsupply)\ndestroy all\n",
                              step=converter.COARSE_STEP)
    operating = converter.read(folder / "operating.txt")
    idle_operating = -float(operating["i(vsupply)"][0])

    # the loop is checked only while en is high: after the stop pwm floats towards Vdd/2 and
    # can cross it once, long after its last period
    time = data["time"]
    running = (time > 50e-9) & (time < STOP_AT)
    converter.asdm_frequency({"time": time[running], "v(pwmp)": data["v(pwmp)"][running]}, corner.vdd, 50e-9)
    for node in converter.RINGS:
        converter.ring_frequency({"time": time[running], f"v({node})": data[f"v({node})"][running]},
                                 node, corner.vdd, 50e-9)
    idle_stopped = converter.supply_current(data, "i(vsupply)", END - WINDOW)

    converter.note(f"idle from the operating point {idle_operating * 1e6:.3f} uA, "
                   f"after a stop {idle_stopped * 1e6:.3f} uA")
    converter.figure("idle_ua", max(idle_operating, idle_stopped) * 1e6)
    converter.figure("idle_stopped_ua", idle_stopped * 1e6)
    converter.cost()


if __name__ == "__main__":
    main()
