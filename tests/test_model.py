import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import isabo_model as model  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 1.6e-3


def column(**changes):
    values = dict(
        phase_one_error={level: 3e-3 for level in model.LEVELS},
        gain_one={level: 1000.0 for level in model.LEVELS},
        offset_change={level: 0.0 for level in model.LEVELS},
        hold_error={level: 0.5e-3 for level in model.LEVELS},
        settle_error={level: 0.0 for level in model.LEVELS},
        hold_capacitance=2e-12, inverting_capacitance=0.0,
        trim_zero=-15.5 * STEP, trim_weights=tuple(STEP * 2 ** bit for bit in range(5)), trim_half=STEP / 2,
        comparator_offset=(0.0, 0.0), comparator_noise=0.0, buffer_noise=0.0, temperature=26.85)
    values.update(changes)
    return model.Column(**values)


# terms with known answers

def test_kt_c_of_two_picofarads_at_300_kelvin():
    assert model.kt_c_noise(2e-12, 26.85) == pytest.approx(45.5e-6, rel=2e-3)


def test_one_femtocoulomb_on_two_picofarads():
    assert model.injection_error(1e-15, 2e-12) == pytest.approx(0.5e-3, rel=1e-9)
    assert model.injection_error(-1e-15, 2e-12) == pytest.approx(-0.5e-3, rel=1e-9)


def test_hold_divider():
    assert model.hold_divider(2e-12, 0.5e-12) == pytest.approx(0.8)


def test_hold_residual_terms_and_signs():
    # the stored offset returns divided by 1 + A, the hold's own error at A / (1 + A)
    assert model.hold_residual(3e-3, 999.0, 0.0, 0.0) == pytest.approx(3e-6)
    assert model.hold_residual(0.0, 999.0, 0.5e-3, 0.0) == pytest.approx(-0.4995e-3)
    assert model.hold_residual(0.0, 999.0, 0.0, 0.2e-3) == pytest.approx(0.1998e-3)


def test_column_untrimmed_adds_settling_to_the_hold_error():
    plain = column()
    settled = column(settle_error={level: 0.1e-3 for level in model.LEVELS})
    assert plain.untrimmed(1.85) == pytest.approx(3e-3 / 1001 - 1000 / 1001 * 0.5e-3)
    assert settled.untrimmed(1.85) - plain.untrimmed(1.85) == pytest.approx(-0.1e-3 * 1000 / 1001)


def test_phase_two_gain_has_the_hold_divider():
    assert column(inverting_capacitance=0.5e-12).gain_two(1.85) == pytest.approx(800.0)


# trim DAC and searches

def test_trim_shift_at_the_ends_and_the_middle():
    assert model.trim_shift(31, STEP) == pytest.approx(0.0)
    assert model.trim_shift(0, STEP) == pytest.approx(-15.5 * STEP)
    assert model.trim_shift(63, STEP) == pytest.approx(16.0 * STEP)


def test_measured_dac_weights():
    dac = column()
    assert dac.trim(31) == pytest.approx(0.0)
    assert dac.trim(2 * 31) == pytest.approx(15.5 * STEP)
    assert dac.step == pytest.approx(STEP)
    with pytest.raises(model.ModelError):
        dac.trim(64)


def test_search_ends_at_known_codes_in_both_swap_states():
    # 5.2 mV above VIN, comparator +1 mV: the plain search keeps codes below
    # 15.5 + (1 - 5.2)/1.6 = 12.9, the swapped one codes up to 15.5 - (5.2 + 1)/1.6 = 11.6
    assert model.search(5.2e-3, STEP, 1e-3, False)[0] == 12
    assert model.search(5.2e-3, STEP, 1e-3, True)[0] == 11
    assert model.search(5.2e-3, STEP, -1e-3, False)[0] == 11
    assert model.search(5.2e-3, STEP, -1e-3, True)[0] == 12
    assert model.search(5.2e-3, STEP, 1e-3, False)[1] == [16, 8, 12, 14, 13]
    assert model.search(-5.2e-3, STEP, 1e-3, False)[0] == 19


def test_calibration_cancels_the_comparator_offset():
    for offset in (-2e-3, 2e-3):
        first, second, total = model.calibrate(5.2e-3, STEP, offset)
        assert total == first + second + 1
        assert abs(model.trimmed(5.2e-3, STEP, total)) <= STEP / 2
    assert model.calibrate(5.2e-3, STEP, 1e-3) == (12, 11, 24)
    assert model.calibrate(5.2e-3, STEP, -1e-3) == (11, 12, 24)
    assert model.calibrate(-5.2e-3, STEP, 1e-3)[2] == 38


def test_ideal_half_steps_and_range():
    assert model.ideal_half_steps(5.2e-3, STEP) == pytest.approx(24.5)
    assert model.ideal_half_steps(1.0, STEP) == 1
    with pytest.raises(model.ModelError):
        model.ideal_half_steps(0.0, -STEP)


def test_column_search_follows_the_plain_search_with_an_ideal_dac():
    dac = column(comparator_offset=(1e-3, 1e-3))
    assert model.column_search(dac, 5.2e-3, False, (0.0,) * 5) == 12
    assert model.column_search(dac, 5.2e-3, True, (0.0,) * 5) == 11


# driver

def test_driver_without_spread_is_quantisation_alone():
    # a huge CH takes kT/C out, so only the quantisation is left
    columns = [column(hold_capacitance=2e-6, hold_error={level: (0.5 + 0.01 * index) * 1e-3 for level in model.LEVELS})
               for index in range(5)]
    result = model.driver(columns, count=256, seed=3)
    assert result["trimmed"].shape == (256, 3)
    assert np.abs(result["trimmed"]).max() <= STEP / 2 + 1e-4
    assert np.abs(result["unquantised"][:, 1]).max() < 1e-4
    again = model.driver(columns, count=256, seed=3)
    assert np.array_equal(result["trimmed"], again["trimmed"])


def test_driver_needs_three_columns():
    with pytest.raises(model.ModelError):
        model.driver([column(), column()])


# characterisation files

def test_characterisation_from_a_bench_log():
    characterised = model_bench.characterise((CASES / "model_characterisation.txt").read_text(), 27.0)
    assert characterised.hold_error[1.85] == pytest.approx(-0.36007e-3)
    assert characterised.step == pytest.approx(1.533e-3, rel=1e-3)
    assert characterised.hold_capacitance == pytest.approx(2.0365e-12, rel=1e-3)
    assert characterised.comparator_offset[0] == pytest.approx(0.6296e-3, rel=1e-3)
    assert characterised.untrimmed(1.85) == pytest.approx(0.3654e-3, rel=1e-3)


@pytest.mark.parametrize("name", ["model_characterisation_garbled.txt", "model_characterisation_short.txt"])
def test_a_garbled_or_short_characterisation_fails(name):
    with pytest.raises(measure.MeasureError):
        model_bench.characterise((CASES / name).read_text(), 27.0)


def test_a_missing_characterisation_fails():
    with pytest.raises(measure.MeasureError, match="no characterisation"):
        model_bench.read_log(CASES / "no_such_log.txt")


def test_mismatch_header():
    header = (".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n"
              ".option seed=1 method=gear\n")
    text = model_bench.mismatch_header(header, 7)
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=7 " in text
    with pytest.raises(measure.MeasureError):
        model_bench.mismatch_header(".lib /kit/cornerMOShv.lib mos_tt\n.option method=gear\n", 7)
