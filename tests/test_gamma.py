import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post_gamma  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3
LINE = 20e-6
STEP = 5e-9
ORDER = (0, 0, 32, 63, 32, 0)
LEVELS = {tap: post_gamma.ideal_level(tap) for tap in post_gamma.TAPS}
OPERATING_POINT = post_gamma.read_operating_point(CASES / "gamma_op.txt")


def lines_table(dip=0.3, tau=0.5e-6, residuals=(0.5e-3,) * 6, alone=0.4e-3, ione=11.7e-6, ratio=255.0):
    """Six lines of the bench: the selected tap dips by dip at PH1 rising and recovers with tau."""
    time = np.arange(0, 120.1e-6, STEP)
    phase = np.mod(time, LINE)
    line_index = np.minimum((time // LINE).astype(int), len(ORDER) - 1)
    ph1 = np.where((time < 9.905e-6) | ((phase > 1e-9) & (phase < 9.905e-6)), VDD, 0.0)
    ph2 = np.where((phase > 10.005e-6) & (phase < 19.905e-6), VDD, 0.0)
    columns = {"time": time, "ph1": ph1, "ph2": ph2}
    selected = np.array(ORDER)[line_index]
    for tap in post_gamma.TAPS:
        dipping = (selected == tap) & (time >= LINE) & (phase >= 4e-9)
        recovery = np.exp(-np.maximum(phase - 5e-9, 0) / tau)
        columns[f"tap{tap}"] = LEVELS[tap] - np.where(dipping, dip * recovery, 0.0)
        columns[f"s{tap}"] = np.where(selected == tap, VDD, 0.0)
    columns["level"] = np.array([LEVELS[tap] for tap in selected])
    columns["far"] = columns["level"] + np.array(residuals)[line_index]
    columns["far_alone"] = columns["level"] + alone
    columns["ione"] = np.full_like(time, -ione)
    columns["irest"] = np.full_like(time, -ione * ratio)
    return columns


def figures(**changes):
    return post_gamma.gamma_figures(lines_table(**changes), OPERATING_POINT)


def figures_with(columns, **operating):
    return post_gamma.gamma_figures(columns, dict(OPERATING_POINT, **operating))


def test_known_dip():
    result = figures()
    assert result["tap_peak_mv"] == pytest.approx(300, rel=1e-3)
    assert result["tap_settle_us"] == pytest.approx(0.5 * np.log(0.3 / 0.1e-3), abs=0.01)
    assert result["tap_phase1_mv"] < 1e-6
    assert result["tap_phase2_mv"] < 1e-6
    assert result["residual_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["residual_alone_mv"] == pytest.approx(0.4, rel=1e-6)
    assert result["shared_error_mv"] == pytest.approx(0.1, rel=1e-6)
    assert result["aggregate_ratio"] == pytest.approx(255, rel=1e-9)
    assert result["tap32_v"] == pytest.approx(1.3 + 1.1 * 32 / 63)
    assert result["errors"] == 0


def test_slow_tap_left_at_the_end_of_phase_one():
    # 3 us of time constant leaves 0.3 V x exp(-9.9/3) = 11 mV as T1 opens, and 0.4 mV at
    # the end of phase two
    result = figures(tau=3e-6)
    assert result["tap_phase1_mv"] == pytest.approx(300 * np.exp(-9.9 / 3), rel=0.02)
    assert result["tap_phase2_mv"] == pytest.approx(300 * np.exp(-19.9 / 3), rel=0.02)
    assert result["tap_settle_us"] == pytest.approx(9.9, abs=0.02)
    assert result["errors"] == 2


@pytest.mark.parametrize("before, counted", [(5e-9, False), (30e-9, True)])
def test_kick_before_the_phase_edge(before, counted):
    # 2 mV on tap 32 for 5 ns, ending the given time before PH1 falls in line three
    columns = lines_table()
    time = columns["time"]
    kick = (time > 49.905e-6 - before - 5e-9) & (time <= 49.905e-6 - before)
    columns["tap32"] = columns["tap32"] + np.where(kick, 2e-3, 0.0)
    result = figures_with(columns)
    if counted:
        assert result["tap_phase1_mv"] == pytest.approx(2.0 * 5 / 50, rel=0.25)
        assert result["tap_settle_us"] > 9.8
    else:
        assert result["tap_phase1_mv"] < 1e-6
        assert result["tap_settle_us"] < 5


def test_overshoot_counts_as_deviation():
    result = figures(dip=-0.3)
    assert result["tap_peak_mv"] == pytest.approx(300, rel=1e-3)
    assert result["errors"] == 0


@pytest.mark.parametrize("residuals", [(0, 0, 2e-3, 0.4e-3, 0.4e-3, 0.4e-3), (0, 0, 0.4e-3, 0.4e-3, 0.4e-3, -2e-3)])
def test_worst_residual_in_either_order(residuals):
    result = figures(residuals=residuals)
    assert result["residual_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["errors"] == 1


def test_shared_error_keeps_the_sign():
    result = figures(alone=-0.4e-3)
    assert result["residual_alone_mv"] == pytest.approx(0.4, rel=1e-6)
    assert result["shared_error_mv"] == pytest.approx(0.9, rel=1e-6)


def test_residual_against_the_selected_tap():
    columns = lines_table()
    columns["s32"], columns["s63"] = columns["s63"].copy(), columns["s32"].copy()
    assert figures_with(columns)["residual_mv"] > 500


def test_warm_up_lines_are_not_measured():
    assert figures(residuals=(9e-3, 9e-3, 0, 0, 0, 0))["residual_mv"] < 1e-6


def test_dropped_scaling_is_an_error():
    result = figures(ratio=1.0)
    assert result["aggregate_ratio"] == pytest.approx(1.0)
    assert result["errors"] == 1


@pytest.mark.parametrize("name, value", [("tap32_ohm", 401.0), ("path_kohm_1v30", 20.5), ("path_kohm_1v85", 20.5),
                                         ("path_kohm_2v40", 20.5), ("path_kohm_worst", 20.5)])
def test_operating_point_aims(name, value):
    assert figures_with(lines_table(), **{name: value})["errors"] == 1


def test_wrong_unloaded_level():
    columns = lines_table()
    columns["tap32"] = columns["tap32"] + 2e-3
    columns["far"] = columns["far"] + np.where(columns["s32"] > VDD / 2, 2e-3, 0.0)
    assert figures_with(columns)["errors"] == 1


def test_two_selects_high():
    columns = lines_table()
    columns["s0"] = np.full_like(columns["time"], VDD)
    with pytest.raises(measure.MeasureError, match="expected one"):
        figures_with(columns)


def test_short_run():
    columns = lines_table()
    kept = columns["time"] < 85e-6
    columns = {name: values[kept] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError, match="expected 4"):
        figures_with(columns)


def test_missing_signal():
    columns = lines_table()
    del columns["irest"]
    with pytest.raises(measure.MeasureError, match="no signal irest"):
        figures_with(columns)


def test_operating_point_file():
    assert OPERATING_POINT["tap32_ohm"] == pytest.approx(309.501)


def test_operating_point_garbled():
    with pytest.raises(measure.MeasureError, match="unreadable number"):
        post_gamma.read_operating_point(CASES / "gamma_op_garbled.txt")


def test_operating_point_short():
    with pytest.raises(measure.MeasureError, match="no tap32_ohm"):
        post_gamma.read_operating_point(CASES / "gamma_op_short.txt")


def test_operating_point_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="no operating-point file"):
        post_gamma.read_operating_point(tmp_path / "absent.txt")
