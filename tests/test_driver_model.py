import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import isabo_model as model  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import slice_record  # noqa: E402

from test_model import column  # noqa: E402

CASES = ROOT / "tests" / "cases"
RECORD = CASES / "slice_record"


# the shared tap's term

def test_a_buffer_that_follows_at_once_leaves_nothing_without_plate_wiring():
    assert model.tap_settling_term(1.1, 2e-12, 0.0, 250e3, 9e3, 310, 256, 0.0) == 0.0
    # with plate wiring, plate B does not follow INN in full and relaxes from there
    term = model.tap_settling_term(1.1, 1.9e-12, 0.1e-12, 250e3, 150e3, 100e3 / 256, 256, 0.0, phase=1e-6)
    assert term == pytest.approx(-1.1 * 0.05 * math.exp(-1) * 0.5, rel=1e-9)


def test_a_buffer_that_follows_at_t1_opening_leaves_the_step_in_r2_share():
    # OUT moves just as T1 opens, long after plate B has reached the old level's step
    assert model.tap_settling_term(1.1, 2e-12, 0.0, 250e3, 0.0, 0.0, 256, 50e-6, phase=50e-6) == pytest.approx(1.1)
    assert model.tap_settling_term(1.1, 2e-12, 0.0, 250e3, 250e3, 0.0, 256, 50e-6, phase=50e-6) == pytest.approx(0.55)
    # 256 columns on a tap of R2/256 take the same share as a path of R2
    assert model.tap_settling_term(1.1, 2e-12, 0.0, 250e3, 0.0, 250e3 / 256, 256, 50e-6,
                                   phase=50e-6) == pytest.approx(0.55)
    assert model.tap_settling_term(1.1, 2e-12, 0.0, 250e3, 0.0, 250e3 / 256, 128, 50e-6,
                                   phase=50e-6) == pytest.approx(1.1 / 1.5)


def test_tap_term_decays_with_its_time_constant():
    # (250k + 250k) x (1.9 pF + 0.1 pF) = 1 us
    assert model.tap_time_constant(1.9e-12, 0.1e-12, 250e3, 150e3, 100e3 / 256, 256) == pytest.approx(1e-6)
    term = model.tap_settling_term(1.1, 1.9e-12, 0.1e-12, 250e3, 150e3, 100e3 / 256, 256, 1.9e-6)
    assert term == pytest.approx(-0.55 * (math.exp(-9.9) - 0.95 * math.exp(-8)), rel=1e-9)


def test_tap_term_doubles_with_the_step_and_follows_its_sign():
    one = model.tap_settling_term(0.55, 2e-12, 60e-15, 250e3, 9e3, 310, 256, 1.2e-6)
    assert model.tap_settling_term(1.1, 2e-12, 60e-15, 250e3, 9e3, 310, 256, 1.2e-6) == pytest.approx(2 * one)
    assert model.tap_settling_term(-0.55, 2e-12, 60e-15, 250e3, 9e3, 310, 256, 1.2e-6) == pytest.approx(-one)
    # plate B overshoots the new level behind a late OUT, so a rise leaves OUT high
    assert one > 0


def test_no_tap_and_a_settled_step_leave_nothing():
    assert abs(model.tap_settling_term(1.1, 2e-12, 60e-15, 250e3, 0.0, 0.0, 256, 1e-6, phase=50e-6)) < 1e-15
    assert model.tap_deviation_term(0.0, 9e3, 310, 256) == 0.0
    assert model.tap_deviation_term(1e-10, 0.0, 0.0, 256) == 0.0


def test_buffer_delay_of_a_step_and_of_a_ramp():
    times = np.linspace(0, 3e-6, 3001)
    step = np.where(times < 2e-6, 0.0, 1.1)
    assert model.buffer_delay(times, step, 0.7e-6) == pytest.approx(2e-6, abs=1e-9)
    assert model.buffer_delay(times, -step, 0.7e-6) == pytest.approx(2e-6, abs=1e-9)
    # a ramp over 1 us weighs as tau ln((tau / 1 us) (exp(1 us / tau) - 1))
    ramp = 1.1 * np.clip(times / 1e-6, 0, 1)
    assert model.buffer_delay(times, ramp, 0.5e-6) == pytest.approx(0.5e-6 * math.log(0.5 * (math.e ** 2 - 1)),
                                                                    rel=1e-4)


@pytest.mark.parametrize("times, outputs", [([0.0, 1e-6, 0.5e-6], [0.0, 0.5, 1.0]), ([0.0, 1e-6], [1.0, 1.0]),
                                            ([0.0], [1.0]), ([0.0, 1e-6, 2e-6], [0.0, 1.0])])
def test_a_garbled_step_response_fails(times, outputs):
    with pytest.raises(model.ModelError):
        model.buffer_delay(times, outputs, 0.7e-6)


def test_tap_deviation_grows_with_the_columns():
    assert model.tap_deviation_term(1e-10, 0.0, 300, 256) == pytest.approx(-256 * 300 * 1e-10)
    assert model.tap_deviation_term(1e-10, 0.0, 300, 128) == pytest.approx(-128 * 300 * 1e-10)
    assert model.tap_deviation_term(1e-10, 9e3, 300, 256) == pytest.approx(-(9e3 + 76.8e3) * 1e-10)


@pytest.mark.parametrize("arguments", [(1.1, 0.0, 0.0, 250e3, 0.0, 300, 256, 1e-6),
                                       (1.1, 2e-12, 0.0, 0.0, 0.0, 300, 256, 1e-6),
                                       (1.1, 2e-12, 0.0, 250e3, -1.0, 300, 256, 1e-6),
                                       (1.1, 2e-12, 0.0, 250e3, 0.0, 300, 0, 1e-6),
                                       (1.1, 2e-12, 0.0, 250e3, 0.0, 300, 256, -1e-6),
                                       (1.1, 2e-12, 0.0, 250e3, 0.0, 300, 256, 10e-6)])
def test_a_tap_network_out_of_range_fails(arguments):
    with pytest.raises(model.ModelError):
        model.tap_settling_term(*arguments)


# the driver's average supply current

def test_average_current_over_one_update_a_second():
    # 4 mA for 256 lines of 20 us, 1 uA for the rest of the second
    average = model.average_current(4e-3, 1e-6, 256 * 20e-6)
    assert average == pytest.approx(4e-3 * 5.12e-3 + 1e-6 * (1 - 5.12e-3), rel=1e-12)
    assert average == pytest.approx(21.47488e-6, rel=1e-9)
    # swapped, the driver would average nearly its active current
    assert model.average_current(1e-6, 4e-3, 256 * 20e-6) == pytest.approx(3.979525e-3, rel=1e-6)
    assert model.average_current(4e-3, 1e-6, 2 * 256 * 20e-6) == pytest.approx(41.95e-6, rel=1e-3)


def test_average_current_at_the_ends_and_out_of_range():
    assert model.average_current(4e-3, 1e-6, 1.0) == pytest.approx(4e-3)
    assert model.average_current(4e-3, 1e-6, 0.0) == pytest.approx(1e-6)
    assert model.average_current(4e-3, 1e-6, 0.5, period=0.5) == pytest.approx(4e-3)
    for arguments in ((4e-3, 1e-6, 1.5), (4e-3, 1e-6, -1e-3), (-4e-3, 1e-6, 1e-3), (4e-3, -1e-6, 1e-3),
                      (4e-3, 1e-6, 0.0, 0.0)):
        with pytest.raises(model.ModelError):
            model.average_current(*arguments)


# the tap's term in the driver's prediction

def test_a_common_error_moves_the_mean_and_not_the_spread():
    columns = [column(phase_one_error={level: 3e-3 + 1e-4 * index for level in model.LEVELS},
                      switch_charge={level: -1e-15 * (1 + 0.01 * index) for level in model.LEVELS})
               for index in range(5)]
    common = {1.3: 0.2e-3, 1.85: -0.1e-3, 2.4: -0.3e-3}
    plain = model.driver(columns, 64, seed=3)
    shared = model.driver(columns, 64, seed=3, common=common)
    shift = np.array([common[level] for level in model.LEVELS])
    for name in ("untrimmed", "trimmed", "unquantised", "static"):
        assert np.allclose(shared[name] - plain[name], shift, atol=1e-12)
        assert np.allclose(shared[name].std(axis=0), plain[name].std(axis=0), atol=1e-12)
    # the calibration runs on a steady level, so it finds the same codes
    assert np.allclose(shared["trimmed"] - shared["untrimmed"], plain["trimmed"] - plain["untrimmed"], atol=1e-12)
    with pytest.raises(model.ModelError):
        model.driver(columns, 64, seed=3, common={1.5: 1e-3})


# the driver deck's figures

def settling_table(time_constant=0.5e-6):
    """OUT stepping 1.1 V up at 40 us and down at 60 us, each an exponential of the given time constant."""
    time = np.linspace(0, 69.9e-6, 69901)
    out = np.full_like(time, 1.3)
    rising = (time >= 40e-6) & (time < 60e-6)
    out[rising] = 2.4 - 1.1 * np.exp(-(time[rising] - 40e-6) / time_constant)
    falling = time >= 60e-6
    out[falling] = 1.3 + 1.1 * np.exp(-(time[falling] - 60e-6) / time_constant)
    return {"time": time, "out": out}


def blocks(log="driver_log.txt", time_constant=0.5e-6):
    return model_bench.driver_blocks((CASES / log).read_text(), settling_table(time_constant))


def test_driver_blocks_from_a_deck_log():
    found = blocks()
    assert found["tap"] == pytest.approx(309.497)
    assert found["path"] == {1.3: 7255.04, 1.85: 8999.28, 2.4: 12619.0}
    assert found["r2"] == pytest.approx(252689)
    assert found["string"] == pytest.approx(1.05869e-3)
    assert (found["master"], found["source"]) == (pytest.approx(4.01696e-6), pytest.approx(1.00552e-6))
    assert found["column_standby"] == pytest.approx(2.25028e-9)
    assert found["buffers_off"] == pytest.approx(1.85216e-10)
    # 1% of the step is left after ln(100) time constants
    assert found["settle"] == pytest.approx(math.log(100) * 0.5e-6, rel=2e-3)
    assert blocks(time_constant=1e-6)["settle"] == pytest.approx(2 * found["settle"], rel=2e-3)


@pytest.mark.parametrize("name, words", [("driver_log_short.txt", "'char path'"),
                                         ("driver_log_garbled.txt", "unreadable")])
def test_a_short_or_garbled_driver_log_fails(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        blocks(name)


def test_a_buffer_that_never_settles_fails():
    # still slewing at 1 V/us when phase one ends
    table = settling_table()
    late = table["time"] >= 40e-6
    table["out"][late] = 1.3 + 1e6 * (table["time"][late] - 40e-6)
    with pytest.raises(measure.MeasureError, match="leaves the band"):
        model_bench.driver_blocks((CASES / "driver_log.txt").read_text(), table)


def exponential_delay(constant, response=0.5e-6):
    """Delay of an exponential response up to its 1% point, weighed by exp(t / constant)."""
    rate = 1 / constant - 1 / response
    end = math.log(100) * response
    return constant * math.log((math.exp(end * rate) - 1) / rate / response / 0.99)


def test_tap_terms_from_the_blocks():
    found = blocks()
    nominal = column(hold_capacitance=2.0e-12, plate_capacitance=0.1e-12)
    total = {level: found["r2"] + found["path"][level] + 256 * found["tap"] for level in model.LEVELS}
    constant = total[2.4] * 2.1e-12
    delay = exponential_delay(constant)
    left = 1.1 * (math.exp(-model.PHASE_TIME / constant) - 2 / 2.1 * math.exp(-(model.PHASE_TIME - delay) / constant))
    deviation = -(found["path"][2.4] + 256 * found["tap"]) * found["input"]
    terms = model_bench.tap_terms(nominal, found, model_bench.DRIVER_STEPS)
    assert terms[2.4] == pytest.approx(-left * found["r2"] / total[2.4] + deviation, rel=2e-3)
    figures = model_bench.tap_figures(nominal, found)
    assert figures["tap_time_constant_us"] == pytest.approx(1e6 * constant, rel=1e-9)
    worst = max(exponential_delay(value * 2.1e-12) for value in total.values())
    assert figures["buffer_delay_us"] == pytest.approx(1e6 * worst, rel=2e-3)
    full = model_bench.tap_terms(nominal, found, {level: 1.1 for level in model.LEVELS})
    assert figures["tap_term_mv"] == pytest.approx(1e3 * max(abs(value) for value in full.values()))


def test_driver_currents_from_the_blocks():
    found = blocks()
    figures = model_bench.driver_currents(found)
    active = 256 * (found["column_active"] + found["source"]) + found["string"] + found["master"] + found["buffers"]
    standby = 256 * (found["column_standby"] + found["source_off"]) + found["master_off"] + found["buffers_off"]
    assert figures["driver_always_on_ua"] == pytest.approx(1e6 * active, rel=1e-9)
    assert figures["driver_standby_na"] == pytest.approx(1e9 * standby, rel=1e-9)
    assert figures["driver_update_ua"] == pytest.approx(1e6 * (active * 5.12e-3 + standby * (1 - 5.12e-3)), rel=1e-9)
    parts = sum(value for name, value in figures.items() if name.startswith("active_"))
    assert parts == pytest.approx(figures["driver_always_on_ua"], rel=1e-9)
    assert figures["driver_update_ua"] == pytest.approx(22.88, rel=1e-3)


# the record of the model beside the slice

def test_the_record_of_a_run():
    lines = slice_record.record(RECORD)
    assert lines == [("model, mismatch of the block figures", 256, 0.0291),
                     ("model, with the noise estimates of each line", 256, 0.0987),
                     ("slice, transistors", 8, 0.0342)]
    assert "slice, transistors" in slice_record.table(lines, "typical", "typical")


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RECORD, run)
    return run


@pytest.mark.parametrize("path, change, words", [
    ("spec/values.csv", None, "no "),
    ("spec/values.csv", ("row,where,value,unit,netlist", "row;where;value"), "does not start"),
    ("spec/values.csv", ("0.377168", "0.3x"), "unreadable"),
    ("spec/model/typical/command.log", None, "did not run"),
    ("spec/slice/typical/command.log", None, "did not run"),
    ("spec/model/typical/command.log", ("driver_columns = 256\n", ""), "no driver_columns"),
    ("spec/model/typical/command.log", ("= 0.0291", "= 0.02.91"), "not a number"),
    ("spec/model/typical/command.log", ("= 0.0291", "= nan"), "is nan"),
    ("spec/slice/typical/command.log", ("column_spread_mv = 0.0342\n", ""), "no column_spread_mv"),
    ("spec/slice/typical/command.log", ("column3_residual_mv", "column9_residual_mv"), "not 1 to N"),
    ("spec/slice/typical/command.log", ("aggregate_columns = 248", "column_spread_mv = 0.1"), "twice"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, path, change, words):
    run = copy_run(tmp_path)
    target = run / path
    if change is None:
        target.unlink()
    else:
        text = target.read_text()
        assert change[0] in text
        target.write_text(text.replace(change[0], change[1]))
    with pytest.raises(slice_record.RecordError, match=words):
        slice_record.record(run)
