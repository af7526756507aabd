import subprocess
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


# the column bench's levels after calibration: (change, new level), each a 50 ns edge
SEQUENCE = [(240e-6, 1.3), (260e-6, 2.4), (280e-6, 1.3), (300e-6, 1.85), (320e-6, 1.3), (330e-6, 2.4),
            (340e-6, 1.85)]
EDGE = 50e-9


def level_of(time, sequence=SEQUENCE):
    points, values, value = [0.0], [1.85], 1.85
    for change, new in sequence:
        points += [change, change + EDGE]
        values += [value, new]
        value = new
    return np.interp(time, points + [time[-1]], values + [value])


def column_run(residual_at_24=1e-3, sequence=SEQUENCE):
    """A synthetic column run: release at 10.2 us, DONE at 229.9 us, seven lines."""
    time = np.linspace(0, 380.1e-6, 380101)
    ph1, ph2 = clocks(time)
    level = level_of(time, sequence)
    far = level + np.where(level == 2.4, residual_at_24, 0.5e-3)
    rst = np.where(time > 10.2e-6, 1.2, 0.0)
    done = np.where(time > 229.9e-6, 1.2, 0.0)
    supply = np.full_like(time, 12e-6)
    return {"time": time, "ph1": ph1, "ph2": ph2, "out": far.copy(), "far": far,
            "level": level, "done": done, "rst": rst, "isupply": supply}


def approach(table, start, stop, final, tau):
    """From start to stop, the far end moves exponentially from where it was to final."""
    time, far = table["time"], table["far"]
    inside = (time >= start) & (time < stop)
    initial = far[np.nonzero(inside)[0][0] - 1]
    far[inside] = final + (initial - final) * np.exp(-(time[inside] - start) / tau)


def lines_of(table):
    return post_column.column_lines(table)[2]


def test_column_figures_of_synthetic_run():
    figures = post_column.column_figures(column_run())
    assert figures["residual_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["done_us"] == pytest.approx(219.7, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(12.0, rel=1e-3)
    # the far end is inside the band from the level's edge at PH1 rising on
    assert figures["settle_us"] == 0.0
    assert figures["settle_phase1_us"] < 0.05
    assert figures["settle_residual_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["phase1_error_mv"] == 0.0


def test_column_residual_picks_worst_level():
    assert post_column.column_figures(column_run(3e-3))["residual_mv"] == pytest.approx(3.0, abs=1e-6)
    assert post_column.column_figures(column_run(-0.2e-3))["residual_mv"] == pytest.approx(0.5, abs=1e-6)


def test_column_lines_of_the_sequence():
    table = column_run()
    lines = lines_of(table)
    assert [round(line[0] * 1e6) for line in lines] == [240, 260, 280, 300, 320, 340, 360]
    assert post_column.full_steps(table, lines) == [1, 2]
    assert post_column.rising_step_line(table, lines) == 1
    assert post_column.phase_two_step_line(table, lines) == 4
    assert post_column.phase1_levels(table, lines)[4] == pytest.approx(1.3)
    assert post_column.levels(table, lines)[4] == pytest.approx(2.4)


def full_step_run(tau_up, tau_down, offset=-5e-3):
    """Both full steps approach their level plus offset in phase one and settle in phase two."""
    table = column_run(0.5e-3)
    for change, level, tau in ((260e-6, 2.4, tau_up), (280e-6, 1.3, tau_down)):
        approach(table, change, change + 10.005e-6, level + offset, tau)
        approach(table, change + 10.005e-6, change + 20e-6, level + 0.5e-3, 0.1e-6)
    return table


def phase1_expected(tau, start, final):
    # timed from the middle of the level's edge
    return (tau * np.log(abs(start - final) / 4e-3) - EDGE / 2) * 1e6


def test_phase_one_offset_beyond_the_band_still_gives_every_figure():
    # 5 mV low in phase one, within 0.5 mV at the end of phase two
    table = full_step_run(0.4e-6, 0.4e-6)
    figures = post_column.column_figures(table)
    expected_down = phase1_expected(0.4e-6, 2.4005, 1.295)
    assert figures["settle_phase1_us"] == pytest.approx(expected_down, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["done_us"] == pytest.approx(219.7, abs=0.01)
    assert figures["iq_ua"] == pytest.approx(12.0, rel=1e-3)
    # phase two takes the far end from 5 mV low to 0.5 mV high with a 0.1 us time constant,
    # from 270.005 us, and the settling is timed from PH2's own crossing
    start = (270.005e-6 - lines_of(table)[1][2]) * 1e6
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(5.5 / 4.5) + start, rel=1e-3)
    assert figures["phase1_error_mv"] == 0.0


@pytest.mark.parametrize("tau_up, tau_down, worse", [(0.3e-6, 0.6e-6, "down"), (0.6e-6, 0.3e-6, "up")])
def test_phase_one_settling_takes_the_worse_step(tau_up, tau_down, worse):
    figures = post_column.column_figures(full_step_run(tau_up, tau_down, offset=2e-3))
    expected = {"up": phase1_expected(tau_up, 1.3005, 2.402), "down": phase1_expected(tau_down, 2.4005, 1.302)}
    assert figures["settle_phase1_us"] == pytest.approx(expected[worse], rel=1e-3)
    assert expected[worse] > 1.9 * min(expected.values())


def enter_band_late(table, index, delay, level=2.4):
    """The far end stays 10 mV above the level from PH2 rising until delay later."""
    line = lines_of(table)[index]
    time = table["time"]
    late = (time >= line[2]) & (time < line[2] + delay)
    table["far"][late] = level + 10e-3
    return table


def test_settling_enters_the_band_nine_microseconds_after_phase_two():
    table = enter_band_late(column_run(), 1, 9e-6)
    assert post_column.column_figures(table)["settle_us"] == pytest.approx(9.0, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_from_either_side_of_the_band(sign):
    table = column_run()
    line = lines_of(table)[1]
    table["far"][(table["time"] >= line[2] - 1e-6) & (table["time"] < line[2])] = 2.4 - sign * 0.1
    approach(table, line[2], line[3] + 0.1e-6, 2.4 + sign * 1e-3, 1e-6)
    # |far - 2.4| falls to 4 mV where 101 mV exp(-t / tau) is down to 5 mV
    expected = np.log(101 / 5)
    assert post_column.column_figures(table)["settle_us"] == pytest.approx(expected, rel=1e-3)


def test_settling_reads_the_rising_step_at_the_start_of_a_line():
    # a late far end on the falling full step and on the line stepped at PH2 is not the settling
    table = enter_band_late(column_run(), 2, 7e-6, level=1.3)
    line = lines_of(table)[4]
    approach(table, line[2], line[3] + 0.1e-6, 2.43, 0.5e-6)
    figures = post_column.column_figures(table)
    assert figures["settle_us"] == 0.0
    assert figures["settle_residual_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(1.0, abs=1e-6)


def test_far_end_outside_the_band_has_no_settling_time(capsys):
    table = column_run()
    line = lines_of(table)[1]
    approach(table, line[2], line[3] + 0.1e-6, 2.405, 0.5e-6)
    figures = post_column.column_figures(table)
    assert isinstance(figures["settle_us"], post_column.Unmeasured)
    assert figures["residual_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["done_us"] == pytest.approx(219.7, abs=0.01)
    post_column.report(figures)
    printed = capsys.readouterr().out
    assert "settle_us = none (the far end ends phase two +5 mV from 2.4 V" in printed
    assert "residual_mv = 5" in printed


def test_column_without_a_rising_step_at_the_start_of_a_line():
    sequence = [(240e-6, 2.4), (260e-6, 1.3), (280e-6, 1.85), (300e-6, 1.6), (320e-6, 1.3), (330e-6, 2.4),
                (340e-6, 1.85)]
    with pytest.raises(measure.MeasureError, match="no rising full-scale step at the start of a line"):
        post_column.column_figures(column_run(sequence=sequence))


def test_column_without_a_step_at_phase_two():
    sequence = [(240e-6, 1.3), (260e-6, 2.4), (280e-6, 1.3), (300e-6, 1.85), (320e-6, 2.4), (340e-6, 1.85)]
    with pytest.raises(measure.MeasureError, match="no rising full-scale step at the start of a phase two"):
        post_column.column_figures(column_run(sequence=sequence))


def test_column_without_done():
    table = column_run()
    table["done"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        post_column.column_figures(table)


def test_column_without_level():
    table = column_run()
    del table["level"]
    with pytest.raises(measure.MeasureError, match="no signal level"):
        post_column.column_figures(table)


def run_post(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post_column.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_post_column_missing_table(tmp_path):
    result = run_post("column", tmp_path / "column.txt")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert "=" not in result.stdout


def test_post_column_garbled_table():
    result = run_post("column", CASES / "column_garbled.txt")
    assert result.returncode != 0
    assert "unreadable number" in result.stderr
    assert "=" not in result.stdout


# level change, crossings and settling to the far end's own value

@pytest.mark.parametrize("before, after", [(1.3, 2.4), (2.4, 1.3)])
def test_change_time_is_the_half_way_point(before, after):
    time = np.linspace(0, 2e-6, 2001)
    value = np.interp(time, [0, 1e-6, 1.05e-6, 2e-6], [before, before, after, after])
    assert measure.change_time(time, value, 0.5e-6, 1.5e-6) == pytest.approx(1.025e-6, abs=1e-12)


def test_change_time_without_a_change():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(measure.MeasureError, match="no change"):
        measure.change_time(time, np.full_like(time, 1.85), 0.5e-6, 1.5e-6)


def test_first_crossing_direction_and_window():
    time = np.linspace(0, 10, 10001)
    value = np.interp(time, [0, 2, 3, 6, 7, 10], [0, 0, 1, 1, 0, 0])
    assert measure.first_crossing(time, value, 0.25, 0, 10, True) == pytest.approx(2.25)
    assert measure.first_crossing(time, value, 0.25, 0, 10, False) == pytest.approx(6.75)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.first_crossing(time, value, 0.25, 4, 10, True)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_to_final_value_away_from_the_level(sign):
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    far = 2.395 - sign * 1.1 * np.exp(-time / tau)
    expected = tau * np.log(1.1 / 4e-3)
    assert measure.settle_to_final(time, far, 0, 9.9e-6, 4e-3) == pytest.approx(expected, rel=1e-3)
    # against the level itself, 5 mV away, the same far end never settles
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.settle_time(time, far, 2.4, 0, 9.9e-6, 4e-3)


# opening of T1 and T2

def gate(time, crossing_at, rising, edge=4e-9):
    """A gate that crosses half supply crossing_at after each PH1 fall, at 9.905 us into a line."""
    phase = np.mod(time, LINE)
    at = 9.905e-6 + crossing_at
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(phase, [0, at - edge / 2, at + edge / 2, LINE], [low, low, high, high])


def switch_run(t1_gates, t2_gates):
    table = column_run()
    time = table["time"]
    for name, delay in zip(("p1f", "p1fb", "p1s", "p1sb"), (*t1_gates, *t2_gates)):
        table[name] = gate(time, delay, name.endswith("b"))
    return table


def test_switch_openings_known_times():
    openings = post_column.switch_openings(switch_run((3e-9, 2e-9), (10e-9, 8e-9)))
    assert len(openings) == 7
    for _, crossings in openings:
        assert crossings["p1f"] == pytest.approx(3e-9, abs=0.6e-9)
        assert crossings["p1fb"] == pytest.approx(2e-9, abs=0.6e-9)
        assert crossings["t1"] == pytest.approx(3e-9, abs=0.6e-9)
        assert crossings["t2"] == pytest.approx(10e-9, abs=0.6e-9)


def test_switch_openings_other_order(capsys):
    table = switch_run((9e-9, 12e-9), (4e-9, 3e-9))
    for _, crossings in post_column.switch_openings(table):
        assert crossings["t1"] == pytest.approx(12e-9, abs=0.6e-9)
        assert crossings["t2"] == pytest.approx(4e-9, abs=0.6e-9)
    post_column.print_switches(table)
    rows = capsys.readouterr().out.splitlines()[2:]
    assert len(rows) == 7
    assert all(row.split()[-1] == "T2" for row in rows)


def test_switch_openings_without_gates():
    with pytest.raises(measure.MeasureError, match="no signal p1f"):
        post_column.switch_openings(column_run())
