import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossing  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.0
LINE = 20e-6
SEQUENCE = (1.85, 1.3, 2.4, 1.3, 1.85)


def gray_levels(offsets_mv, sequence=SEQUENCE, stop=100.1e-6):
    """A bench table from time zero with PH1 high: the far end sits offsets_mv[k] off the level in line k + 1."""
    time = np.arange(0, stop, 50e-9)
    phase = np.mod(time, LINE)
    ph1 = np.where(phase < 9.9e-6, VDD, 0.0)
    ph2 = np.where((phase > 10.0e-6) & (phase < 19.9e-6), VDD, 0.0)
    index = np.minimum((time // LINE).astype(int), len(sequence) - 1)
    level = np.array(sequence)[index]
    offset = np.concatenate([[0.0], np.array(offsets_mv) * 1e-3])[np.minimum(index, len(offsets_mv))]
    far = level + np.where(phase >= 10.0e-6, offset, 0.0)
    return {"time": time, "ph1": ph1, "ph2": ph2, "far": far, "level": level}


# isabo_cal replica

def test_calibration_alternating_decisions():
    tried, first, second, total = crossing.calibration([1, 0, 1, 0, 1] * 2)
    assert tried == [16, 24, 20, 22, 21, 16, 8, 12, 10, 11]
    assert (first, second, total) == (21, 10, 32)


def test_calibration_end_codes():
    # COMP high throughout: every bit kept, then every bit dropped with SWAP high
    assert crossing.calibration([1] * 10)[1:] == (31, 0, 32)
    assert crossing.calibration([1] * 5 + [0] * 5)[1:] == (31, 31, 63)
    assert crossing.calibration([0] * 10)[1:] == (0, 31, 32)


def test_calibration_needs_ten_decisions():
    with pytest.raises(measure.MeasureError, match="9 decisions"):
        crossing.calibration([1] * 9)


# ngspice log

def case_log():
    return (CASES / "crossing_log.txt").read_text()


def test_codes_from_log():
    assert crossing.codes(case_log(), 2) == (21, 10, 32, 1)


def test_codes_one_line_per_trial():
    log = "\n".join(line for line in case_log().splitlines() if not line.startswith("trial ") or line.split()[3] == "0")
    assert crossing.codes(log, 1) == (21, 10, 32, 0)


def test_codes_other_than_isabo_cal():
    with pytest.raises(measure.MeasureError, match="applied"):
        crossing.codes(case_log().replace("codes 21 10 32", "codes 21 10 33"), 2)
    with pytest.raises(measure.MeasureError, match="tried codes"):
        crossing.codes(case_log().replace("trial 1 8 0 0 1", "trial 1 8 0 1 1"), 2)


def test_codes_undecided_comparator():
    with pytest.raises(measure.MeasureError, match="between the rails"):
        crossing.codes(case_log().replace("trial 0 22 0 0 1", "trial 0 22 0 0 0"), 2)


def test_codes_missing_or_garbled_trial():
    with pytest.raises(measure.MeasureError, match="lines"):
        crossing.codes(case_log().replace("trial 0 20 1 1 1\n", ""), 2)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        crossing.codes(case_log().replace("trial 0 20 1 1 1", "trial 0 2O 1 1 1"), 2)
    with pytest.raises(measure.MeasureError, match="9 trials"):
        crossing.codes(case_log().replace("trial 1 11 ", "skipped "), 2)


STALL = "doAnalyses: TRAN:  Timestep too small; time = 1.9904e-05\ntran simulation(s) aborted\n"


def test_clean_log():
    assert crossing.problems(case_log()) == []


def test_stall_run_again():
    log = case_log().replace("trial 0 20 0 1 1\n", STALL + "retry 0 20\n"
                             "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\ntrial 0 20 0 1 1\n")
    assert crossing.problems(log) == []
    crossing.check_temperatures(log, -20.0, 85.0)
    assert crossing.codes(log, 2)[:3] == (21, 10, 32)


def test_stall_not_run_again():
    log = case_log().replace("trial 0 20 0 1 1\n", STALL + "trial 0 20 0 1 1\n")
    assert len(crossing.problems(log)) == 2
    log = case_log().replace("codes 21 10 32\n", "codes 21 10 32\n" + STALL)
    assert len(crossing.problems(log)) == 2


def test_failed_measure_in_log():
    log = case_log().replace("trial 0 24 0 0 1", "Error: measure  sample  find(AT) : out of interval\ntrial 0 24 0 0 1")
    assert crossing.problems(log) == ["Error: measure  sample  find(AT) : out of interval"]


def test_temperatures_in_order():
    crossing.check_temperatures(case_log(), -20.0, 85.0)
    with pytest.raises(measure.MeasureError, match="expected"):
        crossing.check_temperatures(case_log(), 85.0, -20.0)
    with pytest.raises(measure.MeasureError, match="expected"):
        crossing.check_temperatures(case_log().replace("TEMP = 85.0", "TEMP = 27.0"), -20.0, 85.0)


# residual

def test_residual_worst_line():
    assert crossing.residual_mv(gray_levels([0.4, -1.5, 0.9, 0.2])) == pytest.approx(1.5, abs=1e-6)


def test_residual_ignores_warm_up_line():
    table = gray_levels([0.4, -1.5, 0.9, 0.2])
    table["far"] = np.where(table["time"] < LINE, table["far"] + 5e-3, table["far"])
    assert crossing.residual_mv(table) == pytest.approx(1.5, abs=1e-6)


def test_residual_wrong_sequence():
    with pytest.raises(measure.MeasureError, match="levels"):
        crossing.residual_mv(gray_levels([0, 0, 0, 0], sequence=(1.85, 2.4, 1.3, 2.4, 1.85)))


def test_residual_short_run():
    with pytest.raises(measure.MeasureError, match="3 whole lines"):
        crossing.residual_mv(gray_levels([0, 0, 0, 0], stop=80.1e-6))


def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossing.py"), "up"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert "residual_mv" not in done.stdout
