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
    assert failed(bench.check_case(case, made_up(case, model, delay=2 * bench.LINE), model)) == ["done_edge", "done_time"]


def test_checks_catch_an_unknown_output(model):
    case = plain_case()
    result = made_up(case, model)
    moment, outputs = result.outputs[3]
    result.outputs[3] = (moment, outputs._replace(h=None))
    assert failed(bench.check_case(case, result, model)) == ["known_outputs"]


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


# standby

LINE, EDGE, MICRO = bench.LINE, bench.EDGE, bench.MICRO
RELEASE = LINE + 3_300_000
ARMED = bench.Outputs(bench.FIRST_TRIAL, 0, 1, 0, 1, 0)
STOPPED = bench.Outputs(bench.FIRST_TRIAL, 0, 0, 0, 0, 0)


def standby_case(spans, extra=(), clock=(), release=RELEASE):
    case = bench.standby_case("made_up", np.random.default_rng(1), spans, extra, clock, release=release)
    case.noise = np.zeros(bench.DEPTH)
    return case


def test_clock_edges_skip_a_stop():
    case = standby_case([(5 * LINE + MICRO, 9 * LINE)], clock=[(5 * LINE + 3 * MICRO, 7 * LINE + 2 * MICRO)])
    edges = bench.clock_edges(case)
    assert bench.edge(4) in edges and bench.edge(7) in edges
    assert bench.edge(5) not in edges and bench.edge(6) not in edges
    assert len(edges) == case.lines - 2


def test_clock_edges_stopped_low_skip_the_next_fall():
    # stopped after the fall of line 5, PH1 stays low through line 6 and returns in line 7
    case = standby_case([(5 * LINE + 11 * MICRO, 9 * LINE)], clock=[(5 * LINE + 15 * MICRO, 6 * LINE + 12 * MICRO)])
    edges = bench.clock_edges(case)
    assert bench.edge(5) in edges and bench.edge(6) not in edges and bench.edge(7) in edges


def test_clock_stop_at_a_phase_edge():
    case = standby_case([(5 * LINE, 9 * LINE)], clock=[(6 * LINE + EDGE + bench.GAP, 7 * LINE + MICRO)])
    with pytest.raises(bench.BenchError, match="exactly at a phase edge"):
        bench.clock_edges(case)


def test_clock_left_stopped():
    case = standby_case([(5 * LINE, 9 * LINE)], [(6 * LINE + MICRO, bench.CLOCK, 0)])
    with pytest.raises(bench.BenchError, match="phases stopped"):
        bench.clock_edges(case)


def test_standby_left_high():
    case = standby_case([], [(6 * LINE + MICRO, bench.STANDBY, 1)])
    with pytest.raises(bench.BenchError, match="STBY high"):
        bench.clock_edges(case)


def test_standby_exactly_at_an_edge():
    case = standby_case([(bench.edge(4), bench.edge(5) + MICRO)])
    with pytest.raises(bench.BenchError, match="moves STBY exactly at a sampling edge"):
        bench.expectation(case)


def test_pulse_between_edges_restarts_at_the_next():
    fall = 4 * LINE + 6 * MICRO
    expected = bench.expectation(standby_case([(4 * LINE + 2 * MICRO, fall)]))
    assert expected.stops == [(bench.edge(4), ARMED)]
    assert (expected.start, expected.bound, expected.cause) == (fall, fall + 240 * MICRO, bench.STANDBY)
    assert expected.finish == bench.edge(4) + 11 * LINE


def test_standby_across_edges_idles_then_arms():
    fall = 6 * LINE + 2 * MICRO
    expected = bench.expectation(standby_case([(4 * LINE + 2 * MICRO, fall)]))
    assert expected.stops == [(bench.edge(4), STOPPED), (bench.edge(5), STOPPED), (bench.edge(6), ARMED)]
    assert expected.start == fall and expected.finish == bench.edge(17)


def test_standby_with_done_high_changes_nothing():
    expected = bench.expectation(standby_case([(12 * LINE + 2 * MICRO, 15 * LINE)]))
    assert expected.stops == []
    assert (expected.start, expected.finish, expected.cause) == (RELEASE, bench.edge(11), bench.RESET)


def test_standby_just_before_the_last_decision():
    expected = bench.expectation(standby_case([(bench.edge(11) - 1, bench.edge(12) + MICRO)]))
    assert expected.stops[0] == (bench.edge(11), STOPPED)
    assert expected.finish == bench.edge(24)


def test_release_in_standby_waits():
    fall = 3 * LINE + MICRO
    expected = bench.expectation(standby_case([(MICRO, fall)]))
    assert expected.stops[0] == (bench.edge(1), STOPPED)
    assert expected.start == fall and expected.finish == bench.edge(14)


def test_standby_in_reset_is_forgotten():
    expected = bench.expectation(standby_case([(MICRO, 2 * MICRO)]))
    assert expected.stops == [] and expected.start == RELEASE


def test_standby_and_enable_start_at_the_later():
    low, high = 4 * LINE + 3 * MICRO, 6 * LINE + 4 * MICRO
    enable = [(low, bench.ENABLE, 0), (high, bench.ENABLE, 1)]
    later = bench.expectation(standby_case([(5 * LINE + 2 * MICRO, 7 * LINE + 5 * MICRO)], enable))
    assert (later.start, later.cause) == (7 * LINE + 5 * MICRO, bench.STANDBY)
    earlier = bench.expectation(standby_case([(5 * LINE + 2 * MICRO, 5 * LINE + 12 * MICRO)], enable))
    assert (earlier.start, earlier.cause) == (high, bench.ENABLE)


def test_phases_back_after_standby_start_the_bound():
    back = 8 * LINE + MICRO
    expected = bench.expectation(standby_case([(5 * LINE + MICRO, 6 * LINE + 5 * MICRO)],
                                              clock=[(5 * LINE + 3 * MICRO, back)]))
    assert (expected.start, expected.cause) == (back, bench.CLOCK)


def test_checks_catch_a_missed_standby(model):
    # a pulse during the search that the logic does not notice
    case = standby_case([(5 * LINE + 2 * MICRO, 5 * LINE + 3 * MICRO)])
    result = made_up(plain_case(case.residual, case.offset), model)
    result.edges = [(bench.edge(number), 1) for number in range(case.lines)]
    result.end = case.lines * LINE
    assert failed(bench.check_case(case, result, model)) == ["done_edge", "standby_stop"]


def test_standby_delay_of_a_made_up_result(model):
    case = standby_case([(MICRO, 3 * LINE + MICRO)])
    result = bench.Result(0, 0, end=case.lines * LINE)
    result.outputs = [(0, STOPPED), (bench.edge(14), bench.Outputs(18, 1, 1, 0, 0, 1))]
    assert bench.standby_delay(case, result) == bench.edge(14) - (3 * LINE + MICRO)
    assert bench.standby_delay(plain_case(), result) is None


def test_bench_runs_standby_cases(model, tmp_path):
    cases = [case for case in bench.build_cases() if case.name.startswith("standby_clock")]
    results = bench.simulate(cases, model, bench.RTL, tmp_path)
    checks = [check for case, result in zip(cases, results) for check in bench.check_case(case, result, model)]
    assert len(cases) == 6 and failed(checks) == []


def test_bench_rejects_an_unknown_signal(model, tmp_path):
    case = plain_case()
    case.events.append((2 * LINE, 7, 1))
    case.events.sort(key=lambda event: event[0])
    with pytest.raises(bench.BenchError, match="vvp exited"):
        bench.simulate([case], model, bench.RTL, tmp_path)


def test_bench_catches_a_logic_without_the_flag(model, tmp_path):
    source = (ROOT / "rtl" / "isabo_cal.sv").read_text()
    assert "assign standby = STBY || pending;" in source
    rtl = tmp_path / "isabo_cal.sv"
    rtl.write_text(source.replace("assign standby = STBY || pending;", "assign standby = STBY;"))
    cases = [case for case in bench.build_cases() if case.name.startswith("standby_pulse_decision")]
    results = bench.simulate(cases, model, rtl, tmp_path)
    checks = [check for case, result in zip(cases, results) for check in bench.check_case(case, result, model)]
    assert {"standby_stop", "done_edge", "known_outputs"} <= set(failed(checks))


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
    samples[(4, "standby")] = "100000x010"
    assert sorted(reset_test.unknown(samples)) == ["COMP_EN", "TRIM[2]", "TRIM_ON"]


def test_reset_output_without_standby_instances():
    text = "".join(f"sample {number} {instance} 1000001010\n" for number in range(reset_test.SAMPLES)
                   for instance in ("on", "off"))
    with pytest.raises(reset_test.ResetError, match="samples"):
        reset_test.parse(text + "finish\n")


def test_bench_catches_a_flag_that_reset_leaves(model, tmp_path):
    source = (ROOT / "rtl" / "isabo_cal.sv").read_text()
    wanted = "always_ff @(negedge CLK or negedge RST_N or posedge set) begin"
    assert wanted in source
    rtl = tmp_path / "isabo_cal.sv"
    rtl.write_text(source.replace(wanted, "always_ff @(negedge CLK or posedge set) begin"))
    cases = [case for case in bench.build_cases() if case.name == "standby_before_short_reset"]
    results = bench.simulate(cases, model, rtl, tmp_path)
    assert failed(bench.check_case(cases[0], results[0], model)) == ["done_edge", "done_time"]
