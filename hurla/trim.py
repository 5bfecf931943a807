"""Production trim: the hys code nearest 80 MHz and the r1 code nearest f2/f1 = 2.

The input is a JSON object with asdm_hz (the ASDM frequency at zero input for
each hys code) and f1_hz and f2_hz (the ring frequencies with ftest for each
r1 code). Each is a list indexed by code or an object keyed by code. A null or
non-positive entry marks a code that does not oscillate, and a missing one a
code that was not measured.

    python3 -m hurla.trim FILE.json
"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = range(8)
END_CODES = (CODES[0], CODES[-1])
ASDM_TARGET_HZ = 80e6
RATIO_TARGET = 2.0


class TrimError(ValueError):
    """Input that cannot be trimmed."""


@dataclass(frozen=True)
class Choice:
    code: int
    value: float
    end_code: bool
    dropped: tuple


def pick_hys(asdm_hz):
    """The hys code whose zero-input ASDM frequency is nearest 80 MHz."""
    running, dead = _oscillating(asdm_hz, "asdm_hz")
    return _nearest(running, dead, ASDM_TARGET_HZ, "hys")


def pick_r1(f1_hz, f2_hz):
    """The r1 code whose f2/f1 is nearest 2. A code needs both rings running."""
    slow, slow_dead = _oscillating(f1_hz, "f1_hz")
    fast, fast_dead = _oscillating(f2_hz, "f2_hz")
    ratios = {code: fast[code] / slow[code] for code in CODES if code in slow and code in fast}
    return _nearest(ratios, tuple(sorted(set(slow_dead) | set(fast_dead))), RATIO_TARGET, "r1")


def search(measure, target, falling=True):
    """Measure a monotonic trim until the code nearest target is bracketed.

    measure(code) gives the figure at a code, or None where nothing oscillates.
    We bisect for the first code past the target and measure it and the code
    before it, three to five runs in all. A dead code breaks the bisection, so
    then every code is measured. Returns {code: value} of the measured codes.
    """
    values = {}

    def value(code):
        if code not in values:
            values[code] = measure(code)
        return values[code]

    low, high = CODES[0], CODES[-1] + 1
    while low < high:
        middle = (low + high) // 2
        figure = value(middle)
        if figure is None:
            break
        if (figure > target) == falling:
            low = middle + 1
        else:
            high = middle
    for code in (low - 1, low):
        if code in CODES:
            value(code)
    if any(figure is None for figure in values.values()):
        for code in CODES:
            value(code)
    return values


def trim(measured):
    """Both choices from the measured figures, as read from the JSON input."""
    if not isinstance(measured, dict):
        raise TrimError("the input must be a JSON object")
    unknown = set(measured) - {"asdm_hz", "f1_hz", "f2_hz"}
    if unknown:
        raise TrimError(f"unknown keys: {', '.join(sorted(unknown))}")
    missing = {"asdm_hz", "f1_hz", "f2_hz"} - set(measured)
    if missing:
        raise TrimError(f"missing keys: {', '.join(sorted(missing))}")
    return {
        "hys": pick_hys(measured["asdm_hz"]),
        "r1": pick_r1(measured["f1_hz"], measured["f2_hz"]),
    }


def load(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise TrimError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise TrimError(f"{path}: not JSON ({error})") from None


def _oscillating(entries, name):
    """Codes with a positive finite frequency, as {code: hz}."""
    if isinstance(entries, list):
        if len(entries) > len(CODES):
            raise TrimError(f"{name}: {len(entries)} entries for {len(CODES)} codes")
        entries = dict(enumerate(entries))
    elif isinstance(entries, dict):
        try:
            entries = {int(code): value for code, value in entries.items()}
        except ValueError:
            raise TrimError(f"{name}: codes must be integers") from None
    else:
        raise TrimError(f"{name}: a list or an object of codes is needed")

    running = {}
    dead = []
    for code, value in entries.items():
        if code not in CODES:
            raise TrimError(f"{name}: code {code} is outside 0 to 7")
        if value is None:
            dead.append(code)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"{name}[{code}]: {value!r} is not a number")
        # a failed measurement may be written as NaN, which we read as a dead code
        if math.isfinite(value) and value > 0:
            running[code] = float(value)
        else:
            dead.append(code)
    return running, tuple(sorted(dead))


def _nearest(values, dropped, target, name):
    if not values:
        raise TrimError(f"no {name} code oscillates")
    code = min(values, key=lambda code: (abs(values[code] - target), code))
    return Choice(code, values[code], code in END_CODES, dropped)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hurla.trim FILE.json", file=sys.stderr)
        return 2
    try:
        chosen = trim(load(argv[0]))
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    hys, r1 = chosen["hys"], chosen["r1"]
    print(f"hys_code = {hys.code}")
    print(f"asdm_freq_mhz = {hys.value / 1e6:.4f}")
    print(f"hys_end_code = {int(hys.end_code)}")
    print(f"hys_dead_codes = {len(hys.dropped)}")
    print(f"r1_code = {r1.code}")
    print(f"f2_f1_ratio = {r1.value:.5f}")
    print(f"r1_end_code = {int(r1.end_code)}")
    print(f"r1_dead_codes = {len(r1.dropped)}")
    for name, choice in chosen.items():
        if choice.end_code:
            print(f"note: {name} took end code {choice.code}, so the trim range may not reach the target",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
