import numpy as np
import pytest

from hurla import converter, measure, spice

HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def corner(tmp_path, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner("tt", "tt", 1.8, 27.0, path, netlist, tmp_path)


def test_header_moves_supply_and_temperature_only(tmp_path):
    text = corner(tmp_path).header_at(vdd=1.62, temp=-40)
    assert ".param vdd=1.62\n" in text
    assert ".temp -40\n" in text
    assert ".option seed=1\n" in text
    assert "1.8" not in text


def test_header_without_vdd_line_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner(tmp_path, "* tt\n.temp 27\n").header_at(vdd=1.62)


def test_environment_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment()


def divider(control):
    return (f"divider\nv1 a 0 dc 1.8\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\n"
            f"{control}\necho hurla_run_complete\nquit\n.endc\n.end\n")


def test_clean_run_passes(tmp_path):
    spice.run(divider("op\nprint v(b)"), tmp_path / "run")
    assert "v(b) = 1.35" in (tmp_path / "run" / "run.log").read_text()


def test_error_in_log_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(divider("op\nprint v(nowhere)\nmeas tran x find v(b) at=1n"), tmp_path / "run")


def test_unfinished_run_fails(tmp_path):
    deck = divider("op").replace("echo hurla_run_complete\n", "")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run")


def test_time_reversal_notice_is_not_an_error():
    log = "ok\nError: time reversal (3.45059e-07->3.450579423e-07) in Icarus Shim VPI!\ndone\n"
    assert spice.FATAL.search(spice.TIME_REVERSAL.sub("", log)) is None
    assert spice.FATAL.search(log.replace("time reversal", "time")) is not None


def test_testbench_codes_are_msb_first(tmp_path):
    nodes = ["hys_2", "hys_1", "hys_0", "r1_2", "r1_1", "r1_0", "ftest_1", "ftest_0"]
    loads = "".join(f"rload_{node} {node} 0 1k\n" for node in nodes)
    text = (converter.circuit("asdm", hys=6, r1=1, ftest=2).splitlines()[1] + "\n"
            + f".include {converter.TESTBENCHES / 'supplies.sp'}\n" + loads)
    deck = (f"codes\n.param vdd=1.8 hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100\n{text}"
            f".control\nset num_threads=1\nop\nprint {' '.join(f'v({node})' for node in nodes)}\n"
            f"echo hurla_run_complete\nquit\n.endc\n.end\n")
    spice.run(deck, tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    expected = {"hys_2": 1.8, "hys_1": 1.8, "hys_0": 0, "r1_2": 0, "r1_1": 0, "r1_0": 1.8,
                "ftest_1": 1.8, "ftest_0": 0}
    for node, volts in expected.items():
        value = float(log.split(f"v({node}) = ")[1].split()[0])
        assert value == pytest.approx(volts, abs=1e-6), node


def test_circuit_sets_its_parameters():
    text = converter.circuit("converter", diff=-0.25, hys=3)
    assert text.splitlines()[0].endswith("benches/tb/converter.cir")
    assert text.splitlines()[1] == ".param diff=-0.25 hys=3"


def test_count_gain_matches_hand_value():
    # 200 MHz of tuning range at 1.8 V: 30 x 10 ns x 200 MHz x 40k / 40.1k / 1.8 V
    assert converter.count_gain(200e6, 1.8) == pytest.approx(33.250, rel=1e-4)
    assert converter.frequency_gain(200e6, 1.8) == pytest.approx(110.83e6, rel=1e-4)


def test_cosimulation_without_its_design_fails():
    log = "Instance: areadout   Message: Warning: mismatched XSPICE/co-simulator input counts: 33/0.\n"
    assert spice.FATAL.search(log) is not None


def test_supply_current_is_the_mean_delivered_current_after_start():
    time = np.linspace(0, 100e-9, 1001)
    # the source delivers 10 uA before 50 ns and 30 uA after, so it reads -10 and -30 uA
    current = np.where(time < 50e-9, -10e-6, -30e-6)
    data = {"time": time, "i(vsupply)": current}
    assert converter.supply_current(data, "i(vsupply)", 60e-9) == pytest.approx(30e-6)
    assert converter.supply_current(data, "i(vsupply)", 0.0) == pytest.approx(20e-6, rel=0.01)


def test_supply_current_needs_samples_and_its_vector():
    data = {"time": np.linspace(0, 10e-9, 11), "i(vsupply)": np.zeros(11)}
    with pytest.raises(measure.MeasurementError):
        converter.supply_current(data, "i(vsupply)", 20e-9)
    with pytest.raises(KeyError):
        converter.supply_current(data, "i(vbias)", 0.0)


def test_design_gain_follows_the_feedback_rail():
    # a 1.2 V rail reads 1.5 times the counts of 1.8 V
    assert converter.count_gain(200e6, 1.2) == pytest.approx(1.5 * converter.count_gain(200e6, 1.8))


def test_mean_level_is_the_time_average_after_start():
    time = np.linspace(0, 100e-9, 4001)
    data = {"time": time, "v(vfb)": np.where(time < 20e-9, 0.0, 1.2 + 0.01 * np.sin(2 * np.pi * 80e6 * time))}
    assert converter.mean_level(data, "v(vfb)", 25e-9) == pytest.approx(1.2, abs=2e-4)
    assert converter.mean_level(data, "v(vfb)", 0.0) == pytest.approx(0.96, abs=2e-3)


def test_mean_level_needs_samples_and_its_vector():
    time = np.linspace(0, 10e-9, 11)
    data = {"time": time, "v(vfb)": np.ones(11)}
    with pytest.raises(measure.MeasurementError):
        converter.mean_level(data, "v(vfb)", 20e-9)
    with pytest.raises(KeyError):
        converter.mean_level(data, "v(vbias)", 0.0)
