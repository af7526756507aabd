import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402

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
