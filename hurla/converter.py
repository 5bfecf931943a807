"""Testbench circuits around the HURLA blocks, the production trim and its measurements."""

import sys
from dataclasses import dataclass
from pathlib import Path


from . import measure, spice, trim

SOURCE_OHMS = 100.0
FILTER_OHMS = 20e3
SAMPLE_PERIOD = 10e-9
PHASE_STEPS = 30
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
CODES = range(8)

# readout load on each phase: one flop pin and 10 fF of route; stage 0 also clocks two 8-flop counters
PHASE_LOAD = "12f"
STAGE0_LOAD = "40f"

# run lengths of the trim sweeps
ASDM_SETTLE = 30e-9
ASDM_STOP = 150e-9
RING_SETTLE = 20e-9
RING_STOP = 50e-9

# a corner run must hold a few cycles of a 110 MHz ring at ss_cold, which also wakes slower
CORNER_RING_SETTLE = 40e-9
CORNER_RING_STOP = 90e-9

# ASDM periods used for ring means end this long before the run, so that a 110 MHz
# ring still has a rising edge after them
RING_MARGIN = 12e-9

# bands that tell a live converter from a dead one
ASDM_BAND = (30e6, 200e6)
RING_BAND = (60e6, 800e6)


class DeadCircuit(RuntimeError):
    pass


def bits(code, width=3):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def static_sources(prefix, nodes, code, vdd):
    return "".join(f"v{prefix}{node} {node} 0 dc {vdd * bit:g}\n"
                   for node, bit in zip(nodes, bits(code, len(nodes))))


def alter_code(prefix, nodes, code, vdd):
    return "".join(f"alter v{prefix}{node} dc={vdd * bit:g}\n"
                   for node, bit in zip(nodes, bits(code, len(nodes))))


HYS = ["hys_2", "hys_1", "hys_0"]
R1 = ["r1_2", "r1_1", "r1_0"]
FTEST = ["ftest_1", "ftest_0"]


def enable_source(vdd, events):
    """en through a real edge: events are (time, level) pairs after an initial low."""
    points = ["0 0"]
    for time, level in events:
        before = points[-1].split()[1]
        points.append(f"{time:.4g} {before}")
        points.append(f"{time + 100e-12:.4g} {vdd * level:g}")
    return f"ven en_source 0 pwl({' '.join(points)})\nren en_source en 100\n"


def phase_loads(prefix):
    lines = [f"cload_{prefix}_0 {prefix}_0 0 {STAGE0_LOAD}\n"]
    lines += [f"cload_{prefix}_{k} {prefix}_{k} 0 {PHASE_LOAD}\n" for k in range(1, 15)]
    return "".join(lines)


def phases(prefix):
    return " ".join(f"{prefix}_{k}" for k in range(15))


def input_sources(vdd, differential):
    common = vdd / 2
    return (f"vinp inp_source 0 dc {common + differential / 2:.6g}\n"
            f"vinn inn_source 0 dc {common - differential / 2:.6g}\n"
            f"rsinp inp_source inp {SOURCE_OHMS:g}\n"
            f"rsinn inn_source inn {SOURCE_OHMS:g}\n")


def supply(vdd):
    return f"vsupply vdd 0 dc {vdd:g}\n"


# circuits

def asdm_circuit(vdd, hys):
    """Bias and ASDM at zero input, loaded by the two VCO input networks."""
    return (supply(vdd) + input_sources(vdd, 0.0) + enable_source(vdd, [(1e-9, 1)])
            + static_sources("c", HYS, hys, vdd) + static_sources("c", R1, 4, vdd)
            + static_sources("c", FTEST, 0, vdd)
            + "xbias vdd 0 en nbias hurla_bias\n"
            + "xasdm vdd 0 inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm\n"
            + "xinputp vdd 0 pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrlp hurla_vco_input\n"
            + "xinputn vdd 0 pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrln hurla_vco_input\n")


def vco_circuit(vdd, r1, ftest, rings=("php", "phn")):
    """VCOs held by ftest, phases loaded as the readout loads them."""
    text = (supply(vdd) + enable_source(vdd, [(1e-9, 1)])
            + static_sources("c", R1, r1, vdd) + static_sources("c", FTEST, ftest, vdd)
            + "vpwm pwm 0 dc 0\n")
    for ring in rings:
        text += (f"xvco_{ring} vdd 0 pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0 {phases(ring)} hurla_vco\n"
                 + phase_loads(ring))
    return text


def converter_circuit(vdd, differential, hys, r1, enable_events=((1e-9, 1),)):
    return (supply(vdd) + input_sources(vdd, differential) + enable_source(vdd, enable_events)
            + static_sources("c", HYS, hys, vdd) + static_sources("c", R1, r1, vdd)
            + static_sources("c", FTEST, 0, vdd)
            + "xhurla vdd 0 inp inn en hys_2 hys_1 hys_0 r1_2 r1_1 r1_0 ftest_1 ftest_0 pwmp pwmn\n"
            + f"+ {phases('php')}\n+ {phases('phn')} hurla\n"
            + phase_loads("php") + phase_loads("phn"))


# measurements

def asdm_frequency(data, vdd, t_start):
    time, pwmp = data["time"], data["v(pwmp)"]
    keep = time >= t_start
    frequency = measure.frequency(time[keep], pwmp[keep], vdd / 2, min_cycles=5)
    if not ASDM_BAND[0] < frequency < ASDM_BAND[1]:
        raise DeadCircuit(f"ASDM at {frequency / 1e6:.1f} MHz, outside its band")
    return frequency


def asdm_edges(data, vdd, start, stop=None):
    """pwmp's rising edges from start to stop, ending early enough for a ring mean."""
    time = data["time"]
    end = time[-1] if stop is None else min(stop, time[-1])
    window = (time >= start) & (time <= end)
    edges = measure.crossings(time[window], data["v(pwmp)"][window], vdd / 2, "rise")
    return edges[edges <= end - RING_MARGIN]


def ring_frequency(data, node, vdd, t_start):
    time, phase = data["time"], data[f"v({node})"]
    keep = time >= t_start
    frequency = measure.frequency(time[keep], phase[keep], vdd / 2, min_cycles=3)
    if not RING_BAND[0] < frequency < RING_BAND[1]:
        raise DeadCircuit(f"ring {node} at {frequency / 1e6:.1f} MHz, outside its band")
    return frequency


# production trim

@dataclass
class Trim:
    hys: int
    r1: int


def asdm_sweep_control(vdd, codes, stop=ASDM_STOP):
    lines = ["save pwmp\n"]
    for code in codes:
        lines.append(alter_code("c", HYS, code, vdd))
        lines.append(f"tran 50p {stop:g}\nwrdata asdm_{code}.txt v(pwmp)\ndestroy all\n")
    return "".join(lines)


def vco_sweep_control(vdd, codes, rings=("php", "phn"), stop=RING_STOP):
    """f1 once, then f2 for each code: with M1 off no current flows in R1, so f1 is the same for every code."""
    lines = ["save " + " ".join(f"{ring}_0" for ring in rings) + "\n"]
    vectors = " ".join(f"v({ring}_0)" for ring in rings)
    run = f"tran 10p {stop:g}\nwrdata vco_{{name}}.txt {vectors}\ndestroy all\n"
    lines.append(alter_code("c", FTEST, 1, vdd) + run.format(name="f1"))
    lines.append(alter_code("c", FTEST, 2, vdd))
    for code in codes:
        lines.append(alter_code("c", R1, code, vdd) + run.format(name=f"f2_{code}"))
    return "".join(lines)


def trim_part(corner, folder):
    """Trim at the corner's process, 1.8 V and 27 C, as production test does.

    Ring P alone stands for both rings here: without mismatch they are equal,
    and the ratio that a part's rings reach is measured at the corner.
    """
    folder = Path(folder)
    header = corner.header_at(vdd=TRIM_VDD, temp=TRIM_TEMP)
    jobs = [
        (spice.deck("asdm trim", header, corner.netlist, asdm_circuit(TRIM_VDD, 4),
                    asdm_sweep_control(TRIM_VDD, CODES)), folder / "trim_asdm"),
        (spice.deck("vco trim", header, corner.netlist, vco_circuit(TRIM_VDD, 4, 1, ("php",)),
                    vco_sweep_control(TRIM_VDD, CODES, ("php",))), folder / "trim_vco"),
    ]
    spice.run_all(jobs, workers=2)

    asdm = {}
    for code in CODES:
        try:
            data = read(folder / "trim_asdm" / f"asdm_{code}.txt")
            asdm[code] = asdm_frequency(data, TRIM_VDD, ASDM_SETTLE)
        except (DeadCircuit, measure.MeasurementError):
            asdm[code] = None
    try:
        slow = ring_frequency(read(folder / "trim_vco" / "vco_f1.txt"), "php_0", TRIM_VDD, RING_SETTLE)
    except (DeadCircuit, measure.MeasurementError):
        slow = None
    f1, f2 = {}, {}
    for code in CODES:
        f1[code] = slow
        try:
            high = read(folder / "trim_vco" / f"vco_f2_{code}.txt")
            f2[code] = ring_frequency(high, "php_0", TRIM_VDD, RING_SETTLE)
        except (DeadCircuit, measure.MeasurementError):
            f2[code] = None
    hys = trim.pick_hys(asdm)
    r1 = trim.pick_r1(f1, f2)
    note(f"trim asdm MHz: {fmt(asdm)}")
    note(f"trim f1 MHz: {fmt({0: slow})}")
    note(f"trim f2 MHz: {fmt(f2)}")
    for name, choice in (("hys", hys), ("r1", r1)):
        if choice.end_code:
            note(f"trim took end code {choice.code} for {name}")
    return Trim(hys=hys.code, r1=r1.code)


def read(path):
    """A wrdata file that must exist: a missing one means the run broke, not a dead code."""
    if not Path(path).is_file():
        raise spice.SimulationError(f"missing {path}")
    return measure.read_wrdata(path)


def fmt(values):
    return " ".join(f"{code}:{'dead' if value is None else f'{value / 1e6:.1f}'}"
                    for code, value in values.items())


def ring_band_at_corner(corner, folder, r1):
    """f1 and f2 of both rings at the corner with the held r1 code."""
    folder = Path(folder)
    control = vco_sweep_control(corner.vdd, [r1], stop=CORNER_RING_STOP)
    spice.run(spice.deck("vco at corner", corner.header.read_text(), corner.netlist,
                         vco_circuit(corner.vdd, r1, 1), control), folder)
    low = read(folder / "vco_f1.txt")
    high = read(folder / f"vco_f2_{r1}.txt")
    f1 = {node: ring_frequency(low, node, corner.vdd, CORNER_RING_SETTLE) for node in ("php_0", "phn_0")}
    f2 = {node: ring_frequency(high, node, corner.vdd, CORNER_RING_SETTLE) for node in ("php_0", "phn_0")}
    return f1, f2


def frequency_gain(span, vdd):
    """fP - fN per volt of input: (f2 - f1) Rfb / (Vdd Rin'), Rin' with the source."""
    return span * FILTER_OHMS / (vdd * (FILTER_OHMS + SOURCE_OHMS))


def count_gain(span, vdd):
    """P minus N counts per sample and per volt."""
    return PHASE_STEPS * SAMPLE_PERIOD * frequency_gain(span, vdd)


def note(text):
    """Diagnostics go to stderr, so that stdout holds figures only."""
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
