"""Block runs at a corner, with the held codes, that give the converter model its parameters."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import converter, measure, model, spice

BOLTZMANN = 1.380649e-23
STAGES_PER_CYCLE = 30

# closed loop at zero input, and the Schmitt's trips from a slow ramp (1.5 mV/ns) of the core
LOOP_SETTLE = 30e-9
LOOP_STOP = 130e-9
RAMP_SPAN = 0.3
RAMP_TIME = 200e-9
RAMP_START = 20e-9

# the core's stages: both preamplifiers on the ramp, and every stage in the closed loop
PREAMP_VECTORS = ["v(xcore.a1p)", "v(xcore.a1n)", "v(xcore.a2p)", "v(xcore.a2n)"]
SCHMITT_VECTORS = ["v(xasdm.xcore.sp)", "v(xasdm.xcore.sn)"]
STAGE_VECTORS = ["v(pwmp)", "v(xasdm.xp)", "v(xasdm.xn)", "v(xasdm.xcore.a1p)", "v(xasdm.xcore.a1n)",
                 "v(xasdm.xcore.a2p)", "v(xasdm.xcore.a2n)", *SCHMITT_VECTORS]
STAGES = ("pre1", "pre2", "schmitt", "driver")

# the driver's feedback outputs into the filter, on the vfb rail
FEEDBACK_VECTORS = ["v(xasdm.fbp)", "v(xasdm.fbn)"]

# headroom of the differential pairs' tails
HEADROOM_STAGES = ("pre1", "pre2", "schmitt")
BIAS_DIODE = "@m.xbias.xmnd1.msky130_fd_pr__nfet_01v8"

# filter step
STEP_AT = 5e-9
STEP_STOP = 400e-9

# ring control: PWM at 25 MHz, so the node settles in each 20 ns half period
CONTROL_PWM = 25e6
CONTROL_FALL_AT = 22e-9
CONTROL_RISE_AT = 42e-9
CONTROL_STOP = 62e-9

# noise: comparator over the preamplifiers' whole band, ring bias in the converter's band
COMPARATOR_BAND = (1e3, 1e10)
RING_BAND = (1e5, 2e6)


def loop_run(header, netlist, folder, codes):
    return converter.simulate("loop at zero input", header, netlist,
                              converter.circuit("asdm", hys=codes.hys, r1=codes.r1),
                              ["v(pwmp)", "v(pwmn)", "v(xasdm.xp)", "v(xasdm.xn)", *FEEDBACK_VECTORS], LOOP_STOP,
                              folder,
                              step=converter.COARSE_STEP)


def ramp_run(header, netlist, folder, hys, vectors=()):
    return converter.simulate("core ramp", header, netlist,
                              converter.circuit("core_ramp", hys=hys, rampstart=RAMP_START, ramptime=RAMP_TIME,
                                                rampspan=RAMP_SPAN),
                              ["v(pwmp)", "v(ramp)", *vectors], RAMP_START + 2 * RAMP_TIME, folder,
                              step=converter.COARSE_STEP)


def filter_run(header, netlist, folder):
    return converter.simulate("filter step", header, netlist, converter.circuit("filter", tstep=STEP_AT),
                              ["v(xp)"], STEP_STOP, folder, step=100e-12)


def control_run(header, netlist, folder, r1):
    return converter.simulate("ring control", header, netlist,
                              converter.circuit("vco", r1=r1, ftest=0, fpwm=CONTROL_PWM),
                              ["v(xvcop.ctrl)"], CONTROL_STOP, folder, step=converter.COARSE_STEP)


def ramp_switches(data, vdd):
    """The instants at which pwmp falls and rises on the slow ramp."""
    time, pwmp = data["time"], data["v(pwmp)"]
    keep = time > RAMP_START
    falls = measure.crossings(time[keep], pwmp[keep], vdd / 2, "fall")
    rises = measure.crossings(time[keep], pwmp[keep], vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1:
        raise measure.MeasurementError(f"ramp gave {len(falls)} falls and {len(rises)} rises of pwmp")
    return falls[0], rises[0]


def trip_points(data, vdd):
    """Differential input at which pwmp switches on the slow ramp: up trip, down trip."""
    return tuple(float(np.interp(instant, data["time"], data["v(ramp)"])) for instant in ramp_switches(data, vdd))


def preamp_trips(data, vdd, core="xcore"):
    """a1 and a2, both differential, at the instants pwmp falls and rises on the slow ramp."""
    time = data["time"]
    found = {}
    for edge, instant in zip(("fall", "rise"), ramp_switches(data, vdd)):
        found[edge] = tuple(float(np.interp(instant, time, differential(data, f"{core}.{node}")))
                            for node in ("a1", "a2"))
    return found


def differential(data, node):
    """v(nodep) - v(noden) of a run's vectors."""
    names = [f"v({node}p)", f"v({node}n)"]
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasurementError(f"the run saved no {' '.join(missing)}")
    return data[names[0]] - data[names[1]]


def loop_delays(data, vdd, trips, settle=LOOP_SETTLE):
    """Mean time from the filter node crossing each trip point to pwmp crossing Vdd/2."""
    time = data["time"]
    keep = time >= settle
    time = time[keep]
    pwmp = data["v(pwmp)"][keep]
    difference = data["v(xasdm.xp)"][keep] - data["v(xasdm.xn)"][keep]
    delays = {}
    for name, edge, level, cross in (("fall", "fall", trips[0], "rise"), ("rise", "rise", trips[1], "fall")):
        switches = measure.crossings(time, pwmp, vdd / 2, edge)
        trips_at = measure.crossings(time, difference, level, cross)
        found = [switch - trips_at[trips_at < switch][-1] for switch in switches
                 if np.any(trips_at < switch)]
        if len(found) < 2:
            raise measure.MeasurementError(f"too few loop edges for the {name} delay")
        delays[name] = float(np.mean(found))
    return delays, difference


def stage_delays(data, vdd, trips, preamp_levels, settle=LOOP_SETTLE):
    """Each stage's share of the loop delay, for pwmp falling and for pwmp rising.

    A stage hands an edge on where its output crosses, in the edge's direction, the level it
    had when pwmp switched on the slow ramp: the filter node its trip, a1 and a2 their levels
    at that trip, and the Schmitt's output zero. The last such crossing before each edge of
    pwmp counts, and it must come after the edge before, or it belongs to another half period.
    The edges are those of loop_delays, so the four shares add up to its delays.
    """
    time = data["time"]
    keep = time >= settle
    time = time[keep]
    pwmp = data["v(pwmp)"][keep]
    nodes = {"filter node": differential(data, "xasdm.x")[keep],
             "a1": differential(data, "xasdm.xcore.a1")[keep],
             "a2": differential(data, "xasdm.xcore.a2")[keep],
             "Schmitt output": differential(data, "xasdm.xcore.s")[keep]}
    edges = np.sort(np.concatenate([measure.crossings(time, pwmp, vdd / 2, edge) for edge in ("rise", "fall")]))
    totals, _ = loop_delays(data, vdd, trips, settle)

    shares = {}
    for edge, cross, trip in (("fall", "rise", trips[0]), ("rise", "fall", trips[1])):
        levels = (trip, *preamp_levels[edge], 0.0)
        instants = {name: measure.crossings(time, node, level, cross)
                    for (name, node), level in zip(nodes.items(), levels)}
        rows = []
        for switch in measure.crossings(time, pwmp, vdd / 2, edge):
            if not np.any(instants["filter node"] < switch):
                continue
            earlier = edges[edges < switch]
            since = earlier[-1] if len(earlier) else -np.inf
            chain = []
            for name, found in instants.items():
                before = found[found < switch]
                if not len(before) or before[-1] <= since:
                    raise measure.MeasurementError(
                        f"no {name} crossing in the half period before pwmp's {edge} at {switch * 1e9:.3f} ns")
                chain.append(before[-1])
            rows.append(np.diff(chain + [switch]))
        mean = np.mean(rows, axis=0)
        if abs(mean.sum() - totals[edge]) > 1e-15:
            raise measure.MeasurementError(f"stage delays of the {edge} add up to {mean.sum() * 1e9:.4f} ns, "
                                           f"the loop delay is {totals[edge] * 1e9:.4f} ns")
        shares[edge] = {stage: float(value) for stage, value in zip(STAGES, mean)}
    return shares


def loop_breakdown(loop, ramp, vdd):
    """td and each stage's share of it in ns, as means of both edges, with the driver's edges apart."""
    trips = trip_points(ramp, vdd)
    delays, _ = loop_delays(loop, vdd, trips)
    shares = stage_delays(loop, vdd, trips, preamp_trips(ramp, vdd))
    figures = {"loop_delay": (delays["fall"] + delays["rise"]) / 2}
    for stage in STAGES:
        figures[f"delay_{stage}"] = (shares["fall"][stage] + shares["rise"][stage]) / 2
    figures["delay_driver_fall"] = shares["fall"]["driver"]
    figures["delay_driver_rise"] = shares["rise"]["driver"]
    return {name: 1e9 * value for name, value in figures.items()}


def schmitt_slope(data, settle=LOOP_SETTLE):
    """Slope of the Schmitt's output sp - sn where it crosses zero in the closed loop, in V/ns,
    as the mean magnitude over both directions. A code at the Schmitt's fold crosses at the
    pace of its input, a regenerating one faster."""
    time = data["time"]
    keep = time >= settle
    return 1e-9 * measure.crossing_slope(time[keep], differential(data, "xasdm.xcore.s")[keep])


def hysteresis_time(frequency, delay):
    """The part of the half period that the hysteresis sets, 1/(2 fc) - 2 td."""
    return 1 / (2 * frequency) - 2 * delay


def filter_weights(data, vdd):
    """tau from the step's 63% point, and the weights of input and feedback in x."""
    time, xp = data["time"], data["v(xp)"]
    start = float(np.interp(STEP_AT, time, xp))
    final = float(xp[-1])
    feedback_weight = (final - start) / vdd
    crossing = measure.crossings(time, xp, start + (1 - math.exp(-1)) * (final - start), "rise")
    if len(crossing) != 1 or not 0.3 < feedback_weight < 0.7:
        raise measure.MeasurementError("filter step did not settle to one level")
    return float(crossing[0] - STEP_AT - 50e-12), 1 - feedback_weight, feedback_weight


def control_times(data):
    """Rising and falling time constants of the ring control node, from 10 to 90%."""
    time, ctrl = data["time"], data["v(xvcop.ctrl)"]
    high = float(np.interp(CONTROL_FALL_AT - 0.1e-9, time, ctrl))
    low = float(np.interp(CONTROL_RISE_AT - 0.1e-9, time, ctrl))
    span = high - low
    if span <= 0.05:
        raise measure.MeasurementError(f"ring control moves only {span:.3f} V")
    result = {}
    for name, start, edge, first, last in (("fall", CONTROL_FALL_AT, "fall", 0.9, 0.1),
                                           ("rise", CONTROL_RISE_AT, "rise", 0.1, 0.9)):
        window = time >= start
        a = measure.crossings(time[window], ctrl[window], low + first * span, edge)
        b = measure.crossings(time[window], ctrl[window], low + last * span, edge)
        if not len(a) or not len(b):
            raise measure.MeasurementError(f"ring control {name} does not settle")
        result[name] = float(b[0] - a[0]) / math.log(9)
    return result["rise"], result["fall"]


# noise, from .noise of the blocks' own devices at their operating points

def comparator_noise(header, netlist, folder, hys):
    """rms noise of the two preamplifiers, referred to the differential filter node."""
    control = (f"noise v(xcore.a2p,xcore.a2n) vramp dec 20 {COMPARATOR_BAND[0]:g} {COMPARATOR_BAND[1]:g}\n"
               "setplot noise1\nlet gain = onoise_spectrum[0] / inoise_spectrum[0]\n"
               "setplot noise2\necho noise_out $&onoise_total\nlet g = noise1.gain\necho noise_gain $&g\n")
    text = converter.circuit("core_ramp", hys=hys, rampspan=0, en0=1)
    spice.run(spice.deck("comparator noise", header, netlist, text, control, solver=None), folder)
    values = echoed(folder, ("noise_out", "noise_gain"))
    if values["noise_gain"] <= 1:
        raise measure.MeasurementError(f"preamplifier gain {values['noise_gain']:.3f} at the balance point")
    return values["noise_out"] / values["noise_gain"]


RING_BIAS_DEVICES = ("xmpenb", "xmnenb", "xmpd", "xmpoff", "xmgen_en", "xmgen")


def ring_bias_cell(netlist):
    """The ring's bias devices, cut from its netlist into a cell of their own."""
    lines = Path(netlist).read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt hurla_ring ")), None)
    if start is None:
        raise measure.MeasurementError(f"no hurla_ring in {netlist}")
    kept, keep = [], False
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("+"):
            if keep:
                kept.append(line)
            continue
        keep = line.split()[0].lower() in RING_BIAS_DEVICES if line.strip() else False
        if keep:
            kept.append(line)
    found = {line.split()[0].lower() for line in kept if not line.startswith("+")}
    if found != set(RING_BIAS_DEVICES):
        raise measure.MeasurementError(f"ring bias devices missing from the netlist: {set(RING_BIAS_DEVICES) - found}")
    return ".subckt hurla_ring_bias vdd vss ctrl en\n" + "\n".join(kept) + "\n.ends\n"


def ring_noise(header, netlist, folder, r1, ftest):
    """Relative frequency noise of a ring, one-sided, 1/Hz, averaged over the converter's band.

    Every starving PMOS mirrors pbias and every starving NMOS takes its gate from ctrl, so
    the noise of the input network and of the ring's own bias devices moves all stages at
    once. Half of each period is set by each side, so dF/F = (gm/I|n dVctrl - gm/I|p dVpbias) / 2,
    with gm/I of the ctrl-gated mirror device and of the pbias diode at the operating point.
    Two noiseless controlled sources form that sum, so the part that pbias takes from ctrl
    adds coherently. The stages' own starving devices, which average over 30 of them, are
    left out."""
    pdiode = "@m.xbias.xmpd.msky130_fd_pr__pfet_01v8"
    nmirror = "@m.xbias.xmgen.msky130_fd_pr__nfet_01v8"
    text = (ring_bias_cell(netlist) + converter.circuit("ring_bias", r1=r1, ftest=ftest)
            + "ectrl fm_sum fm_mid ctrl 0 1\nepbias fm_mid 0 xbias.pbias 0 -1\n")
    control = (f"op\nlet ratio_n = {nmirror}[gm] / abs({nmirror}[id])\n"
               f"let ratio_p = {pdiode}[gm] / abs({pdiode}[id])\n"
               "echo ratio_n $&ratio_n\necho ratio_p $&ratio_p\n"
               "alter ectrl gain = $&ratio_n\nalter epbias gain = -$&ratio_p\n"
               f"noise v(fm_sum) vpwm lin 200 {RING_BAND[0]:g} {RING_BAND[1]:g}\n"
               "setplot noise1\nlet density = mean(onoise_spectrum * onoise_spectrum) / 4\n"
               "echo density $&density\n")
    spice.run(spice.deck(f"ring noise at ftest {ftest}", header, netlist, text, control, solver=None), folder)
    values = echoed(folder, ("ratio_n", "ratio_p", "density"))
    if not 1 < values["ratio_n"] < 40 or not 1 < values["ratio_p"] < 40:
        raise measure.MeasurementError(f"ring bias gm/I of {values['ratio_n']:.2f} and {values['ratio_p']:.2f}")
    if "Transient op started" in (Path(folder) / "run.log").read_text(errors="replace"):
        raise measure.MeasurementError("ring bias operating point not found")
    return values["density"]


def reference_noise(header, netlist, folder):
    """Noise of the feedback rail vfb relative to its level: the one-sided density in 1/Hz,
    averaged over the converter's band, and the frequency where the density falls to half of
    that. Both feedback outputs take their high level from vfb, so its noise in the band scales
    the fed-back signal, and its noise near the ASDM frequency is mixed down by the PWM; the
    rail's decoupling ends the flat part well below the ASDM frequency."""
    control = ("op\nlet rail = v(vfb)\necho rail $&rail\n"
               f"noise v(vfb) iprobe lin 200 {RING_BAND[0]:g} {RING_BAND[1]:g}\n"
               "setplot noise1\nlet density = mean(onoise_spectrum * onoise_spectrum)\n"
               "echo density $&density\n"
               f"noise v(vfb) iprobe dec 50 {RING_BAND[1]:g} 1g\n"
               "setplot noise3\nlet half = noise1.density / 2\nlet k = 0\nlet corner = 0\n"
               "while k < length(onoise_spectrum)\n"
               "  if onoise_spectrum[k] * onoise_spectrum[k] < half\n"
               "    let corner = frequency[k]\n    break\n  end\n  let k = k + 1\nend\n"
               "echo corner $&corner\n")
    text = converter.circuit("bias")
    spice.run(spice.deck("feedback rail noise", header, netlist, text, control, solver=None), folder)
    values = echoed(folder, ("rail", "density", "corner"))
    if "Transient op started" in (Path(folder) / "run.log").read_text(errors="replace"):
        raise measure.MeasurementError("bias operating point not found")
    if not 0.5 < values["rail"] < 2.0:
        raise measure.MeasurementError(f"vfb at {values['rail']:.3f} V")
    if not RING_BAND[1] < values["corner"] < 1e9:
        raise measure.MeasurementError(f"rail noise has no corner between {RING_BAND[1]:g} Hz and 1 GHz")
    return values["density"] / values["rail"] ** 2, values["corner"]


def headroom(header, netlist, folder, hys):
    """Each differential pair's source node above its tail's Vdsat, at the core's balanced
    operating point.

    The extracted core renames its devices, so the Vdsat is read from the bias diode, which is
    the tails' device at the same gate voltage and current density.
    """
    extracted = "extracted by Magic" in Path(netlist).read_text(errors="replace")
    control = f"op\nlet tail_vdsat = {BIAS_DIODE}[vdsat]\necho tail_vdsat $&tail_vdsat\n"
    for stage in HEADROOM_STAGES:
        node = f"xcore.x{stage}_srcn" if extracted else f"xcore.x{stage}.srcn"
        control += f"let {stage}_source = v({node})\necho {stage}_source $&{stage}_source\n"
    text = converter.circuit("core_ramp", hys=hys, rampspan=0, en0=1)
    spice.run(spice.deck("core operating point", header, netlist, text, control), folder)
    return read_headroom(folder)


def read_headroom(folder):
    log = (Path(folder) / "run.log").read_text(errors="replace")

    # a failed operating point silently becomes a transient one, so only a direct solution counts
    if "Transient op started" in log or "No. of Data Rows : 1" not in log:
        raise measure.MeasurementError(f"no converged operating point in {folder}")
    values = echoed(folder, ("tail_vdsat", *(f"{stage}_source" for stage in HEADROOM_STAGES)))
    return {stage: values[f"{stage}_source"] - values["tail_vdsat"] for stage in HEADROOM_STAGES}


def echoed(folder, names):
    """Values that a run echoed as 'name value' lines; every one must be there and finite."""
    values = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in names:
            values[fields[0]] = float(fields[1])
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise measure.MeasurementError(f"run in {folder} printed no {' '.join(missing)}")
    return values


# the model's parameters at the corner

def trimmed_parameters(corner):
    """The part trimmed at the corner's process, its rings' band with the held r1 code, and
    the model parameters of block runs at the corner with the held codes."""
    if corner.mismatch:
        raise spice.SimulationError("the model takes its parameters from the nominal blocks")
    codes = converter.trim_part(corner, corner.directory)
    f1, f2 = converter.ring_band_at_corner(corner, corner.directory / "vco_corner", codes.r1)
    parameters_, details = parameters(corner, corner.directory / "blocks", codes, f1, f2)
    converter.note("model parameters: " + parameters_.report())
    return codes, parameters_, details


def parameters(corner, folder, codes, f1, f2, workers=3, noise=True):
    """Block runs at the corner with the held codes, and the model parameters they give.

    noise=False leaves out the .noise runs, for figures that are means over many periods."""
    folder = Path(folder)
    header = corner.header.read_text()
    netlist = corner.netlist
    vdd = corner.vdd
    with ThreadPoolExecutor(max_workers=workers) as pool:
        loop = pool.submit(loop_run, header, netlist, folder / "loop", codes)
        ramp = pool.submit(ramp_run, header, netlist, folder / "ramp", codes.hys)
        step = pool.submit(filter_run, header, netlist, folder / "filter")
        control = pool.submit(control_run, header, netlist, folder / "control", codes.r1)
        if noise:
            comparator = pool.submit(comparator_noise, header, netlist, folder / "comparator_noise", codes.hys)
            slow_noise = pool.submit(ring_noise, header, netlist, folder / "ring_noise_f1", codes.r1, 1)
            fast_noise = pool.submit(ring_noise, header, netlist, folder / "ring_noise_f2", codes.r1, 2)
            rail_noise = pool.submit(reference_noise, header, netlist, folder / "reference_noise")
        loop, ramp, step, control = loop.result(), ramp.result(), step.result(), control.result()
        if noise:
            comparator, slow_noise, fast_noise = comparator.result(), slow_noise.result(), fast_noise.result()
            rail_noise, rail_corner = rail_noise.result()
        else:
            comparator = slow_noise = fast_noise = rail_noise = 0.0
            rail_corner = 1e9

    fc = converter.asdm_frequency(loop, vdd, LOOP_SETTLE)
    trips = trip_points(ramp, vdd)
    delays, difference = loop_delays(loop, vdd, trips)
    settled = loop["time"] >= LOOP_SETTLE
    fbp_high, fbp_low = measure.two_levels(loop["v(xasdm.fbp)"][settled])
    fbn_high, fbn_low = measure.two_levels(loop["v(xasdm.fbn)"][settled])
    tau, input_weight, feedback_weight = filter_weights(step, vdd)
    rise, fall = control_times(control)

    # the filter's own kT/C on both sides joins the preamplifiers' noise at each decision
    capacitance = tau / (input_weight * feedback_weight * (2 * converter.FILTER_OHMS + converter.SOURCE_OHMS))
    kelvin = corner.temp + 273.15
    decision_noise = math.sqrt(comparator ** 2 + 2 * BOLTZMANN * kelvin / capacitance) if noise else 0.0

    # white FM of each ring, which spends about half its time at each end of its band
    frequency_noise = (slow_noise * f1 ** 2 + fast_noise * f2 ** 2) / 2

    found = model.Parameters(
        vdd=vdd, tau=tau, input_weight=input_weight, feedback_weight=feedback_weight,
        trip_up=trips[0], trip_down=trips[1], delay_fall=delays["fall"], delay_rise=delays["rise"],
        fbp_high=fbp_high, fbp_low=fbp_low, fbn_high=fbn_high, fbn_low=fbn_low,
        comparator_noise=decision_noise, reference_noise=rail_noise, reference_corner=rail_corner,
        f1_p=f1, f2_p=f2, rise_p=rise, fall_p=fall, noise_p=frequency_noise,
        f1_n=f1, f2_n=f2, rise_n=rise, fall_n=fall, noise_n=frequency_noise)
    details = {"fc_hz": fc, "filter_swing_v": float(np.ptp(difference)), "preamp_noise_v": comparator,
               "capacitance_f": capacitance, "relative_fm_f1": slow_noise, "relative_fm_f2": fast_noise,
               "reference_noise": rail_noise, "reference_corner_hz": rail_corner}
    return found, details
