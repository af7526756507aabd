import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import slice_bench  # noqa: E402

VDD = 3.3
LINE = slice_bench.LINE
LEVELS = {0: 1.3, 32: 1.85, 63: 2.4}


def slice_table(taps, offsets_mv, tap_error_mv=0.0, ratio=248.0, step=20e-9):
    """A slice table: column k's far end sits offsets_mv[k][line] off its tap in phase two of each line."""
    time = np.arange(0, len(taps) * LINE + 0.1e-6, step)
    phase = np.mod(time, LINE)
    index = np.minimum((time // LINE).astype(int), len(taps) - 1)
    table = {"time": time,
             "ph1": np.where(phase < 9.9e-6, VDD, 0.0),
             "ph2": np.where((phase > 10.0e-6) & (phase < 19.9e-6), VDD, 0.0),
             "vdd_first": np.full(time.shape, -12e-6),
             "vdd_aggregate": np.full(time.shape, -12e-6 * ratio)}
    selected = np.array(taps)[index]
    for tap, level in LEVELS.items():
        table[f"tap{tap}"] = np.where(selected == tap, level + tap_error_mv * 1e-3, level)
    level = np.array([LEVELS[tap] for tap in taps])[index]
    table["farall"] = level.copy()
    for column, offsets in enumerate(offsets_mv, start=1):
        offset = np.array(offsets)[index] * 1e-3
        table[f"far{column}"] = level + np.where(phase >= 10.0e-6, offset, 0.0)
    return table


def measured(table, taps, first):
    return slice_bench.measured_lines(table, taps, first)


TAPS = [32, 0, 63, 32, 63, 0, 32]


def flat(value_mv):
    return [[value_mv] * len(TAPS) for _ in range(slice_bench.COLUMNS)]


def test_residual_known_answer():
    offsets = flat(0.5)
    table = slice_table(TAPS, offsets)
    result = slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))
    assert result["slice_residual_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["slice_tap_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["aggregate_columns"] == pytest.approx(248.0)


def test_residual_worst_column_in_both_orders():
    for worst in (1, slice_bench.COLUMNS):
        offsets = flat(0.2)
        offsets[worst - 1][4] = -3.0
        table = slice_table(TAPS, offsets)
        result = slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))
        assert result["slice_residual_mv"] == pytest.approx(3.0, abs=1e-6)
        assert result[f"column{worst}_residual_mv"] == pytest.approx(3.0, abs=1e-6)


def test_warm_up_line_is_not_judged():
    offsets = flat(0.1)
    for column in offsets:
        column[0] = 9.0
    table = slice_table(TAPS, offsets)
    result = slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))
    assert result["slice_residual_mv"] == pytest.approx(0.1, abs=1e-6)


def test_tap_error_read_against_unloaded_level():
    table = slice_table(TAPS, flat(0.0), tap_error_mv=0.7)
    result = slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))
    assert result["slice_tap_error_mv"] == pytest.approx(0.7, abs=1e-6)
    assert result["tap_error_phase1_mv"] == pytest.approx(0.7, abs=1e-6)


def test_column_spread_of_middle_lines():
    offsets = flat(0.0)
    for column, values in enumerate(offsets):
        for line, tap in enumerate(TAPS):
            if tap == 32:
                values[line] = 1.0 if column % 2 else -1.0
    table = slice_table(TAPS, offsets)
    result = slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))
    expected = np.std([1.0 if column % 2 else -1.0 for column in range(slice_bench.COLUMNS)], ddof=1)
    assert result["column_spread_mv"] == pytest.approx(expected, rel=1e-6)


def test_dropped_multiplier_fails():
    table = slice_table(TAPS, flat(0.0), ratio=1.0)
    with pytest.raises(measure.MeasureError, match="m was not applied"):
        slice_bench.figures(table, LEVELS, measured(table, TAPS, 1))


def test_missing_line_fails():
    table = slice_table(TAPS[:-1], flat(0.0))
    with pytest.raises(measure.MeasureError, match="measured lines"):
        measured(table, TAPS, 1)


def test_unloaded_levels():
    assert slice_bench.unloaded("x\nunloaded 1.3 1.85 2.4\n") == {0: 1.3, 32: 1.85, 63: 2.4}


@pytest.mark.parametrize("log", ["no levels here\n", "unloaded 1.3 abc 2.4\n", "unloaded 1.3 2.4 1.85\n",
                                 "unloaded 1.3 1.85 2.4\nunloaded 1.3 1.85 2.4\n"])
def test_unloaded_levels_refused(log):
    with pytest.raises(measure.MeasureError):
        slice_bench.unloaded(log)


def test_select_waveforms_follow_the_schedule():
    waves = slice_bench.select_waveforms([32, 0, 0, 63], vdd_word="V")
    assert waves["SELECT_32"] == "0 V 2.005e-05 V 2.006e-05 0"
    assert waves["SELECT_32B"] == "0 0 2.005e-05 0 2.006e-05 V"
    assert waves["SELECT_0"] == "0 0 2.005e-05 0 2.006e-05 V 6.005e-05 V 6.006e-05 0"
    assert waves["SELECT_63"] == "0 0 6.005e-05 0 6.006e-05 V"
