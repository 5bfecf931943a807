#!/usr/bin/env python3
"""Readout logic: the self-checking testbench and the reset test, in Icarus."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "hurla_model_pkg.sv", ROOT / "model" / "hurla_ring_model.sv", ROOT / "rtl" / "hurla_readout.sv"]
BENCH = "hurla_readout_tb"
RESET = "hurla_readout_reset_tb"


class LogicError(RuntimeError):
    pass


def read_counts(text, names):
    """The counts that a testbench printed as 'name value', one line each."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in names:
            continue
        if len(fields) != 2 or not fields[1].isdigit():
            raise LogicError(f"unreadable line: {line!r}")
        if fields[0] in counts:
            raise LogicError(f"{fields[0]} printed twice")
        counts[fields[0]] = int(fields[1])
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the output")
    return counts


def simulate(top, folder, names):
    """Compile one testbench with the ring model and the RTL, run it, and read its counts."""
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", top, "-o", str(program),
               str(ROOT / "benches" / f"{top}.sv")]
    result = subprocess.run(command + [str(source) for source in SOURCES], capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not program.exists():
        raise LogicError(f"{top} does not compile")

    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{top} stopped with exit code {result.returncode}")
    if any(line.startswith(("ERROR", "FATAL")) for line in result.stdout.splitlines()):
        raise LogicError(f"{top} reported an error")
    return read_counts(result.stdout, names), result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    bench, output = simulate(BENCH, folder, ["checks_run", "checks_failed", "skew_checks_run", "skew_checks_failed"])
    if bench["checks_run"] == 0 or bench["skew_checks_run"] == 0:
        raise LogicError(f"{BENCH} ran no check")
    # the harnesses with stage 0 out of line are named skew_*, and are counted apart
    failed = [line for line in output.splitlines() if ": FAILED " in line]
    skew_lines = sum(".skew_" in line for line in failed)
    if len(failed) - skew_lines != bench["checks_failed"] or skew_lines != bench["skew_checks_failed"]:
        raise LogicError(f"{BENCH} counts {bench['checks_failed']} and {bench['skew_checks_failed']} failed checks "
                         f"but names {len(failed) - skew_lines} and {skew_lines}")

    reset, _ = simulate(RESET, folder, ["samples_checked", "unknown_samples"])
    if reset["samples_checked"] == 0:
        raise LogicError(f"{RESET} checked no sample")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {bench['checks_failed']} of {bench['checks_run']} checks failed, "
          f"{bench['skew_checks_failed']} of {bench['skew_checks_run']} with stage 0 out of line, "
          f"{reset['unknown_samples']} of {reset['samples_checked']} output samples unknown, "
          f"{usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)
    print(f"failures = {bench['checks_failed']}")
    print(f"stage0_skew_failures = {bench['skew_checks_failed']}")
    print(f"reset_unknowns = {reset['unknown_samples']}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
