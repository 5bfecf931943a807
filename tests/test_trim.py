import json
from pathlib import Path

import numpy as np
import pytest

from hurla import converter, spice, trim
from hurla.trim import TrimError

CASES = Path(__file__).parent / "cases"

FALLING = [101e6, 94e6, 88e6, 82.6e6, 77.9e6, 73e6, 69e6, 65e6]


def test_hys_nearest_either_order():
    assert trim.pick_hys(FALLING).code == 4
    assert trim.pick_hys(FALLING[::-1]).code == 3
    assert trim.pick_hys(FALLING).value == 77.9e6


def test_hys_drops_dead_codes():
    entries = list(FALLING)
    entries[4] = 0.0
    assert trim.pick_hys(entries).code == 3
    entries[3] = None
    entries[4] = -1.0
    choice = trim.pick_hys(entries)
    assert choice.code == 5
    assert choice.dropped == (3, 4)
    assert trim.pick_hys({"2": 79e6, "6": 95e6}).code == 2


def test_end_code_reported():
    high = [x + 60e6 for x in FALLING]
    choice = trim.pick_hys(high)
    assert (choice.code, choice.end_code) == (7, True)
    choice = trim.pick_hys([x - 40e6 for x in FALLING])
    assert (choice.code, choice.end_code) == (0, True)
    assert not trim.pick_hys(FALLING).end_code


def test_r1_nearest_ratio_either_order():
    f1 = [200e6] * 8
    f2 = [372e6, 381e6, 390e6, 397e6, 405e6, 412e6, 419e6, 426e6]
    choice = trim.pick_r1(f1, f2)
    assert choice.code == 3
    assert choice.value == pytest.approx(1.985)
    assert trim.pick_r1(f1[::-1], f2[::-1]).code == 4


def test_r1_needs_both_rings():
    f1 = [200e6, 200e6, None, 200e6]
    f2 = [380e6, 0.0, 400e6, 390e6]
    assert trim.pick_r1(f1, f2).code == 3


def test_nothing_oscillates():
    with pytest.raises(TrimError):
        trim.pick_hys([0.0] * 8)
    with pytest.raises(TrimError):
        trim.pick_r1([None] * 8, [400e6] * 8)


@pytest.mark.parametrize("entries", [
    ["80e6"],
    [True],
    [80e6] * 9,
    {"8": 80e6},
    {"low": 80e6},
    80e6,
])
def test_garbled_entries(entries):
    with pytest.raises(TrimError):
        trim.pick_hys(entries)


def test_command_on_case(capsys):
    assert trim.main([str(CASES / "trim_typical.json")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["hys_code"] == "4"
    assert float(figures["asdm_freq_mhz"]) == pytest.approx(77.9)
    assert figures["hys_end_code"] == "0"
    assert figures["r1_code"] == "3"
    assert float(figures["f2_f1_ratio"]) == pytest.approx(397.1 / 199.9, abs=1e-5)


def test_command_fails_on_bad_input(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"asdm_hz": [80e6,')
    assert trim.main([str(garbled)]) == 1
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"asdm_hz": [80e6]}))
    assert trim.main([str(partial)]) == 1
    dead = tmp_path / "dead.json"
    dead.write_text(json.dumps({"asdm_hz": [0] * 8, "f1_hz": [2e8] * 8, "f2_hz": [4e8] * 8}))
    assert trim.main([str(dead)]) == 1
    assert capsys.readouterr().out == ""


# search of a monotonic trim

def nearest(values, target):
    return min(values, key=lambda code: (abs(values[code] - target), code))


def counting(values):
    calls = []

    def measure(code):
        calls.append(code)
        return values[code]
    return measure, calls


@pytest.mark.parametrize("target", [66e6, 71e6, 77.9e6, 80e6, 85e6, 91e6, 99e6])
def test_search_finds_the_sweep_answer(target):
    measure, calls = counting(FALLING)
    found = trim.search(measure, target)
    assert nearest(found, target) == nearest(dict(enumerate(FALLING)), target)
    assert len(calls) <= 5
    assert len(set(calls)) == len(calls)


def test_search_rising_trim():
    rising = FALLING[::-1]
    measure, calls = counting(rising)
    found = trim.search(measure, 80e6, falling=False)
    assert trim.pick_hys(found).code == 3
    assert len(calls) <= 5


def test_search_past_either_end_gives_the_end_code():
    measure, _ = counting(FALLING)
    assert nearest(trim.search(measure, 150e6), 150e6) == 0
    measure, _ = counting(FALLING)
    assert nearest(trim.search(measure, 20e6), 20e6) == 7


def test_search_with_a_dead_code_measures_all():
    entries = list(FALLING)
    entries[4] = None
    measure, calls = counting(entries)
    found = trim.search(measure, 80e6)
    assert sorted(calls) == list(range(8))
    choice = trim.pick_hys(found)
    assert choice.code == 3
    assert choice.dropped == (4,)


def test_unmeasured_codes_are_not_dead():
    choice = trim.pick_hys({"3": 82.6e6, "4": 77.9e6})
    assert choice.code == 4
    assert choice.dropped == ()


# the search on the simulated part

def part(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Corner("tt", "tt", 1.8, 27.0, header, netlist, tmp_path)


@pytest.mark.parametrize("dead", [None, 3])
def test_trim_hys_gives_every_searched_frequency(tmp_path, monkeypatch, dead):
    entries = list(FALLING)
    if dead is not None:
        entries[dead] = None
    measure, calls = counting(entries)
    monkeypatch.setattr(converter, "asdm_run", lambda header, netlist, folder, vdd, code: measure(code))
    hys, searched = converter.trim_hys(part(tmp_path), tmp_path)
    assert hys == 4
    assert searched == {code: entries[code] for code in calls}
    assert len(searched) == (8 if dead is not None else len(calls))


def test_trimmed_part_keeps_the_searched_frequencies(tmp_path, monkeypatch):
    monkeypatch.setattr(converter, "asdm_run", lambda header, netlist, folder, vdd, code: FALLING[code])

    def ring_run(header, netlist, folder, vdd, code, ftest):
        return 200e6 if ftest == 1 else 430e6 - 9e6 * code

    monkeypatch.setattr(converter, "ring_run", ring_run)
    codes = converter.trim_part(part(tmp_path), tmp_path)
    assert (codes.hys, codes.r1) == (4, 3)
    assert codes.asdm_hz[4] == FALLING[4]
    assert set(codes.asdm_hz) >= {3, 4}


def test_asdm_loop_saves_pwmp_once_and_reads_a_dead_loop_as_none(monkeypatch):
    saved = []
    time = np.linspace(0, converter.ASDM_STOP, 20001)

    def simulate(title, header, netlist, text, vectors, stop, folder, step):
        saved.append(vectors)
        return {"time": time, "v(pwmp)": pwmp, "v(xasdm.xp)": np.zeros_like(time)}

    monkeypatch.setattr(converter, "simulate", simulate)
    pwmp = np.where((time * 80e6) % 1 < 0.5, 1.8, 0.0)
    frequency, data = converter.asdm_loop("", "", "", 1.8, 4, ["v(pwmp)", "v(xasdm.xp)"])
    assert frequency == pytest.approx(80e6, rel=1e-3)
    assert saved[0] == ["v(pwmp)", "v(xasdm.xp)"]
    assert "v(xasdm.xp)" in data
    pwmp = np.full_like(time, 1.8)
    assert converter.asdm_run("", "", "", 1.8, 4) is None
    assert saved[1] == ["v(pwmp)"]
