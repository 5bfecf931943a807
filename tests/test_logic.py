import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NAMES = ["checks_run", "checks_failed"]


def test_counts_read_among_other_lines():
    text = "tt.judge ftest 00: 100 samples\nchecks_run 540\nchecks_failed 3\n$finish called\n"
    assert logic.read_counts(text, NAMES) == {"checks_run": 540, "checks_failed": 3}
    assert logic.read_counts("checks_failed 0\nchecks_run 7\n", NAMES) == {"checks_run": 7, "checks_failed": 0}


@pytest.mark.parametrize("text", [
    "",
    "checks_run 540\n",
    "checks_run 540\nchecks_failed\n",
    "checks_run 540\nchecks_failed x\n",
    "checks_run 540\nchecks_failed -1\n",
    "checks_run 540\nchecks_failed 2 3\n",
    "checks_run 540\nchecks_failed 0\nchecks_failed 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_counts(text, NAMES)
