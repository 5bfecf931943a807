"""Waveform measurements shared by the HURLA benches."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A trace or file that cannot give the figure asked for."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: scale '{names[0]}' goes backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, names):
    """Event nodes of a VCD file (as ngspice's eprvcd writes it): for each of names, the
    instants of its changes in seconds and its level after each, 0.0, 1.0 or nan for an
    unknown or undriven level."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    scale = None
    codes = {}
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise MeasurementError(f"{path}: no $enddefinitions")
    for declaration in header.split("$end"):
        fields = declaration.split()
        if fields[:1] == ["$timescale"]:
            joined = "".join(fields[1:])
            number = joined.rstrip("munpfs")
            unit = joined[len(number):]
            if not number.isdigit() or unit not in VCD_UNITS:
                raise MeasurementError(f"{path}: timescale '{' '.join(fields[1:])}' not understood")
            scale = int(number) * VCD_UNITS[unit]
        elif fields[:1] == ["$var"]:
            if len(fields) != 5 or fields[2] != "1":
                raise MeasurementError(f"{path}: declaration '{' '.join(fields)}' is not a one-bit wire")
            codes[fields[3]] = fields[4]
    if scale is None:
        raise MeasurementError(f"{path}: no $timescale")
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasurementError(f"{path}: no node {', '.join(missing)}")
    changes = {name: ([], []) for name in codes.values()}
    levels = {"0": 0.0, "1": 1.0, "x": np.nan, "z": np.nan}
    now = None
    for token in body.split()[1:]:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise MeasurementError(f"{path}: time '{token}' not understood")
            instant = int(token[1:]) * scale
            if now is not None and instant < now:
                raise MeasurementError(f"{path}: time goes backwards at '{token}'")
            now = instant
            continue
        level, code = token[:1].lower(), token[1:]
        if level not in levels or code not in codes:
            raise MeasurementError(f"{path}: value '{token}' not understood")
        instants, values = changes[codes[code]]
        instants.append(0.0 if now is None else now)
        values.append(levels[level])
    result = {}
    for name in names:
        instants, values = changes[name]
        if not instants:
            raise MeasurementError(f"{path}: node {name} has no value")
        result[name] = (np.array(instants), np.array(values))
    return result


def event_levels(signal, instants):
    """The level of an event node read by read_vcd at each of instants; nan before its first
    value and where it is unknown."""
    times, values = signal
    index = np.searchsorted(times, instants, side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], np.nan)


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    return t, v


def _crossing_index(v, level, edge):
    """Index of the sample just before each crossing of level on the given edge."""
    before, after = v[:-1], v[1:]
    if edge == "rise":
        return np.nonzero((before < level) & (after >= level))[0]
    if edge == "fall":
        return np.nonzero((before > level) & (after <= level))[0]
    raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the given edge."""
    t, v = _trace(t, v)
    index = _crossing_index(v, level, edge)
    before, after = v[:-1], v[1:]
    share = (level - before[index]) / (after[index] - before[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, min_cycles=3):
    """Frequency over the whole cycles between the first and last rising crossing."""
    rises = crossings(t, v, level, "rise")
    cycles = len(rises) - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{max(cycles, 0)} whole cycles at {level}, at least {min_cycles} needed")
    return cycles / (rises[-1] - rises[0])


def duty_cycle(t, v, level, min_cycles=1):
    """Share of time above level, over the whole periods between rising crossings."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) - 1 < min_cycles:
        raise MeasurementError(f"{max(len(rises) - 1, 0)} whole periods at {level}, at least {min_cycles} needed")

    # first fall after each rise that opens a whole period
    after = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(after >= len(falls)) or np.any(falls[np.minimum(after, len(falls) - 1)] > rises[1:]):
        raise MeasurementError("a period without a falling crossing")
    high = falls[after] - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))


def crossing_slope(t, v, level=0.0, min_crossings=2):
    """Mean magnitude of the slope of v where it crosses level, both ways, from the two samples
    around each crossing."""
    t, v = _trace(t, v)
    index = np.concatenate([_crossing_index(v, level, edge) for edge in ("rise", "fall")])
    before, after = v[:-1], v[1:]
    if len(index) < min_crossings:
        raise MeasurementError(f"{len(index)} crossings of {level}, at least {min_crossings} needed")
    return float(np.mean(np.abs(after[index] - before[index]) / (t[index + 1] - t[index])))


def mean_frequency(t, v, level, t_start, t_stop):
    """Mean frequency between two instants, counting the part cycles at both ends.

    The phase is the count of rising crossings, interpolated linearly in time
    between them, so both instants must lie between two rising crossings.
    """
    if not t_stop > t_start:
        raise MeasurementError("the window must end after it starts")
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2 or t_start < rises[0] or t_stop > rises[-1]:
        raise MeasurementError("the window is not inside the rising crossings of the trace")
    phase = np.interp([t_start, t_stop], rises, np.arange(len(rises)))
    return float((phase[1] - phase[0]) / (t_stop - t_start))


def ring_phase(t, stages, level):
    """Ring phase in cycles at each stage crossing, from every stage of the ring.

    A ring of N inverting stages makes 2N crossings a cycle, one per stage and
    edge, so each crossing advances the phase by 1/(2N) of a cycle. Between
    crossings the phase is interpolated over a thirtieth of a cycle rather than
    a whole one, which is what lets a mean over a few ASDM periods resolve 0.01%.
    Returns the crossing times and the phase at each, in cycles from the first.
    """
    if len(stages) < 3:
        raise MeasurementError("a ring needs three or more stages")
    events = []
    for wave in stages:
        t_stage, v_stage = _trace(t, wave)
        events.append(crossings(t_stage, v_stage, level, "rise"))
        events.append(crossings(t_stage, v_stage, level, "fall"))
    events = np.sort(np.concatenate(events))
    return events, np.arange(len(events)) / (2 * len(stages))


def mean_ring_frequency(t, stages, level, t_start, t_stop):
    """Mean frequency of a ring between two instants, from all its stages."""
    if not t_stop > t_start:
        raise MeasurementError("the window must end after it starts")
    events, phase = ring_phase(t, stages, level)
    if len(events) < 2 * len(stages) or t_start < events[0] or t_stop > events[-1]:
        raise MeasurementError("the window is not inside the crossings of the ring")
    start, stop = np.interp([t_start, t_stop], events, phase)
    return float((stop - start) / (t_stop - t_start))


def fit_line(x, y):
    """Least-squares line through the points: slope, intercept."""
    x, y = _points(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def best_fit_error(x, y):
    """Largest absolute residual from the least-squares line."""
    x, y = _points(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept))))


def accumulated_slope(values, x=None):
    """Least-squares slope of the running sum of values, against x or the sample index.

    For readout samples this is the mean count per sample (or per unit of x),
    and it is far less sensitive to the ripple at the window's ends than a mean.
    """
    values = np.asarray(values, dtype=float)
    x = np.arange(len(values), dtype=float) if x is None else np.asarray(x, dtype=float)
    return fit_line(x, np.cumsum(values))[0]


def _points(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("x and y must be 1-D arrays of one length")
    if len(x) < 3 or np.ptp(x) == 0:
        raise MeasurementError("a line fit needs at least three points at two or more x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite point")
    return x, y


def two_levels(values):
    """The high and low levels of a two-level waveform, as the medians of the samples above and
    below the middle of its span."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasurementError("no samples")
    middle = (np.max(values) + np.min(values)) / 2
    high = values[values > middle]
    low = values[values <= middle]
    if len(high) < 10 or len(low) < 10:
        raise MeasurementError("waveform does not switch")
    return float(np.median(high)), float(np.median(low))
