import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post_column  # noqa: E402
import post_steps  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3
LINE = 20e-6


def clocks(time):
    """Ideal PH1 and PH2 of the bench timing."""
    phase = np.mod(time, LINE)
    ph1 = np.where((phase > 5e-9) & (phase < 9.905e-6), VDD, 0.0)
    ph2 = np.where((phase > 10.005e-6) & (phase < 19.905e-6), VDD, 0.0)
    return ph1, ph2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


# reading

def test_read_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "t.txt", {"time": time, "OUT": 2 * time})
    table = measure.read_table(tmp_path / "t.txt")
    assert np.allclose(table["out"], 2 * time)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_number():
    with pytest.raises(measure.MeasureError, match="unreadable number"):
        measure.read_table(CASES / "garbled_table.txt")


def test_read_table_without_time():
    with pytest.raises(measure.MeasureError, match="no time column"):
        measure.read_table(CASES / "no_time_table.txt")


def test_read_table_short_row():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "short_row_table.txt")


def test_missing_signal():
    with pytest.raises(measure.MeasureError, match="no signal far"):
        measure.signal({"time": np.zeros(3)}, "far")


# basic measures

def test_mean_over_ramp():
    time = np.linspace(0, 1, 101)
    assert measure.mean_over(time, time, 0.2, 0.6) == pytest.approx(0.4)


def test_mean_over_outside_run():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_over(time, time, 0.5, 1.5)


def test_edges_direction():
    time = np.linspace(0, 4, 401)
    value = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert measure.edges(time, value, 0.5, True) == pytest.approx([1.005], abs=0.01)
    assert measure.edges(time, value, 0.5, False) == pytest.approx([3.005], abs=0.01)


def test_phases_of_two_lines():
    time = np.linspace(0, 2 * LINE + 1e-6, 41001)
    ph1, ph2 = clocks(time)
    lines = measure.phases(time, ph1, ph2, VDD)
    assert len(lines) == 2
    start, p1_end, p2_start, p2_end = lines[1]
    assert start == pytest.approx(20e-6, abs=5e-9)
    assert p1_end == pytest.approx(29.905e-6, abs=5e-9)
    assert p2_start == pytest.approx(30.005e-6, abs=5e-9)
    assert p2_end == pytest.approx(39.905e-6, abs=5e-9)


def test_phases_with_swapped_clocks_finds_other_order():
    time = np.linspace(0, 2 * LINE + 1e-6, 41001)
    ph1, ph2 = clocks(time)
    lines = measure.phases(time, ph2, ph1, VDD)
    assert lines[0][0] == pytest.approx(10.005e-6, abs=5e-9)


def test_phases_without_clock():
    time = np.linspace(0, LINE, 101)
    with pytest.raises(measure.MeasureError, match="no whole line"):
        measure.phases(time, np.zeros(101), np.zeros(101), VDD)


# residual and settling

def line_of(time):
    return measure.phases(time, *clocks(time), VDD)[0]


def test_residual_sign_free():
    time = np.linspace(0, LINE + 1e-6, 21001)
    line = line_of(time)
    far = np.full_like(time, 1.853)
    assert measure.residual(time, far, 1.85, line) == pytest.approx(3e-3, abs=1e-9)
    assert measure.residual(time, 2 * 1.85 - far, 1.85, line) == pytest.approx(3e-3, abs=1e-9)


def test_residual_reads_end_of_phase_two_only():
    time = np.linspace(0, LINE + 1e-6, 21001)
    line = line_of(time)
    far = np.where(time < 19e-6, 1.95, 1.851)
    assert measure.residual(time, far, 1.85, line) == pytest.approx(1e-3, abs=1e-9)


def test_settle_time_of_exponential():
    time = np.linspace(0, LINE + 1e-6, 42001)
    line = line_of(time)
    tau = 1e-6
    since = np.clip(time - line[2], 0, None)
    far = 2.4 - 0.1 * np.exp(-since / tau)
    expected = tau * np.log(0.1 / 4e-3)
    assert measure.settle_time(time, far, 2.4, line[2], line[3], 4e-3) == pytest.approx(expected, rel=0.01)


def test_settle_time_from_below_and_above_agree():
    time = np.linspace(0, LINE + 1e-6, 42001)
    line = line_of(time)
    since = np.clip(time - line[2], 0, None)
    below = 2.4 - 0.05 * np.exp(-since / 0.5e-6)
    above = 2.4 + 0.05 * np.exp(-since / 0.5e-6)
    assert measure.settle_time(time, below, 2.4, line[2], line[3], 4e-3) == pytest.approx(
        measure.settle_time(time, above, 2.4, line[2], line[3], 4e-3), rel=1e-3)


def test_settle_time_already_settled_is_zero():
    time = np.linspace(0, LINE + 1e-6, 21001)
    line = line_of(time)
    assert measure.settle_time(time, np.full_like(time, 2.401), 2.4, line[2], line[3], 4e-3) == 0.0


def test_settle_time_never_settles():
    time = np.linspace(0, LINE + 1e-6, 21001)
    line = line_of(time)
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.settle_time(time, np.full_like(time, 2.41), 2.4, line[2], line[3], 4e-3)


# step measure

def test_overshoot_of_plateau_without_ringing_is_zero():
    time = np.linspace(0, 10e-6, 10001)
    out = np.where(time < 1e-6, 1.8, 1.9 + 5e-3)
    assert measure.overshoot(time, out, 1e-6, 10e-6, 0.1) == 0.0


def test_overshoot_of_response_stopping_short_is_zero():
    time = np.linspace(0, 10e-6, 10001)
    out = 1.8 + 0.09 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.3e-6))
    assert measure.overshoot(time, out, 1e-6, 10e-6, 0.1) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_overshoot_known_four_percent_both_directions(direction):
    time = np.linspace(0, 10e-6, 20001)
    final = 1.85 + direction * 0.1
    out = np.where(time < 1e-6, 1.85, final)
    peak = (time > 2e-6) & (time < 2.2e-6)
    out = np.where(peak, final + direction * 0.004, out)
    assert measure.overshoot(time, out, 1e-6, 10e-6, direction * 0.1) == pytest.approx(4.0, abs=1e-6)


def test_overshoot_counts_only_the_step_direction():
    time = np.linspace(0, 10e-6, 20001)
    out = np.where(time < 1e-6, 1.85, 1.95)
    out = np.where((time > 2e-6) & (time < 2.2e-6), 1.945, out)
    assert measure.overshoot(time, out, 1e-6, 10e-6, 0.1) == pytest.approx(0.0, abs=1e-9)
    assert measure.overshoot(time, out, 1e-6, 10e-6, -0.1) == pytest.approx(5.0, abs=1e-6)


def test_overshoot_zero_step():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, time, 0, 1e-6, 0)


# phase-one error

@pytest.mark.parametrize("sign", [1, -1])
def test_remaining_error_of_exponential(sign):
    time = np.linspace(0, 10e-6, 100001)
    tau = 1e-6
    value = 2.4 - sign * 0.5 * np.exp(-time / tau)
    expected = 0.5 * np.exp(-9e-6 / tau)
    assert measure.remaining_error(time, value, 9e-6, 0.5e-6) == pytest.approx(expected, rel=1e-3)


def test_remaining_error_of_settled_line():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.remaining_error(time, np.full_like(time, 2.4), 9e-6, 0.5e-6) == 0.0


# currents, edges and worst

def test_average_current_sign_and_value():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, 10e-6, 20e-6)
    assert measure.average_current(time, current, 0, 20e-6) == pytest.approx(15e-6, rel=1e-2)
    assert measure.average_current(time, -current, 0, 20e-6) == pytest.approx(15e-6, rel=1e-2)


def test_first_rise_after_time():
    time = np.linspace(0, 10, 1001)
    value = np.where(((time > 2) & (time < 3)) | (time > 6), 1.2, 0.0)
    assert measure.first_rise(time, value, 0.6, 4) == pytest.approx(6.0, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, value, 0.6, 7)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 3.0


def test_worst_of_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# bench scripts on synthetic runs

def synthetic_steps(levels_at, size, delay):
    time = np.linspace(0, 3 * LINE, 60001)
    ph1, ph2 = clocks(time)
    level = np.full_like(time, 1.8)
    out = np.full_like(time, 1.8)
    for instant, value in levels_at:
        level = np.where(time >= instant, value, level)
        out = np.where(time >= instant + delay, value, out)
    return {"time": time, "ph1": ph1, "ph2": ph2, "out": out, "level": level}


def test_step_overshoots_find_both_steps_in_order():
    table = synthetic_steps([(20e-6, 1.9), (40e-6, 1.8)], 0.1, 0.5e-6)
    # 3 mV past the final value just after the first step, 6 mV under after the second
    time = table["time"]
    table["out"] = np.where((time > 21e-6) & (time < 21.2e-6), 1.903, table["out"])
    table["out"] = np.where((time > 41e-6) & (time < 41.2e-6), 1.794, table["out"])
    assert post_steps.step_overshoots(table, 0.1) == pytest.approx([3.0, 6.0], abs=1e-6)


def test_step_in_phase_two_measured_to_phase_two_end():
    table = synthetic_steps([(32e-6, 1.82)], 0.02, 0.2e-6)
    time = table["time"]
    table["out"] = np.where((time > 32.5e-6) & (time < 32.6e-6), 1.821, table["out"])
    assert post_steps.step_overshoots(table, 0.02) == pytest.approx([5.0], abs=1e-6)


def test_edge_with_a_tiny_time_step_is_one_step():
    # 50 ns edge sampled 0.1 fs apart in its middle, as ngspice does near a breakpoint
    time = np.array([0, 10e-6, 10.01e-6, 10.02e-6, 10.02e-6 + 1e-16, 10.03e-6, 10.05e-6, 20e-6])
    level = np.interp(time, [0, 10e-6, 10.05e-6, 20e-6], [1.85, 1.85, 1.83, 1.83])
    steps = post_steps.level_steps(time, level, 0.02)
    assert len(steps) == 1
    assert steps[0][1] == pytest.approx(-0.02, abs=1e-9)


def column_run(residual_at_24=1e-3):
    """A synthetic column run: release at 10.2 us, DONE at 229.9 us, seven lines."""
    time = np.linspace(0, 380.1e-6, 380101)
    ph1, ph2 = clocks(time)
    values = [1.85, 1.3, 2.4, 1.3, 1.85, 2.4, 1.85, 1.85]
    starts = [0, 240e-6, 260e-6, 280e-6, 300e-6, 320e-6, 340e-6, 360e-6]
    level = np.zeros_like(time)
    for start, value in zip(starts, values):
        level = np.where(time >= start, value, level)
    far = level + np.where(level == 2.4, residual_at_24, 0.5e-3)
    rst = np.where(time > 10.2e-6, 1.2, 0.0)
    done = np.where(time > 229.9e-6, 1.2, 0.0)
    supply = np.full_like(time, 12e-6)
    return {"time": time, "ph1": ph1, "ph2": ph2, "out": far.copy(), "far": far,
            "level": level, "done": done, "rst": rst, "isupply": supply}


def test_column_figures_of_synthetic_run():
    figures = post_column.column_figures(column_run())
    assert figures["residual_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["done_us"] == pytest.approx(219.7, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["settle_us"] == 0.0
    assert figures["settle_phase1_us"] == 0.0
    assert figures["phase1_error_mv"] == 0.0


def test_column_residual_picks_worst_level():
    assert post_column.column_figures(column_run(3e-3))["residual_mv"] == pytest.approx(3.0, abs=1e-6)
    assert post_column.column_figures(column_run(-0.2e-3))["residual_mv"] == pytest.approx(0.5, abs=1e-6)


def test_column_without_done():
    table = column_run()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        post_column.column_figures(table)
