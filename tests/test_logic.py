import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_bench as bench  # noqa: E402
import reset_test  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESET_OUTPUTS = bench.Outputs(bench.FIRST_TRIAL, 0, 1, 0, 1, 0)


@pytest.fixture(scope="module")
def model():
    return bench.load_model()


def plain_case(residual=5.2e-3, offset=2.1e-3):
    case = bench.calibration_case("made_up", residual, offset, bench.LINE + 3_300_000)
    case.noise = np.zeros(bench.DEPTH)
    return case


def made_up(case, model, delay=0):
    """The trace that a correct logic leaves for a plain case, its search `delay` ps late."""
    release = bench.expectation(case).start
    edge = next(bench.EDGE + number * bench.LINE for number in range(case.lines)
                if bench.EDGE + number * bench.LINE > release) + delay
    noise = case.noise[:2 * bench.BITS]
    tried = [code for swapped, part in ((False, noise[:bench.BITS]), (True, noise[bench.BITS:]))
             for code in model.search(case.residual, case.step, case.offset, swapped, part)[1]]
    total = model.calibrate(case.residual, case.step, case.offset, tuple(noise))[2]

    result = bench.Result(0, 0, end=case.lines * bench.LINE)
    result.edges = [(bench.EDGE + number * bench.LINE, 1) for number in range(case.lines)]
    result.outputs.append((0, RESET_OUTPUTS))
    result.sets += [(0, bench.RESET, 0, RESET_OUTPUTS), (0, bench.ENABLE, 1, RESET_OUTPUTS),
                    (release, bench.RESET, 1, RESET_OUTPUTS)]
    for number, code in enumerate(tried):
        swap = int(number >= bench.BITS)
        if number:
            result.outputs.append((edge + number * bench.LINE, bench.Outputs(code, 0, 1, swap, 1, 0)))
        result.decisions.append(bench.Decision(edge + bench.DECIDED + number * bench.LINE, number, swap, 1,
                                               2 * code, 1, 1))
    result.outputs.append((edge + 2 * bench.BITS * bench.LINE, bench.Outputs(total // 2, total % 2, 1, 0, 0, 1)))
    return result


def failed(checks):
    return sorted({check.name for check in checks if not check.passed})


# trace of the testbench

def test_trace_small():
    results = bench.parse_trace(CASES / "logic_trace_small.txt", 1)
    assert results[0].decisions[0].half_steps == 32
    assert results[0].outputs[-1][1].trim == 24


def test_trace_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no trace file"):
        bench.parse_trace(tmp_path / "absent.txt", 1)


def test_trace_garbled():
    with pytest.raises(bench.BenchError, match="not a whole number"):
        bench.parse_trace(CASES / "logic_trace_garbled.txt", 1)


def test_trace_cut_short():
    with pytest.raises(bench.BenchError, match="cut short"):
        bench.parse_trace(CASES / "logic_trace_cut.txt", 1)


def test_trace_case_count():
    with pytest.raises(bench.BenchError, match="2 expected"):
        bench.parse_trace(CASES / "logic_trace_small.txt", 2)


def test_trace_unknown_record(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text((CASES / "logic_trace_small.txt").read_text().replace("edge 29900000 1", "edge 29900000 1 1"))
    with pytest.raises(bench.BenchError, match="unreadable record"):
        bench.parse_trace(path, 1)


# checks on made-up results

def test_checks_pass_a_correct_result(model):
    case = plain_case()
    assert failed(bench.check_case(case, made_up(case, model), model)) == []


def test_checks_catch_a_wrong_final_code(model):
    case = plain_case()
    result = made_up(case, model)
    moment, outputs = result.outputs[-1]
    result.outputs[-1] = (moment, outputs._replace(trim=outputs.trim + 1))
    assert failed(bench.check_case(case, result, model)) == ["ideal_trim", "model_code"]


def test_checks_catch_a_late_done(model):
    case = plain_case()
    assert failed(bench.check_case(case, made_up(case, model, delay=2 * bench.LINE), model)) == ["done_time"]


def test_checks_catch_comparator_left_on(model):
    case = plain_case()
    result = made_up(case, model)
    moment, outputs = result.outputs[-1]
    result.outputs[-1] = (moment, outputs._replace(comp_en=1))
    assert failed(bench.check_case(case, result, model)) == ["done_flags"]


def test_checks_catch_a_missing_decision(model):
    case = plain_case()
    result = made_up(case, model)
    del result.decisions[3]
    assert failed(bench.check_case(case, result, model)) == ["model_code", "search_trials"]


def test_raise_bound():
    case = bench.calibration_case("raised", 0.0, 0.0, bench.LINE + 3_300_000,
                                  [(4 * bench.LINE + 2_000_000, bench.ENABLE, 0),
                                   (6 * bench.LINE + 1_000_000, bench.ENABLE, 1)])
    expected = bench.expectation(case)
    assert expected.start == 6 * bench.LINE + 1_000_000
    assert expected.bound == expected.start + 240_000_000


def test_glitch_is_not_low():
    case = bench.calibration_case("glitch", 0.0, 0.0, bench.LINE + 3_300_000,
                                  [(4 * bench.LINE + 12_000_000, bench.ENABLE, 0),
                                   (4 * bench.LINE + 14_000_000, bench.ENABLE, 1)])
    expected = bench.expectation(case)
    assert (expected.start, expected.idle) == (bench.LINE + 3_300_000, [])


# the bench and the reset test as commands

def run_script(name, *arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / name), *arguments],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_bench_runs_few_cases(model, tmp_path):
    cases = bench.build_cases()[:2]
    results = bench.simulate(cases, model, bench.RTL, tmp_path)
    checks = [check for case, result in zip(cases, results) for check in bench.check_case(case, result, model)]
    assert len(checks) >= 10 and failed(checks) == []


def test_bench_without_rtl(tmp_path):
    done = run_script("logic_bench.py", "--rtl", str(tmp_path / "absent.sv"),
                      env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "no RTL file" in done.stderr
    assert "failures" not in done.stdout


def test_reset_without_icarus(tmp_path):
    done = run_script("reset_test.py", env={**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "iverilog not found" in done.stderr
    assert "unknown_outputs" not in done.stdout


def test_reset_without_rtl(tmp_path):
    done = run_script("reset_test.py", "--rtl", str(tmp_path / "absent.sv"),
                      env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "no RTL file" in done.stderr


def test_reset_catches_a_planted_x(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "isabo_cal.sv", tmp_path / "rtl")
    with open(CASES / "logic_reset_half.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=tmp_path, check=True)
    done = run_script("reset_test.py", "--rtl", str(tmp_path / "rtl" / "isabo_cal.sv"),
                      env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    assert "unknown_outputs = 1" in done.stdout and "unknown: H" in done.stderr


def test_reset_output_unfinished():
    with pytest.raises(reset_test.ResetError, match="did not finish"):
        reset_test.parse("sample 0 on 1000001010\n")


def test_reset_output_garbled():
    with pytest.raises(reset_test.ResetError, match="unreadable"):
        reset_test.parse("sample 0 on 10000?1010\nfinish\n")


def test_reset_counts_unknown_bits():
    samples = {(number, instance): "1000001010" for number in range(reset_test.SAMPLES)
               for instance in reset_test.INSTANCES}
    samples[(2, "off")] = "10z00010x0"
    assert sorted(reset_test.unknown(samples)) == ["COMP_EN", "TRIM[2]"]
