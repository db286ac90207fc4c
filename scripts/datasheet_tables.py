#!/usr/bin/env python3
# =============================================================================
# datasheet_tables.py        results table of the datasheet from a run
# =============================================================================
"""Writes the datasheet's tables of results at every corner from a sign-off
run, each between its two marker lines in the datasheet.

The results table comes from the run's values.csv, with the rows, limits and
units of the sign-off configuration and its locked limits; a row with no
value in the run is printed as not run. The model table comes from the log of
the model bench at each corner.
"""

import argparse
import csv
import os
import sys
import tomllib

BEGIN = "<!-- results table: begin, written by scripts/datasheet_tables.py -->"
END = "<!-- results table: end -->"
MODEL_BEGIN = "<!-- model table: begin, written by scripts/datasheet_tables.py -->"
MODEL_END = "<!-- model table: end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]

SOURCES = {
    "regulate": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "standby": "transistors, extracted core",
    "recycle": "transistors, extracted core",
    "clock_stop": "transistors, extracted core",
    "supply_ramp": "transistors, extracted core",
    "model": "model against transistors",
    "sequencer_sim": "RTL with the model",
    "sequencer_flow": "routed sequencer",
}
BLOCK_SOURCE = "block schematic"


class TableError(Exception):
    """The run or the configuration cannot give the table."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def spec_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    if not os.path.isfile(config):
        raise TableError(f"no configuration {config}")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    include = data.get("include")
    for path in ([include] if isinstance(include, str) else include or []):
        rows += spec_rows(path)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Values of each row, keyed by corner, each a list over its samples."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            where = (record["where"] or "").split()
            if not where:
                raise TableError(f"{path}:{number}: no corner")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], {}).setdefault(where[0], []).append(value)
    if not values:
        raise TableError(f"{path} holds no values")
    return values


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def cell(samples):
    """One value as it is, or the range of a corner's samples."""
    if not samples:
        return "not run"
    low, high = min(samples), max(samples)
    if low == high:
        return number(low)
    return f"{number(low)} to {number(high)}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def source(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, BLOCK_SOURCE)


def table(rows, values):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        found = values.get(row["name"], {})
        corners = row.get("corners")
        cells = []
        for corner in CORNERS:
            if corners is not None and corner not in corners:
                cells.append("")
            else:
                cells.append(cell(found.get(corner, [])))
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source(row)} |")
    return "\n".join(lines)


MODEL_FIGURES = [
    ("vpp_settle_us", "VPP settling, transistors", "us"),
    ("model_vpp_settle_us", "VPP settling, model", "us"),
    ("vpp_settle_error_pct", "VPP settling error", "%"),
    ("vbb_settle_us", "VBB settling, transistors", "us"),
    ("model_vbb_settle_us", "VBB settling, model", "us"),
    ("vbb_settle_error_pct", "VBB settling error", "%"),
    ("model_vpp_open_v", "VPP pump open-circuit level, 2.8 to 3.2 V span", "V"),
    ("model_vpp_res_kohm", "VPP pump output resistance, same span", "kohm"),
    ("model_vbb_open_v", "VBB pump open-circuit level, -0.9 to -1.2 V span", "V"),
    ("model_vbb_res_kohm", "VBB pump output resistance, same span", "kohm"),
    ("model_precharge_ohm", "VPP precharge switch", "ohm"),
    ("model_vpp_trip_v", "VPP trip level, divider and comparator offset", "V"),
    ("model_vbb_trip_v", "VBB trip level, divider and comparator offset", "V"),
    ("model_vpp_mean_v", "VPP mean in regulation, 50 uA", "V"),
    ("model_vbb_mean_v", "VBB mean in regulation, 50 uA", "V"),
    ("model_vpp_ripple_mv", "VPP ripple, 50 uA", "mV"),
    ("model_vbb_ripple_mv", "VBB ripple, 50 uA", "mV"),
    ("model_vpp_unloaded_max_v", "highest VPP after a 50 to 0 uA step", "V"),
    ("model_vbb_unloaded_min_v", "most negative VBB after a 50 to 0 uA step", "V"),
    ("model_vpp_load_step_min_v", "lowest VPP after a 0 to 50 uA step", "V"),
    ("model_vbb_load_step_max_v", "least negative VBB after a 0 to 50 uA step", "V"),
    ("model_vpp_standby_min_v", "lowest VPP in standby, 5 uA", "V"),
    ("model_vbb_standby_max_v", "least negative VBB in standby, 5 uA", "V"),
    ("model_vpp_reg_off_max_v", "highest VPP after 1 us of REG_OFF, 50 uA", "V"),
    ("model_vbb_reg_off_min_v", "most negative VBB after 1 us of REG_OFF, 50 uA", "V"),
    ("model_vpp_park_v", "VPP 2 us after EN falls, 50 uA", "V"),
    ("model_vbb_park_v", "VBB 2 us after EN falls, 50 uA", "V"),
]


def model_logs(folder):
    """Figures that the model bench printed at each corner."""
    figures = {}
    for corner in CORNERS:
        path = os.path.join(folder, corner, "command.log")
        if not os.path.isfile(path):
            raise TableError(f"no model bench log {path}")
        found = {}
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if not equals:
                    continue
                try:
                    found[name.strip()] = float(value)
                except ValueError:
                    continue
        figures[corner] = found
    return figures


def model_table(figures):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, text, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise TableError(f"the model bench printed no {name} at {corner}")
            cells.append(number(figures[corner][name]))
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_block(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError("the datasheet must hold each marker line exactly once")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="values.csv of the sign-off run")
    parser.add_argument("model", help="run folder of the model bench, one folder a corner")
    parser.add_argument("--config", default="signoff/whalepump.toml")
    parser.add_argument("--doc", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        block = table(spec_rows(args.config), read_values(args.values))
        model_block = model_table(model_logs(args.model))
        with open(args.doc) as handle:
            text = handle.read()
        text = replace_block(text, block)
        text = replace_block(text, model_block, MODEL_BEGIN, MODEL_END)
        with open(args.doc, "w") as handle:
            handle.write(text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
