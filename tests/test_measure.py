from pathlib import Path

import numpy as np
import pytest

from hurla import measure
from hurla.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def sine(f, cycles=20.3, points_per_cycle=200, phase=0.1):
    t = np.linspace(0, cycles / f, int(cycles * points_per_cycle) + 1)
    return t, np.sin(2 * np.pi * (f * t - phase))


def pulse(f, duty, cycles=10, points_per_cycle=400):
    t = np.linspace(0, cycles / f, cycles * points_per_cycle + 1)
    fraction = (f * t + 0.37) % 1.0
    return t, np.where(fraction < duty, 1.8, 0.0)


# wrdata reading

def test_read_wrdata_case():
    # ngspice PULSE(0 1.8 1n 100p 100p 1.1n 4n) as v(a), and v(b) = -v(a)
    data = measure.read_wrdata(CASES / "pulse_250mhz.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert len(data["time"]) == 152
    assert np.allclose(data["v(b)"], -data["v(a)"])
    assert measure.frequency(data["time"], data["v(a)"], 0.9) == pytest.approx(250e6, rel=1e-9)
    assert measure.duty_cycle(data["time"], data["v(a)"], 0.9) == pytest.approx(0.30, abs=1e-6)
    assert measure.duty_cycle(data["time"], data["v(b)"], -0.9) == pytest.approx(0.70, abs=1e-6)


@pytest.mark.parametrize("read, text", [(measure.read_wrdata, text) for text in [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 abc\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 1e-9 1\n 0 1\n",
    " time time\n 0 1\n",
]] + [(lambda path: measure.read_vcd(path, ["a"]), text) for text in [
    "",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n",
    "$var wire 1 ! a $end\n$enddefinitions $end\n#0\n0!\n",
    "$timescale 1 fortnight $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#0\n0!\n",
    "$timescale 1 fs $end\n$var wire 8 ! a $end\n$enddefinitions $end\n#0\nb0!\n",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#0\n0?\n",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#0\n2!\n",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#5\n0!\n#4\n1!\n",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n#1.5\n0!\n",
    "$timescale 1 fs $end\n$var wire 1 ! b $end\n$enddefinitions $end\n#0\n0!\n",
    "$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n",
]])
def test_readers_reject_bad_files(tmp_path, read, text):
    path = tmp_path / "bad"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt")


# Crossings and frequency

def test_crossings_rise_and_fall():
    f = 137e6
    t, v = sine(f)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert rises[:3] == pytest.approx(np.array([0.1, 1.1, 2.1]) / f, rel=1e-4)
    assert falls[:3] == pytest.approx(np.array([0.6, 1.6, 2.6]) / f, rel=1e-4)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "both")


def test_frequency():
    for f in (200e6, 401.7e6):
        t, v = sine(f)
        assert measure.frequency(t, v, 0.0) == pytest.approx(f, rel=1e-6)


def test_frequency_dead_trace():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.full_like(t, 0.9), 0.9)
    t, v = sine(200e6, cycles=2.5)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.0, min_cycles=3)


def test_duty_cycle_both_ways():
    for duty in (0.3, 0.7):
        t, v = pulse(80e6, duty)
        assert measure.duty_cycle(t, v, 0.9) == pytest.approx(duty, abs=2e-3)


def test_duty_cycle_dead_trace():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, np.zeros_like(t), 0.9)


def trapezoid(rise, fall, period=12e-9, cycles=6, step=1e-12):
    """Wave between -0.4 and 0.4 V with linear edges of the given lengths."""
    t = np.arange(0, cycles * period, step)
    corners = []
    for k in range(cycles):
        start = k * period + 1e-9
        corners += [(start, -0.4), (start + rise, 0.4), (start + period / 2, 0.4), (start + period / 2 + fall, -0.4)]
    return t, np.interp(t, *zip(*corners))


def test_crossing_slope_of_known_edges():
    # 0.8 V in 0.5 ns up and in 2 ns down: 1.6 and 0.4 V/ns, averaged
    t, v = trapezoid(0.5e-9, 2e-9)
    assert measure.crossing_slope(t, v) == pytest.approx(1.0e9, rel=1e-3)
    t, v = trapezoid(2e-9, 2e-9)
    assert measure.crossing_slope(t, v, level=0.2) == pytest.approx(0.4e9, rel=1e-3)


def test_crossing_slope_needs_crossings():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.crossing_slope(t, np.zeros_like(t) + 0.1)
    with pytest.raises(MeasurementError):
        measure.crossing_slope(t, np.linspace(-1, 1, 1001))


def test_mean_frequency_counts_part_cycles():
    # 200 MHz up to the rising crossing at 10 ns, then 400 MHz
    t = np.linspace(0, 40e-9, 40001)
    phase = np.where(t < 10e-9, 200e6 * t, 2.0 + 400e6 * (t - 10e-9))
    v = np.sin(2 * np.pi * (phase - 0.25)) + 0.0
    t_start, t_stop = 3.1e-9, 27.35e-9
    cycles = 200e6 * (10e-9 - t_start) + 400e6 * (t_stop - 10e-9)
    expected = cycles / (t_stop - t_start)
    assert measure.mean_frequency(t, v, 0.0, t_start, t_stop) == pytest.approx(expected, rel=1e-4)


def test_mean_frequency_window_outside_trace():
    t, v = sine(300e6, cycles=10)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(t, v, 0.0, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(t, v, 0.0, 10e-9, 5e-9)


# Line fits

def test_fit_line_sign():
    x = np.linspace(-0.5, 0.5, 9)
    for slope in (33.0, -33.0):
        assert measure.fit_line(x, slope * x + 7.0) == pytest.approx((slope, 7.0))


def test_best_fit_error_largest_residual_either_sign():
    x = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    # residuals orthogonal to 1 and x, so the fitted line stays 3x + 1
    residual = (x**2 - 2) + 0.5 * (x**3 - 3.4 * x)
    assert np.max(np.abs(residual)) == pytest.approx(2.6)
    for sign in (1, -1):
        y = 3 * x + 1 + sign * residual
        assert measure.best_fit_error(x, y) == pytest.approx(2.6)
        assert measure.best_fit_error(x[::-1], y[::-1]) == pytest.approx(2.6)


def test_fit_needs_points():
    with pytest.raises(MeasurementError):
        measure.fit_line([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.fit_line([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def test_accumulated_slope():
    ripple = np.tile([9.0, -4.0, -5.0], 40)
    for mean in (17.0, -23.0):
        counts = mean + ripple
        assert measure.accumulated_slope(counts) == pytest.approx(mean, abs=0.05)
        time = 10e-9 * np.arange(len(counts))
        assert measure.accumulated_slope(counts, time) == pytest.approx(mean / 10e-9, rel=5e-3)


# ring phase from every stage

def ring(phase, stages=15):
    """Stage k of an inverting ring is high for half a cycle from k / (2N) of a cycle."""
    return [np.where(((phase - k / (2 * stages)) % 1.0) < 0.5, 1.8, 0.0) for k in range(stages)]


def stepped_phase(t, f1, f2, t_step):
    return np.where(t < t_step, f1 * t, f1 * t_step + f2 * (t - t_step))


def test_ring_mean_over_a_frequency_step():
    t = np.linspace(0, 100e-9, 400001)
    phase = stepped_phase(t, 200e6, 400e6, 43.21e-9)
    stages = ring(phase)
    start, stop = 20.123e-9, 44.0e-9
    exact = (np.interp(stop, t, phase) - np.interp(start, t, phase)) / (stop - start)
    assert measure.mean_ring_frequency(t, stages, 0.9, start, stop) == pytest.approx(exact, rel=2e-4)
    # stage 0 alone misreads the same window by far more
    assert abs(measure.mean_frequency(t, stages[0], 0.9, start, stop) / exact - 1) > 2e-3


def test_ring_mean_is_the_frequency_not_its_double():
    t = np.linspace(0, 50e-9, 200001)
    stages = ring(300e6 * t)
    assert measure.mean_ring_frequency(t, stages, 0.9, 10e-9, 40e-9) == pytest.approx(300e6, rel=1e-4)
    events, phase = measure.ring_phase(t, stages, 0.9)
    assert np.diff(phase)[0] == pytest.approx(1 / 30)
    assert np.allclose(np.diff(events), 1 / 300e6 / 30, rtol=1e-3)


def test_ring_mean_refuses_a_window_outside_the_trace():
    t = np.linspace(0, 50e-9, 20001)
    stages = ring(300e6 * t)
    with pytest.raises(MeasurementError):
        measure.mean_ring_frequency(t, stages, 0.9, 10e-9, 60e-9)
    with pytest.raises(MeasurementError):
        measure.mean_ring_frequency(t, stages, 0.9, 20e-9, 10e-9)


def test_ring_mean_refuses_garbled_stages():
    t = np.linspace(0, 50e-9, 20001)
    stages = ring(300e6 * t)
    with pytest.raises(MeasurementError):
        measure.mean_ring_frequency(t, stages[:2], 0.9, 10e-9, 40e-9)
    stages[3] = stages[3][:-5]
    with pytest.raises(MeasurementError):
        measure.mean_ring_frequency(t, stages, 0.9, 10e-9, 40e-9)
    flat = [np.zeros_like(t) for _ in range(15)]
    with pytest.raises(MeasurementError):
        measure.mean_ring_frequency(t, flat, 0.9, 10e-9, 40e-9)


# event nodes as ngspice's eprvcd writes them: dq0 unknown until just after the first clk edge
READOUT_VCD = """$date written for the project's tests $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! dclock $end
$var wire 1 " dq0 $end
$var wire 1 # dvalid $end
$enddefinitions $end
$dumpvars
0!
x"
0#
$end
#5000000
1!
#5010000
1"
1#
#10000000
0!
#15000000
1!
#15010000
0"
"""


def test_read_vcd_case(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(READOUT_VCD)
    signals = measure.read_vcd(path, ["dq0", "dvalid", "dclock"])
    times, levels = signals["dq0"]
    assert times == pytest.approx([0.0, 5.01e-9, 15.01e-9])
    assert np.isnan(levels[0]) and list(levels[1:]) == [1.0, 0.0]
    instants = np.array([-1e-9, 1e-9, 7e-9, 12e-9, 20e-9])
    read = measure.event_levels(signals["dq0"], instants)
    assert np.isnan(read[:2]).all() and list(read[2:]) == [1.0, 1.0, 0.0]
    assert list(measure.event_levels(signals["dclock"], np.array([4e-9, 6e-9, 11e-9]))) == [0.0, 1.0, 0.0]


def test_read_vcd_timescale_in_picoseconds(tmp_path):
    path = tmp_path / "ps.vcd"
    path.write_text("$timescale 10 ps $end\n$var wire 1 ! a $end\n$enddefinitions $end\n"
                    "$dumpvars\n0!\n$end\n#3\n1!\n")
    times, levels = measure.read_vcd(path, ["a"])["a"]
    assert times == pytest.approx([0.0, 30e-12]) and list(levels) == [0.0, 1.0]


def test_read_vcd_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_vcd(tmp_path / "none.vcd", ["a"])


# two-level waveforms

def test_two_levels_reads_each_level_of_a_pulse():
    t, v = pulse(80e6, 0.3)
    levels = measure.two_levels(0.2 + 1.05 * v / 1.8)
    assert levels == pytest.approx((1.25, 0.2))


def test_two_levels_with_a_short_high_phase_or_in_the_other_order():
    t, v = pulse(80e6, 0.1)
    assert measure.two_levels(v) == pytest.approx((1.8, 0.0))
    assert measure.two_levels(1.8 - v) == pytest.approx((1.8, 0.0))


@pytest.mark.parametrize("values", [[], np.full(500, 1.2), np.r_[np.zeros(500), [1.0] * 5]])
def test_two_levels_needs_a_switching_waveform(values):
    with pytest.raises(MeasurementError):
        measure.two_levels(values)
