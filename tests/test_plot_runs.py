import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc" / "plots"))

import runs  # noqa: E402
from illo.measure import MeasureError  # noqa: E402


def test_figures_take_the_last_value_of_each_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim: code 16 phase -141.45 deg\ntrimmed_code = 16\ntrimmed_code = 18\n"
                   "fc_khz_162 = 248.3\nNo. of Data Rows : 100\n")
    assert runs.figures(log) == {"trimmed_code": 18, "fc_khz_162": 248.3}
    assert runs.figure(log, "trimmed_code") == 18


@pytest.mark.parametrize("text", ["trimmed_code = 1x8\n", "best_code = 7\n", ""])
def test_figure_refuses_garbled_or_absent_value(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        runs.figure(log, "trimmed_code")
    with pytest.raises(MeasureError):
        runs.figure(tmp_path / "missing.log", "trimmed_code")


def test_conditions_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* slow_cold\n.option seed=1\n.temp -20\n.param vdd=1.62\n")
    assert runs.conditions(tmp_path) == (-20.0, 1.62)
    (tmp_path / "header.spice").write_text("* slow_cold\n.param vdd=1.62\n")
    with pytest.raises(MeasureError):
        runs.conditions(tmp_path)


def test_extracted_cells_from_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench ac\n* illo_int_c, extracted by Magic\n.subckt illo_int_c a b\n")
    assert runs.netlist([tmp_path]).startswith("illo_int_c extracted")
    cells.write_text("* The cells of bench ac\n.subckt illo_int_c a b\n")
    assert runs.netlist([tmp_path]) == "every cell from its schematic"
