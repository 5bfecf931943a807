#!/usr/bin/env python3
"""The datasheet's results tables, from the figures of one whole sign-off run.

usage: python3 doc/results.py SPEC_FOLDER RUN_NAME > doc/results.rst
SPEC_FOLDER is signoff's spec folder of the run (build/signoff/hurla/spec); RUN_NAME says
which run it was, and is printed above the tables.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+|nan|inf)$")

# where each row's figure comes from; every other row is simulated on transistors with the
# drawn core extracted and the other blocks as schematics
SOURCE = {
    "sndr": "model",
    "sndr_stretch": "model",
    "sndr_held": "model",
    "sndr_held_loop": "extracted loop into the model's rings",
    "sndr_stage0_late": "model",
    "readout_stage0_skew": "RTL",
    "readout_stage0_margin_slow": "routed readout",
    "readout_stage0_margin_fast": "routed readout",
    "model_agreement": "model against extracted",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed readout",
    "flow_slack_slow": "routed readout",
    "flow_slack_fast": "routed readout",
    "readout_counts": "RTL, ideal rings",
    "readout_test_output_p": "RTL, ideal rings",
    "readout_test_output_n": "RTL, ideal rings",
    "readout_valid_off": "RTL, ideal rings",
}

# figures that no row judges but a user needs: bench, figure, heading, scale, format
EXTRA = [
    ("static", "offset_mv", "Zero-input offset, referred to the input (mV)", 1, "{:+.1f}"),
    ("static", "offset_pct", "Zero-input offset, share of f2 - f1 (%)", 1, "{:+.2f}"),
    ("static", "slope_ratio", "Static gain against the design equation", 1, "{:.3f}"),
    ("convert", "gain_counts_per_volt", "Converter gain (counts per volt)", 1, "{:.2f}"),
    ("sndr", "sndr_single_read_db", "Lowest single-record SNDR in the sweep, before the lowest are read again (dB)", 1,
     "{:.1f}"),
    ("sndr", "sndr_held_db", "SNDR at the held codes, model, one record (dB)", 1, "{:.1f}"),
    ("sndr", "sndr_worst_fc_mhz", "fc of the worst SNDR in the sweep (MHz)", 1, "{:.2f}"),
    ("sndr", "comparator_noise_mv", "Comparator noise at the filter node, from .noise (mV rms)", 1, "{:.2f}"),
    ("sndr", "loop_delay_ns", "Loop delay, mean of both edges (ns)", 1, "{:.2f}"),
    ("sndr", "model_fc_error_pct", "Model's zero-input fc against the transistors' (%)", 1, "{:+.1f}"),
    ("trim", "asdm_freq_mhz", "ASDM frequency at zero input with codes held (MHz)", 1, "{:.1f}"),
    ("trim", "f2_f1_ratio", "f2/f1 with codes held", 1, "{:.2f}"),
]


def limits():
    """Every row with its bound: the locked limits, then the project's own rows."""
    specs = []
    for name in ("hurla.limits.toml", "hurla.toml"):
        specs += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    rows = {}
    for spec in specs:
        bound = []
        if "min" in spec:
            bound.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bound.append(f"at most {spec['max']:g}")
        rows[spec["name"]] = (spec.get("about", spec["name"]), " and ".join(bound), spec.get("unit", ""))
    return rows


# a value at a corner, at one of its mismatch samples, or at a point of the supply and
# temperature range ("tt temp=-40 vdd=1.62")
WHERE = re.compile(r"^(?P<corner>[a-z_]+)(?: sample (?P<sample>[0-9]+)| (?P<point>temp=\S+ vdd=\S+))?$")


def values(spec):
    """Each row's values at each corner, with what they are: the corner, samples or points."""
    table = {}
    with open(spec / "values.csv") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            match = WHERE.match(where)
            if not match or match.group("corner") not in CORNERS:
                raise SystemExit(f"values.csv: row {record['row']} at '{where}', not a corner, its sample or a point")
            kind = "samples" if match.group("sample") else "points" if match.group("point") else "corner"
            cell = table.setdefault(record["row"], {}).setdefault(match.group("corner"), {})
            cell.setdefault(kind, []).append(float(record["value"]))
    return table


def cell(values):
    """One value, or the range of a corner's mismatch samples or of its points of the range."""
    if set(values) == {"corner"} and len(values["corner"]) == 1:
        return f"{values['corner'][0]:.4g}"
    parts = []
    for kind in ("samples", "points"):
        if kind in values:
            found = values[kind]
            if len(found) == 1:
                parts.append(f"{found[0]:.4g} (1 {kind[:-1]})")
            else:
                parts.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} {kind})")
    if "corner" in values or not parts:
        raise SystemExit(f"values.csv: a corner's own value stands beside samples or points: {values}")
    return ", ".join(parts)


def printed(spec, bench, corner):
    path = spec / bench / corner / "command.log"
    figures = {}
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def table(headings, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([headings] + rows):
        for column, cell in enumerate(row):
            out.append(("   * - " if column == 0 else "     - ") + (cell or " "))
    return "\n".join(out) + "\n"


def main():
    spec = Path(sys.argv[1])
    run = sys.argv[2]
    bounds = limits()
    found = values(spec)
    print(".. Generated by doc/results.py from the figures of the run named below; do not edit.\n")
    print(f"Figures from {run}.\n")

    rows = []
    for name, (about, bound, unit) in bounds.items():
        if name not in found:
            continue
        cells = []
        for corner in CORNERS:
            cells.append(cell(found[name][corner]) if corner in found[name] else "")
        source = SOURCE.get(name, "transistors, core extracted")
        rows.append([about, f"{bound} {unit}".strip()] + cells + [source])
    print(table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "From"], rows))

    print("Figures that no row judges:\n")
    rows = []
    for bench, figure, heading, scale, form in EXTRA:
        cells = []
        for corner in CORNERS:
            value = printed(spec, bench, corner).get(figure)
            cells.append("" if value is None else form.format(value * scale))
        if any(cells):
            rows.append([heading] + cells)
    print(table(["Figure", "tt", "ss_cold", "ff_hot"], rows))


if __name__ == "__main__":
    main()
