"""Decks and records of the spread model's block runs."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from illo import spice
from illo.spread import RecordError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_spread", ROOT / "benches/model_spread.py")
model_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_spread)

DECKS = (model_spread.ota1_deck, model_spread.backend_deck)


def card_index(lines, prefix):
    return next(k for k, line in enumerate(lines) if line.startswith(prefix))


@pytest.mark.parametrize("deck", DECKS)
def test_sample_deck_sets_its_seed_ahead_of_the_header(deck):
    lines = deck("corner.spice", "cells.spice", 7).splitlines()
    assert card_index(lines, ".option seed=7") < card_index(lines, ".include corner.spice")
    assert card_index(lines, ".include corner.spice") < card_index(lines, ".param MC_MM_SWITCH=1")
    assert not any(line.startswith("noise") for line in lines)


@pytest.mark.parametrize("deck", DECKS)
def test_nominal_deck_has_no_mismatch_and_runs_noise_without_klu(deck):
    text = deck("corner.spice", "cells.spice")
    assert ".option seed" not in text
    assert ".param MC_MM_SWITCH=0" in text
    assert "klu" not in text.lower()
    assert "dec 20 10 250000" in text
    assert "set num_threads=1" in text


def test_backend_record_reads_lines_and_offset(tmp_path):
    v_out = np.linspace(-0.12, 0.12, 13)
    v_in = 1e-3 + v_out / 5000
    columns = [v_out, v_in, 5e-9 + 42e-6 * v_out, -42.2e-6 * v_out, -41.8e-6 * v_out]
    rows = [" ".join(f"{x:.9e} {column[k]:.9e}" for column in columns) for k, x in enumerate(v_out)]
    path = tmp_path / "backend_1.txt"
    path.write_text("\n".join(rows) + "\n")

    lines = model_spread._backend_record(path)
    assert lines["vos"] == pytest.approx(1e-3)
    assert lines["copy_slope"] == pytest.approx([42e-6, -42.2e-6, -41.8e-6], rel=1e-6)
    assert lines["copy_intercept"] == pytest.approx([5e-9, 0.0, 0.0], abs=1e-13)


def test_servo_that_lost_the_input_fails(tmp_path):
    v_out = np.linspace(-0.12, 0.12, 13)
    columns = [v_out, np.full(13, 0.5), 42e-6 * v_out, -42e-6 * v_out, -42e-6 * v_out]
    rows = [" ".join(f"{x:.9e} {column[k]:.9e}" for column in columns) for k, x in enumerate(v_out)]
    path = tmp_path / "backend_1.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(RecordError, match="servo"):
        model_spread._backend_record(path)


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(spice.SpiceError):
        model_spread.run(header, netlist, tmp_path / "run", samples=3)


def test_opamp_noise_runs_last_with_the_servo_open():
    lines = model_spread.backend_deck("corner.spice", "cells.spice").splitlines()
    opened = card_index(lines, "alter cservo")
    assert card_index(lines, "noise v(sense_outn1_outn2)") < opened < card_index(lines, "noise v(op) vin")
    plots = [line.split()[1] for line in lines if line.startswith("setplot")]
    assert plots == [f"noise{2 * k + 1}" for k in range(7)]
