import numpy as np
import pytest

from hurla import characterise
from hurla.measure import MeasurementError

VDD = 1.8
EDGE = 1e-9

# made-up closed loop: stage shares in ns before pwmp falls and before it rises
FALL_SHARES = (0.30, 0.20, 0.15, 0.10)
RISE_SHARES = (0.35, 0.25, 0.12, 0.40)
TRIPS = (0.02, -0.03)
PREAMP_LEVELS = {"fall": (0.05, 0.3), "rise": (-0.04, -0.2)}
PERIOD = 12e-9
UP_CROSSINGS = 32e-9 + PERIOD * np.arange(8)
DOWN_CROSSINGS = UP_CROSSINGS + PERIOD / 2


def switching(rises, falls, rise_level, fall_level, low, high):
    """Breakpoints of a wave with 1 ns edges through rise_level at rises and fall_level at falls."""
    points = [(0.0, low if min(rises) < min(falls) else high)]
    for instant in rises:
        start = instant - EDGE * (rise_level - low) / (high - low)
        points += [(start, low), (start + EDGE, high)]
    for instant in falls:
        start = instant - EDGE * (high - fall_level) / (high - low)
        points += [(start, high), (start + EDGE, low)]
    return sorted(points)


def sampled(waves, stop, step=5e-12):
    """Every wave on one time grid that holds all breakpoints, so crossings are exact."""
    breakpoints = [t for points in waves.values() for t, _ in points]
    time = np.unique(np.concatenate([np.arange(0, stop, step), breakpoints]))
    return time, {name: np.interp(time, *zip(*points)) for name, points in waves.items()}


def loop_data(schmitt=True, invert_a1=False, a1_stops=None):
    offsets = np.cumsum((0,) + FALL_SHARES) * 1e-9, np.cumsum((0,) + RISE_SHARES) * 1e-9
    nodes = {"xasdm.x": 0.1, "xasdm.xcore.a1": 0.5, "xasdm.xcore.a2": 1.0, "xasdm.xcore.s": 1.5}
    levels = [TRIPS, (PREAMP_LEVELS["fall"][0], PREAMP_LEVELS["rise"][0]),
              (PREAMP_LEVELS["fall"][1], PREAMP_LEVELS["rise"][1]), (0.0, 0.0)]
    waves = {}
    for stage, ((node, swing), (up, down)) in enumerate(zip(nodes.items(), levels)):
        waves[node] = switching(UP_CROSSINGS + offsets[0][stage], DOWN_CROSSINGS + offsets[1][stage],
                                up, down, -swing, swing)
    waves["pwmp"] = switching(DOWN_CROSSINGS + offsets[1][-1], UP_CROSSINGS + offsets[0][-1], VDD / 2, VDD / 2,
                              0.0, VDD)
    time, values = sampled(waves, 140e-9)
    if invert_a1:
        values["xasdm.xcore.a1"] = -values["xasdm.xcore.a1"]
    if a1_stops is not None:
        values["xasdm.xcore.a1"][time > a1_stops] = values["xasdm.xcore.a1"][time <= a1_stops][-1]
    if not schmitt:
        values["xasdm.xcore.s"] = np.full_like(time, 1.5)

    data = {"time": time, "v(pwmp)": values.pop("pwmp")}
    for node, difference in values.items():
        data[f"v({node}p)"] = VDD / 2 + difference / 2
        data[f"v({node}n)"] = VDD / 2 - difference / 2
    return data


def test_stage_delays_of_each_edge():
    shares = characterise.stage_delays(loop_data(), VDD, TRIPS, PREAMP_LEVELS)
    for edge, expected in (("fall", FALL_SHARES), ("rise", RISE_SHARES)):
        found = [shares[edge][stage] for stage in characterise.STAGES]
        assert found == pytest.approx([1e-9 * value for value in expected], abs=1e-15)


def test_stage_delays_add_up_to_the_loop_delay():
    data = loop_data()
    delays, _ = characterise.loop_delays(data, VDD, TRIPS)
    shares = characterise.stage_delays(data, VDD, TRIPS, PREAMP_LEVELS)
    assert delays["fall"] == pytest.approx(1e-9 * sum(FALL_SHARES), abs=1e-15)
    assert delays["rise"] == pytest.approx(1e-9 * sum(RISE_SHARES), abs=1e-15)
    for edge in ("fall", "rise"):
        assert sum(shares[edge].values()) == pytest.approx(delays[edge], abs=1e-15)


def test_stage_delays_refuse_a_schmitt_that_does_not_switch():
    with pytest.raises(MeasurementError):
        characterise.stage_delays(loop_data(schmitt=False), VDD, TRIPS, PREAMP_LEVELS)


def test_stage_delays_refuse_an_inverted_preamplifier():
    with pytest.raises(MeasurementError):
        characterise.stage_delays(loop_data(invert_a1=True), VDD, TRIPS, PREAMP_LEVELS)


def test_stage_delays_refuse_a_crossing_from_an_earlier_half_period():
    with pytest.raises(MeasurementError):
        characterise.stage_delays(loop_data(a1_stops=70e-9), VDD, TRIPS, PREAMP_LEVELS)


def test_stage_delays_follow_the_preamplifier_levels():
    # a1 rises at 1 V/ns and a2 at 2 V/ns, so the fall's levels moved to the rise's
    # take a1's crossing 90 ps and a2's 250 ps earlier
    swapped = {"fall": PREAMP_LEVELS["rise"], "rise": PREAMP_LEVELS["rise"]}
    shares = characterise.stage_delays(loop_data(), VDD, TRIPS, swapped)
    found = [shares["fall"][stage] for stage in characterise.STAGES]
    assert found == pytest.approx([0.21e-9, 0.04e-9, 0.40e-9, 0.10e-9], abs=1e-15)


def test_stage_delays_refuse_a_missing_vector():
    data = loop_data()
    del data["v(xasdm.xcore.sn)"]
    with pytest.raises(MeasurementError):
        characterise.stage_delays(data, VDD, TRIPS, PREAMP_LEVELS)


def test_stage_delays_refuse_a_still_pwm():
    data = loop_data()
    data["v(pwmp)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError):
        characterise.stage_delays(data, VDD, TRIPS, PREAMP_LEVELS)


# Schmitt output: +-0.6 V, rising at 2 V/ns and falling at 1 V/ns once settled, and at 10 V/ns before

SCHMITT_SWING = 0.6


def schmitt_data():
    points, level, now = [(0.0, -SCHMITT_SWING)], -SCHMITT_SWING, 0.0
    while now < 140e-9:
        if now < characterise.LOOP_SETTLE - 6e-9:
            slope = 10.0
        else:
            slope = 2.0 if level < 0 else 1.0
        now += 5e-9
        points.append((now, level))
        level = -level
        now += 1e-9 * 2 * SCHMITT_SWING / slope
        points.append((now, level))
    time, values = sampled({"s": points}, 140e-9)
    return {"time": time, "v(xasdm.xcore.sp)": VDD / 2 + values["s"] / 2,
            "v(xasdm.xcore.sn)": VDD / 2 - values["s"] / 2}


def test_schmitt_slope_of_both_directions_after_settling():
    assert characterise.schmitt_slope(schmitt_data()) == pytest.approx(1.5, rel=1e-6)


def test_schmitt_slope_counts_the_settling_only_when_asked():
    assert characterise.schmitt_slope(schmitt_data(), settle=0) > 2.0


def test_schmitt_slope_refuses_a_missing_vector():
    data = schmitt_data()
    del data["v(xasdm.xcore.sn)"]
    with pytest.raises(MeasurementError):
        characterise.schmitt_slope(data)


def test_schmitt_slope_refuses_an_output_that_does_not_switch():
    data = schmitt_data()
    data["v(xasdm.xcore.sp)"] = data["v(xasdm.xcore.sn)"] + 0.3
    with pytest.raises(MeasurementError):
        characterise.schmitt_slope(data)


def test_hysteresis_time_from_the_period_and_the_loop_delay():
    assert characterise.hysteresis_time(80e6, 1.5e-9) == pytest.approx(3.25e-9, rel=1e-12)


# slow ramp: a1 = 5 x + 10 mV and a2 = 20 x - 50 mV, trips at +20 and -30 mV

def ramp_data(switches=1):
    start, length, span = characterise.RAMP_START, characterise.RAMP_TIME, characterise.RAMP_SPAN
    ramp = [(0.0, -span / 2), (start, -span / 2), (start + length, span / 2), (start + 2 * length, -span / 2)]
    up = start + length * (TRIPS[0] + span / 2) / span
    down = start + length + length * (span / 2 - TRIPS[1]) / span
    falls, rises = [up], [down]
    if switches == 2:
        falls, rises = [up, up + 20e-9], [up + 10e-9, down]
    pwmp = switching(rises, falls, VDD / 2, VDD / 2, 0.0, VDD) if switches else [(0.0, VDD), (1e-6, VDD)]
    time, values = sampled({"ramp": ramp, "pwmp": pwmp}, start + 2 * length)
    data = {"time": time, "v(ramp)": values["ramp"], "v(pwmp)": values["pwmp"]}
    for node, gain, offset in (("a1", 5.0, 0.01), ("a2", 20.0, -0.05)):
        data[f"v(xcore.{node}p)"] = VDD / 2 + (gain * values["ramp"] + offset) / 2
        data[f"v(xcore.{node}n)"] = VDD / 2 - (gain * values["ramp"] + offset) / 2
    return data


def test_preamp_levels_at_each_trip():
    data = ramp_data()
    assert characterise.trip_points(data, VDD) == pytest.approx(TRIPS, abs=1e-12)
    levels = characterise.preamp_trips(data, VDD)
    assert levels["fall"] == pytest.approx((0.11, 0.35), abs=1e-9)
    assert levels["rise"] == pytest.approx((-0.14, -0.65), abs=1e-9)


@pytest.mark.parametrize("switches", [0, 2])
def test_preamp_levels_need_one_switch_each_way(switches):
    with pytest.raises(MeasurementError):
        characterise.preamp_trips(ramp_data(switches), VDD)


def test_preamp_levels_need_both_preamplifiers():
    data = ramp_data()
    del data["v(xcore.a2p)"]
    with pytest.raises(MeasurementError):
        characterise.preamp_trips(data, VDD)


# operating point

GOOD_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\n"
            "tail_vdsat 0.120\npre1_source 0.350\npre2_source 0.300\nschmitt_source 0.250\n")


def test_headroom_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    assert characterise.read_headroom(tmp_path) == pytest.approx({"pre1": 0.23, "pre2": 0.18, "schmitt": 0.13})


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("No. of Data Rows", "Note: Transient op started\nNote: Transient op finished successfully\n"
                                         "No. of Data Rows"),
    GOOD_LOG.replace("No. of Data Rows : 1\n", ""),
    GOOD_LOG.replace("schmitt_source 0.250\n", ""),
    GOOD_LOG.replace("tail_vdsat 0.120", "tail_vdsat nan"),
])
def test_headroom_refuses_a_bad_operating_point(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        characterise.read_headroom(tmp_path)


@pytest.mark.parametrize("netlist, node", [
    ("* hurla_asdm_core, extracted by Magic\n", "xcore.xpre2_srcn"),
    ("* hurla_asdm_core\n", "xcore.xpre2.srcn"),
])
def test_headroom_probes_the_core_it_is_given(tmp_path, monkeypatch, netlist, node):
    decks = []

    def run(text, folder):
        decks.append(text)
        (folder / "run.log").parent.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(GOOD_LOG)

    monkeypatch.setattr(characterise.spice, "run", run)
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    assert characterise.headroom("* header\n", cells, tmp_path / "op", 4)["pre2"] == pytest.approx(0.18)
    assert f"v({node})" in decks[0]
    assert f"{characterise.BIAS_DIODE}[vdsat]" in decks[0]
    assert "\nop\n" in decks[0]
