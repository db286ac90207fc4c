# =============================================================================
# test_datasheet_tables.py   known-answer tests of the datasheet table
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_tables as tables  # noqa: E402


def write_values(path, records):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for record in records:
            handle.write(",".join(record) + "\n")


ROWS = [
    {"name": "vpp_low", "figure": "regulate.vpp_min_v", "min": 2.85, "max": 3.2, "unit": "V"},
    {"name": "idd_fast", "figure": "regulate.idd_avg_ua", "max": 500, "unit": "uA",
     "corners": ["tt"]},
    {"name": "cmp_n_hold", "figure": "comparator_n_block.hold_ok", "min": 1},
    {"name": "vpp_ripple", "figure": "regulate.vpp_ripple_mv", "max": 120, "unit": "mV",
     "stretch": True},
]


def test_ranges_and_single_values(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("vpp_low", "tt sample 1", "2.99", "V", "schematic"),
                        ("vpp_low", "tt sample 2", "2.95", "V", "schematic"),
                        ("vpp_low", "ss_cold sample 1", "2.91", "V", "schematic"),
                        ("idd_fast", "tt", "216.7", "uA", "schematic"),
                        ("cmp_n_hold", "ff_hot", "1", "", "schematic")])
    lines = tables.table(ROWS, tables.read_values(str(path))).splitlines()
    assert lines[2] == ("| vpp_low | at least 2.85, at most 3.2 | V | 2.95 to 2.99 | 2.91 | "
                        "not run | transistors, extracted core |")
    assert lines[3] == "| idd_fast | at most 500 | uA | 216.7 |  |  | transistors, extracted core |"
    assert lines[4] == "| cmp_n_hold | at least 1 |  | not run | not run | 1 | block schematic |"
    assert lines[5].startswith("| vpp_ripple | at most 120 (stretch) | mV | not run")


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("vpp_low", "tt", "high", "V", "schematic")])
    with pytest.raises(tables.TableError):
        tables.read_values(str(path))
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path / "none.csv"))
    (tmp_path / "empty.csv").write_text("row,where,value\n")
    with pytest.raises(tables.TableError):
        tables.read_values(str(tmp_path / "empty.csv"))


def test_block_replaced_between_markers():
    text = f"intro\n{tables.BEGIN}\nold\n{tables.END}\nafter\n"
    assert tables.replace_block(text, "new") == f"intro\n{tables.BEGIN}\nnew\n{tables.END}\nafter\n"
    with pytest.raises(tables.TableError):
        tables.replace_block("no markers", "new")


def test_model_table_from_logs(tmp_path):
    for corner, settle in (("tt", 0.457), ("ss_cold", 0.609), ("ff_hot", 0.403)):
        folder = tmp_path / corner
        folder.mkdir()
        lines = [f"{name} = {settle if name == 'vpp_settle_us' else 1.5}"
                 for name, _, _ in tables.MODEL_FIGURES]
        (folder / "command.log").write_text("ngspice chatter\n" + "\n".join(lines) + "\n")
    text = tables.model_table(tables.model_logs(str(tmp_path)))
    assert "| VPP settling, transistors | us | 0.457 | 0.609 | 0.403 |" in text
    (tmp_path / "ff_hot" / "command.log").write_text("vpp_settle_us = 0.4\n")
    with pytest.raises(tables.TableError):
        tables.model_table(tables.model_logs(str(tmp_path)))
    with pytest.raises(tables.TableError):
        tables.model_logs(str(tmp_path / "none"))
