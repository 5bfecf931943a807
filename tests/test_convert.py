import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "convert.py"
spec = importlib.util.spec_from_file_location("convert_bench", SCRIPT)
convert = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convert)


def outputs(words, valid_from=0, unknown_at=None):
    """Event nodes of a readout that puts out words[k] just after clk edge k (at 5 + 10 k ns)."""
    edges = convert.CLOCK_DELAY + 10e-9 * np.arange(len(words)) + 10e-12
    data = {"time": np.array([0.0, edges[-1] + 10e-9])}
    for bit in range(8):
        levels = np.array([(word >> bit) & 1 for word in np.array(words) & 0xFF], dtype=float)
        if unknown_at is not None:
            levels[unknown_at] = np.nan
        data[f"e(dq{bit})"] = (edges, levels)
    data["e(dvalid)"] = (edges, (np.arange(len(words)) >= valid_from).astype(float))
    return data


def test_samples_are_twos_complement_words_after_settling():
    words = [((37 * k) % 256) - 128 for k in range(60)]
    dout = convert.samples(outputs(words))
    # samples are read mid-period, from 10 ns on in steps of 10 ns; the first kept, at 300 ns,
    # holds the word of the edge at 295 ns, edge 29
    first = 29
    assert convert.SETTLE == 300e-9 and convert.CLOCK_DELAY == 5e-9
    assert list(dout) == words[first:]
    assert dout.min() < 0 < dout.max()


def test_samples_wait_for_valid():
    words = list(range(60))
    assert convert.samples(outputs(words, valid_from=40))[0] == 40


def test_samples_refuse_an_unknown_word():
    with pytest.raises(convert.converter.DeadCircuit):
        convert.samples(outputs(list(range(60)), unknown_at=30))


def test_samples_refuse_too_few_valid_samples():
    with pytest.raises(convert.converter.DeadCircuit):
        convert.samples(outputs(list(range(60)), valid_from=55))
