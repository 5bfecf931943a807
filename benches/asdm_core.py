#!/usr/bin/env python3
"""Zero-input ASDM frequency of the drawn core in its loop, hys trimmed at 1.8 V and 27 C."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hurla import converter, measure, spice, trim  # noqa: E402


def circuit(vdd, hys):
    """Bias, core and filter at zero input, each output loaded by its VCO input network."""
    return (converter.supply(vdd) + converter.input_sources(vdd, 0.0)
            + converter.enable_source(vdd, [(1e-9, 1)])
            + converter.static_sources("c", converter.HYS, hys, vdd)
            + converter.static_sources("c", converter.R1, 4, vdd)
            + converter.static_sources("c", converter.FTEST, 0, vdd)
            + "xbias vdd 0 en nbias hurla_bias\n"
            + "xcore vdd 0 xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm_core\n"
            + "xfilter inp inn pwmp pwmn xp xn 0 hurla_filter\n"
            + "xinputp vdd 0 pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrlp hurla_vco_input\n"
            + "xinputn vdd 0 pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrln hurla_vco_input\n")


# the loop around the core stays schematic: it has no layout yet
SURROUNDINGS = ["hurla_bias", "hurla_filter", "hurla_vco_input"]

# Runs are longer than the converter trim's, so that a loop near 40 MHz still gives the
# five cycles that a frequency needs and reads as slow rather than dead.
STOP = 250e-9


def deck(title, header, netlist, text, control):
    """A deck on the netlist that signoff hands over, with no hand-written level of its own."""
    around = "".join(f".include {spice.ROOT / 'build' / 'xschem' / (cell + '.spice')}\n"
                     for cell in SURROUNDINGS)
    return (f"{title}\n{header}\n.include {netlist}\n{around}{text}\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{control}\necho hurla_run_complete\nquit\n.endc\n.end\n")


def main():
    corner = spice.Corner.from_environment()

    # trim at the corner's process
    folder = corner.directory / "trim_core"
    header = corner.header_at(vdd=converter.TRIM_VDD, temp=converter.TRIM_TEMP)
    spice.run(deck("core trim", header, corner.netlist, circuit(converter.TRIM_VDD, 4),
                   converter.asdm_sweep_control(converter.TRIM_VDD, converter.CODES, stop=STOP)), folder)
    swept = {}
    for code in converter.CODES:
        try:
            data = converter.read(folder / f"asdm_{code}.txt")
            swept[code] = converter.asdm_frequency(data, converter.TRIM_VDD, converter.ASDM_SETTLE)
        except (converter.DeadCircuit, measure.MeasurementError):
            swept[code] = None
    converter.note(f"trim asdm MHz: {converter.fmt(swept)}")
    choice = trim.pick_hys(swept)
    if choice.end_code:
        converter.note(f"trim took end code {choice.code} for hys")

    # held code at the corner
    folder = corner.directory / "core_corner"
    control = f"save pwmp\ntran 50p {STOP:g}\nwrdata asdm.txt v(pwmp)\n"
    spice.run(deck("core at corner", corner.header.read_text(), corner.netlist,
                   circuit(corner.vdd, choice.code), control), folder)
    frequency = converter.asdm_frequency(converter.read(folder / "asdm.txt"), corner.vdd,
                                         converter.ASDM_SETTLE)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    converter.note(f"ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")
    converter.figure("hys_code", choice.code)
    converter.figure("asdm_freq_mhz", frequency / 1e6)


if __name__ == "__main__":
    main()
