#!/usr/bin/env python3
"""The ASDM over its hys codes at the trim point, on the schematic core with the drawn core's
measured wiring added to its nets, for design work before a layout is drawn again."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import characterise, converter, spice, trim  # noqa: E402

WORKERS = 3

# wiring of each net in fF, to ground, from the extraction of the drawn core with the feedback
# inverters on vfb; a cell used twice gets the mean of its instances
WIRING = {
    "hurla_asdm_core": {"a1p": 10.2, "a1n": 10.8, "a2p": 11.0, "a2n": 12.2, "sp": 15.6, "sn": 16.1,
                        "xp": 2.4, "xn": 1.4, "en": 14.8, "nbias": 22.1, "pwmp": 2.7, "pwmn": 2.7,
                        "fbp": 3.2, "fbn": 3.2, "vfb": 15.2, "hys_0": 7.1, "hys_1": 8.7, "hys_2": 8.7},
    "hurla_preamp": {"srcp": 9.0, "srcn": 9.05},
    "hurla_schmitt": {"srcp": 10.4, "srcn": 11.8, "src0p": 4.1, "src0n": 3.9, "src1p": 4.0, "src1n": 4.0,
                      "src2p": 4.6, "src2n": 4.5, "hys_b0": 8.3, "hys_b1": 10.1, "hys_b2": 9.9},
    "hurla_driver": {"mA": 2.9, "oA": 7.1, "xA": 8.2, "gAp": 6.6, "gAn": 7.0, "nA": 2.4, "qA": 1.0,
                     "mB": 3.6, "oB": 5.4, "xB": 10.3, "gBp": 6.6, "gBn": 6.8, "nB": 2.0, "qB": 2.0,
                     "en_b": 13.3},
}


def wired(text):
    """The core's schematic netlist with a wiring capacitor on every listed net of every cell."""
    for cell, nets in WIRING.items():
        pattern = re.compile(rf"^(\.subckt {cell}\b.*?)^(\.ends)", re.M | re.S)
        lines = "".join(f"cwire_{net} {net} vss {value}f\n" for net, value in nets.items())
        text, count = pattern.subn(lambda match: match.group(1) + lines + match.group(2), text)
        if count != 1:
            raise spice.SimulationError(f"the netlist has no single subcircuit {cell}")
    return text


def run(header, netlist, folder, code):
    asdm, loop = converter.asdm_loop(header, netlist, folder / f"loop_{code}", converter.TRIM_VDD, code,
                                     characterise.STAGE_VECTORS)
    if asdm is None:
        return None, None
    ramp = characterise.ramp_run(header, netlist, folder / f"ramp_{code}", code, characterise.PREAMP_VECTORS)
    return asdm, characterise.loop_breakdown(loop, ramp, converter.TRIM_VDD)


def main():
    corner = spice.Corner.from_environment()
    text = Path(corner.netlist).read_text()
    if "extracted by Magic" in text:
        raise spice.SimulationError("the core is extracted here; run this bench with --schematic")
    netlist = corner.directory / "core_wired.spice"
    netlist.write_text(wired(text))
    header = corner.header_at(vdd=converter.TRIM_VDD, temp=converter.TRIM_TEMP)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {code: pool.submit(run, header, netlist, corner.directory, code) for code in trim.CODES}
        results = {code: job.result() for code, job in runs.items()}
    live = {code: result for code, result in results.items() if result[0] is not None}
    if not live:
        raise converter.DeadCircuit("no hys code oscillates at the trim point")

    for code, (asdm, breakdown) in results.items():
        converter.figure(f"fc_code{code}_mhz", 0 if asdm is None else asdm / 1e6)
        if breakdown is not None:
            converter.figure(f"loop_delay_code{code}_ns", breakdown["loop_delay"])
    nearest = min(live, key=lambda code: abs(live[code][0] - trim.ASDM_TARGET_HZ))
    converter.figure("trim_code", nearest)
    for name, value in live[nearest][1].items():
        converter.figure(f"{name}_ns", value)
    converter.cost()


if __name__ == "__main__":
    main()
