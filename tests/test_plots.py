import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import measure  # noqa: E402
import post_column  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"


def write_columns(path, skip=None, repeat=None):
    rows = ["column,level_v,untrimmed_mv,trimmed_mv"]
    for column in range(256):
        for level in (1.3, 1.85, 2.4):
            row = f"{column},{level},{0.5 + column * 1e-3:.4f},{(column % 7 - 3) * 0.05:.4f}"
            if (column, level) != skip:
                rows.append(row)
            if (column, level) == repeat:
                rows.append(row)
    path.write_text("\n".join(rows) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


# missing inputs

def test_missing_signoff_folder_fails(tmp_path):
    result = run_script(tmp_path / "nowhere", tmp_path / "out")
    assert result.returncode != 0
    assert "no signoff run folder" in result.stderr
    assert str(tmp_path / "nowhere") in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_rest_log_fails(tmp_path):
    run = tmp_path / "rest" / "spec" / "rest" / "typical_sample_1"
    run.mkdir(parents=True)
    (run.parent / "typical_sample_2").mkdir()
    result = run_script(tmp_path, tmp_path / "out", "--plot", "rest_current")
    assert result.returncode != 0
    assert f"no file {run / 'run.log'}" in result.stderr


def test_missing_model_table_fails(tmp_path):
    (tmp_path / "isabo" / "spec" / "model" / "typical").mkdir(parents=True)
    result = run_script(tmp_path, tmp_path / "out", "--plot", "model_histogram")
    assert result.returncode != 0
    assert "no model table" in result.stderr
    assert "columns.csv" in result.stderr
    assert not list((tmp_path).glob("out/*.png"))


def test_missing_column_table_fails(tmp_path):
    (tmp_path / "isabo" / "spec" / "column" / "typical").mkdir(parents=True)
    result = run_script(tmp_path, tmp_path / "out", "--plot", "transient")
    assert result.returncode != 0
    assert "column.txt" in result.stderr


# model table

def test_columns_reader_accepts_whole_table(tmp_path):
    levels = datasheet_plots.read_columns(write_columns(tmp_path / "columns.csv"))
    assert sorted(levels) == [1.3, 1.85, 2.4]
    untrimmed, trimmed = levels[1.85]
    assert len(untrimmed) == len(trimmed) == 256
    assert untrimmed[10] == pytest.approx(0.51)


@pytest.mark.parametrize("case, message", [
    ("columns_garbled.csv", "unreadable number"),
    ("columns_short_row.csv", "3 fields"),
    ("columns_bad_header.csv", "first line must be"),
])
def test_columns_reader_rejects_garbled_file(case, message):
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_columns(CASES / case)


def test_columns_reader_rejects_missing_row(tmp_path):
    path = write_columns(tmp_path / "columns.csv", skip=(17, 2.4))
    with pytest.raises(datasheet_plots.PlotError, match="no row for column 17 at 2.4 V"):
        datasheet_plots.read_columns(path)


def test_columns_reader_rejects_repeated_row(tmp_path):
    path = write_columns(tmp_path / "columns.csv", repeat=(3, 1.3))
    with pytest.raises(datasheet_plots.PlotError, match="appears twice"):
        datasheet_plots.read_columns(path)


def test_columns_reader_rejects_unknown_level(tmp_path):
    path = write_columns(tmp_path / "columns.csv")
    path.write_text(path.read_text().replace("\n5,1.85,", "\n5,1.9,"))
    with pytest.raises(datasheet_plots.PlotError, match="level 1.9 V"):
        datasheet_plots.read_columns(path)


def test_columns_reader_rejects_missing_file(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="no model table"):
        datasheet_plots.read_columns(tmp_path / "columns.csv")


# column runs

COLUMN_LEVELS = [(240e-6, 1.3), (260e-6, 2.4), (280e-6, 1.3), (300e-6, 1.85), (320e-6, 1.3), (330e-6, 2.4),
                 (340e-6, 1.85)]
COLUMN_CORNERS = {"typical": "tt, 3.3 V, 27 C", "slow_cold": "ss, 3 V, -20 C", "fast_hot": "ff, 3.6 V, 85 C"}


def column_table(path, levels=COLUMN_LEVELS, settled_mv=0.5):
    """A column run on a 10 ns grid: trapezoid phases, the bench's levels, and a far end that
    follows the level at once except after PH2 rises at 330 us, where it settles with 1 us."""
    time = np.arange(0, 38011) * 10e-9
    phase = np.mod(time, 20e-6)
    ph1 = np.interp(phase, [0, 10e-9, 9.9e-6, 9.91e-6, 20e-6], [0, 3.3, 3.3, 0, 0])
    ph1[time < 10e-6] = 3.3
    ph2 = np.interp(phase, [0, 10e-6, 10.01e-6, 19.9e-6, 19.91e-6, 20e-6], [0, 0, 3.3, 3.3, 0, 0])
    points, values, value = [0.0], [1.85], 1.85
    for change, new in levels:
        points += [change, change + 50e-9]
        values += [value, new]
        value = new
    level = np.interp(time, points + [time[-1]], values + [value])
    far = level + settled_mv * 1e-3
    after = time >= 330e-6
    far[after & (time < 340e-6)] = 2.4 + settled_mv * 1e-3 - 1.1 * np.exp(-(time[after & (time < 340e-6)] - 330e-6) / 1e-6)
    columns = {"time": time, "ph1": ph1, "ph2": ph2, "out": far, "far": far, "level": level,
               "done": np.where(time > 229.9e-6, 1.2, 0.0), "rst": np.where(time > 10.2e-6, 1.2, 0.0),
               "isupply": np.full_like(time, 12e-6)}
    path.write_text(" ".join(columns) + "\n" + "\n".join(
        " ".join(f"{value:.9g}" for value in row) for row in np.column_stack(list(columns.values()))) + "\n")
    return path


def column_folder(signoff, levels=COLUMN_LEVELS):
    first = None
    for corner, conditions in COLUMN_CORNERS.items():
        run = signoff / "isabo" / "spec" / "column" / corner
        run.mkdir(parents=True)
        if first is None:
            first = column_table(run / "column.txt", levels)
        else:
            (run / "column.txt").write_text(first.read_text())
        (run / "run.sp").write_text(f"* run at {conditions}\n.option seed=1 method=gear\n")
        (run / "cells.spice").write_text("* isabo_core, extracted by Magic\n")
        table = measure.read_table(run / "column.txt")
        residual = post_column.residual_mv(table, post_column.column_lines(table)[2])
        (run / "post.log").write_text(f"residual_mv = {residual:.6g}\n")
    return signoff


def test_transient_zooms_on_the_rising_step_at_the_start_of_a_line(tmp_path):
    signoff = column_folder(tmp_path / "signoff")
    runs = datasheet_plots.load_transient(signoff)
    assert post_column.rising_step_line(runs[0]["table"], runs[0]["lines"]) == 1
    result = run_script(signoff, tmp_path / "out", "--plot", "transient")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "transient.png").stat().st_size > 10000


def test_transient_without_a_step_at_phase_two_fails(tmp_path):
    levels = [(240e-6, 1.3), (260e-6, 2.4), (280e-6, 1.3), (300e-6, 1.85), (320e-6, 2.4), (340e-6, 1.85)]
    signoff = column_folder(tmp_path / "signoff", levels)
    result = run_script(signoff, tmp_path / "out", "--plot", "transient")
    assert result.returncode != 0
    assert "no rising full-scale step at the start of a phase two" in result.stderr
    assert not (tmp_path / "out" / "transient.png").exists()
