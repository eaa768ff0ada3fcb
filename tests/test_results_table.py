"""Tests of the README's results table"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import results_table  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "results_table")
CONFIG = "signoff/demo.toml"


def views():
    _, benches, cells = results_table.config(CONFIG, CASE)
    return benches, cells


def test_deck_blocks_through_included_level():
    print("a deck's blocks come from the level it includes, by their layout keys")
    benches, cells = views()
    assert results_table.view("macro", benches["macro"], cells, CASE) == \
        "extracted t8_tile; schematic t8_colrd, t8_ctrl; logic through d_cosim"


def test_command_bench_lists_its_cells():
    print("a command bench's view comes from its cell list, kit cells left out")
    benches, cells = views()
    assert results_table.view("model", benches["model"], cells, CASE) == \
        "model against extracted t8_tile; schematic t8_ctrl"


def test_logic_bench_keeps_its_view():
    print("a logic bench simulates no transistor block")
    benches, cells = views()
    assert results_table.view("cal_tb", benches["cal_tb"], cells, CASE) == "model with the RTL"


def test_missing_include_fails():
    print("a deck whose included level is missing gives no view")
    benches, cells = views()
    with pytest.raises(OSError):
        results_table.view("broken", benches["broken"], cells, CASE)


def test_table_rows():
    print("the table gives each row its view, limit, worst and status")
    lines = results_table.table(os.path.join(CASE, "report.json"), CONFIG, CASE).splitlines()
    assert len(lines) == 5
    function = [cell.strip() for cell in lines[2].split("|")[1:-1]]
    assert function == ["function", "`benches/macro.sp`", "", "",
                        "extracted t8_tile; schematic t8_colrd, t8_ctrl; logic through d_cosim",
                        "at least 512", "512 bits", "tt", "5 values from 512 to 512", "met"]
    access = [cell.strip() for cell in lines[3].split("|")[1:-1]]
    assert access[4] == "model against extracted t8_tile; schematic t8_ctrl"
    assert access[-1] == "missed"


def test_row_missing_from_report_fails(tmp_path):
    print("a row that the report lacks stops the table")
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"spec": {"items": []}}}')
    with pytest.raises(KeyError):
        results_table.table(str(report), CONFIG, CASE)
