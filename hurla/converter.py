"""Runs of the HURLA testbench circuits, the production trim and their measurements."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, spice, trim

TESTBENCHES = spice.ROOT / "benches" / "tb"
SOURCE_OHMS = 100.0
FILTER_OHMS = 40e3
SAMPLE_PERIOD = 10e-9
PHASE_STEPS = 30
TRIM_VDD = 1.8
TRIM_TEMP = 27.0

# Every run whose ring frequencies are compared steps at 10 ps at most, because 20 ps reads
# the rings 0.1 to 0.4% slow, unequally, and the span f2 - f1 0.65% low. The ASDM alone is
# converged at 20 ps (0.01%), and so are figures that compare a ring only with itself
# (wake-up) or hardly depend on its frequency (power). The study is in the README.
STEP = 10e-12
COARSE_STEP = 20e-12

# Run lengths of the trim and corner runs, from their measured settling. At tt a ring
# settles to 0.01% within 25 ns at f1 and 15 ns at f2, and each run then needs three
# whole cycles; the corner runs allow for the 110 MHz f1 of ss_cold, which wakes slower.
# An ASDM run must give four whole periods at the slowest code of the ss trim point
# (about 45 MHz), or a slow code reads as dead.
ASDM_SETTLE = 30e-9
ASDM_STOP = 130e-9
RING_RUNS = {1: (25e-9, 55e-9), 2: (15e-9, 32e-9)}
CORNER_RING_RUNS = {1: (40e-9, 90e-9), 2: (25e-9, 55e-9)}

# ASDM periods used for ring means end this long before the run, so that every stage
# of a 110 MHz ring still crosses after them
RING_MARGIN = 3e-9

# bands that tell a live converter from a dead one
ASDM_BAND = (30e6, 200e6)
RING_BAND = (60e6, 800e6)

RINGS = ("php_0", "phn_0")
STAGES = 15


def phases(node):
    """Every stage of the ring whose stage 0 is node, as wrdata vectors."""
    ring = node.rsplit("_", 1)[0]
    return [f"v({ring}_{stage})" for stage in range(STAGES)]


class DeadCircuit(RuntimeError):
    pass


def circuit(name, **params):
    """A testbench circuit of benches/tb, with its parameters set."""
    text = f".include {TESTBENCHES / (name + '.cir')}\n"
    if params:
        text += ".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()) + "\n"
    return text


def simulate(title, header, netlist, text, vectors, stop, folder, extra="", step=STEP, events=()):
    """One transient of a testbench circuit, its vectors written to out.txt and read back.
    Event nodes named in events are written to events.vcd and come back as e(name), each
    the instants of its changes and its levels (measure.read_vcd)."""
    nodes = " ".join(_saved(vector) for vector in vectors)
    control = (f"save {nodes}\n{extra}tran {step:g} {stop:g}\n"
               f"wrdata out.txt {' '.join(vectors)}\n")
    if events:
        control += f"eprvcd {' '.join(events)} > events.vcd\n"
    spice.run(spice.deck(title, header, netlist, text, control), folder)
    data = read(Path(folder) / "out.txt")
    if events:
        signals = measure.read_vcd(Path(folder) / "events.vcd", events)
        data.update({f"e({name})": signal for name, signal in signals.items()})
    return data


def simulate_all(header, netlist, jobs, workers, step=STEP, events=()):
    """simulate() for each (title, text, vectors, stop, folder) of jobs, in that order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(simulate, title, header, netlist, text, vectors, stop, folder, step=step,
                            events=events)
                for title, text, vectors, stop, folder in jobs]
        return [run.result() for run in runs]


def _saved(vector):
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    if vector.startswith("i(") and vector.endswith(")"):
        return vector[2:-1] + "#branch"
    raise ValueError(f"cannot save {vector}")


def read(path):
    """A wrdata file that must exist: a missing one means the run broke, not a dead code."""
    if not Path(path).is_file():
        raise spice.SimulationError(f"missing {path}")
    return measure.read_wrdata(path)


# measurements

def asdm_frequency(data, vdd, t_start):
    time, pwmp = data["time"], data["v(pwmp)"]
    keep = time >= t_start
    frequency = measure.frequency(time[keep], pwmp[keep], vdd / 2, min_cycles=4)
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


def ring_mean(data, node, vdd, start, stop):
    """Mean frequency of the ring of node between two instants, from all its stages."""
    return measure.mean_ring_frequency(data["time"], [data[vector] for vector in phases(node)],
                                       vdd / 2, start, stop)


def ring_frequency(data, node, vdd, t_start):
    time, phase = data["time"], data[f"v({node})"]
    keep = time >= t_start
    frequency = measure.frequency(time[keep], phase[keep], vdd / 2, min_cycles=3)
    if not RING_BAND[0] < frequency < RING_BAND[1]:
        raise DeadCircuit(f"ring {node} at {frequency / 1e6:.1f} MHz, outside its band")
    return frequency


def supply_current(data, vector, start):
    """Mean current that a supply source delivers from start to the end of the run; the source's
    current flows out of its positive node, so ngspice reads it negative."""
    time = data["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"no samples of {vector} after {start * 1e9:g} ns")
    return -np.trapezoid(data[vector][keep], time[keep]) / (time[keep][-1] - time[keep][0])


# ASDM and ring runs

def asdm_run(header, netlist, folder, vdd, hys):
    """Zero-input ASDM frequency at a hys code, None where the loop does not oscillate."""
    return asdm_loop(header, netlist, folder, vdd, hys)[0]


def asdm_loop(header, netlist, folder, vdd, hys, vectors=()):
    """The run of asdm_run with more vectors saved: its frequency or None, and its vectors."""
    saved = list(dict.fromkeys(["v(pwmp)", *vectors]))
    data = simulate(f"asdm at hys {hys}", header, netlist, circuit("asdm", hys=hys),
                    saved, ASDM_STOP, folder, step=COARSE_STEP)
    try:
        return asdm_frequency(data, vdd, ASDM_SETTLE), data
    except (DeadCircuit, measure.MeasurementError):
        return None, data


def ring_run(header, netlist, folder, vdd, r1, ftest, runs=RING_RUNS):
    """Ring P held by ftest, standing for both rings: its frequency, None where it does not run."""
    settle, stop = runs[ftest]
    data = simulate(f"ring at r1 {r1} ftest {ftest}", header, netlist, circuit("vco", r1=r1, ftest=ftest),
                    ["v(php_0)"], stop, folder)
    try:
        return ring_frequency(data, "php_0", vdd, settle)
    except (DeadCircuit, measure.MeasurementError):
        return None


# production trim

@dataclass
class Trim:
    hys: int
    r1: int
    asdm_hz: dict = field(default_factory=dict)


def trim_part(corner, folder):
    """Trim at the corner's process, 1.8 V and 27 C, as production test does.

    Both codes are monotonic, so each is searched rather than swept.
    """
    folder = Path(folder)
    hys, asdm = trim_hys(corner, folder)
    header = corner.header_at(vdd=TRIM_VDD, temp=TRIM_TEMP)
    slow = ring_run(header, corner.netlist, folder / "trim_f1", TRIM_VDD, 4, 1)
    if slow is None:
        raise DeadCircuit("the ring does not run at f1")
    fast = trim.search(lambda code: ring_run(header, corner.netlist, folder / f"trim_f2_{code}", TRIM_VDD,
                                             code, 2),
                       trim.RATIO_TARGET * slow)

    r1 = trim.pick_r1({code: slow for code in fast}, fast)
    note(f"trim f1 MHz: {slow / 1e6:.1f}")
    note(f"trim f2 MHz: {fmt(fast)}")
    if r1.end_code:
        note(f"trim took end code {r1.code} for r1")
    return Trim(hys=hys, r1=r1.code, asdm_hz=asdm)


def trim_hys(corner, folder):
    """The hys code of the production trim, searched at the corner's process, 1.8 V and 27 C,
    and the ASDM frequency at each code the search ran, None where the loop did not oscillate."""
    header = corner.header_at(vdd=TRIM_VDD, temp=TRIM_TEMP)
    asdm = trim.search(lambda code: asdm_run(header, corner.netlist, Path(folder) / f"trim_asdm_{code}",
                                             TRIM_VDD, code), trim.ASDM_TARGET_HZ)
    hys = trim.pick_hys(asdm)
    note(f"trim asdm MHz: {fmt(asdm)}")
    if hys.end_code:
        note(f"trim took end code {hys.code} for hys")
    return hys.code, asdm


def fmt(values):
    return " ".join(f"{code}:{'dead' if value is None else f'{value / 1e6:.1f}'}"
                    for code, value in sorted(values.items()))


def ring_band_at_corner(corner, folder, r1):
    """f1 and f2 at the corner with the held r1 code."""
    header = corner.header.read_text()
    band = []
    for name, ftest in (("f1", 1), ("f2", 2)):
        frequency = ring_run(header, corner.netlist, Path(folder) / name, corner.vdd, r1, ftest,
                             CORNER_RING_RUNS)
        if frequency is None:
            raise DeadCircuit(f"the ring does not run at {name}")
        band.append(frequency)
    return band


def frequency_gain(span, reference):
    """fP - fN per volt of input: (f2 - f1) Rfb / (Vfb Rin'), with Vfb the feedback rail, the
    level the feedback outputs switch to, and Rin' the input resistor with the source."""
    return span * FILTER_OHMS / (reference * (FILTER_OHMS + SOURCE_OHMS))


def count_gain(span, reference):
    """P minus N counts per sample and per volt."""
    return PHASE_STEPS * SAMPLE_PERIOD * frequency_gain(span, reference)


def mean_level(data, vector, start):
    """Time average of a node from start to the end of the run."""
    time = data["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"no samples of {vector} after {start * 1e9:g} ns")
    return float(np.trapezoid(data[vector][keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def note(text):
    """Diagnostics go to stderr, so that stdout holds figures only."""
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cost():
    """The CPU time of this bench's ngspice runs, as a figure for the cost table."""
    note(f"{spice.CPU.runs} ngspice runs, {spice.CPU.seconds:.1f} s of CPU")
    figure("cpu_s", spice.CPU.seconds)
