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
    flat = {level: 0.0 for level in model.LEVELS}
    values = dict(
        phase_one_error={level: 3e-3 for level in model.LEVELS},
        open_loop_gain={level: 1000.0 for level in model.LEVELS},
        hold_share={level: 1.0 for level in model.LEVELS},
        offset_change=dict(flat),
        switch_charge={level: -1e-15 for level in model.LEVELS},
        line_charge=dict(flat), leakage=dict(flat), plate_charge={level: -0.5e-15 for level in model.LEVELS},
        release_charge=dict(flat), t2_lead={level: 5e-9 for level in model.LEVELS},
        overlaps={name: dict(flat) for name in ("t1", "t2", "t3")},
        hold_capacitance=2e-12, output_capacitance=0.0, gate_capacitance=0.0, plate_capacitance=50e-15,
        time_constant=0.3e-6,
        trim_zero=-15.5 * STEP, trim_weights=tuple(STEP * 2 ** bit for bit in range(5)), trim_half=STEP / 2,
        comparator_offset=(0.0, 0.0), comparator_noise=0.0, buffer_noise=0.0, temperature=26.85)
    values.update(changes)
    return model.Column(**values)


# terms with known answers

def test_kt_c_of_two_picofarads_at_300_kelvin():
    assert model.kt_c_noise(2e-12, 26.85) == pytest.approx(45.5e-6, rel=2e-3)


def test_one_femtocoulomb_on_two_picofarads():
    # with an open-loop gain of 1000 the hold sees 2 pF and a thousandth of it
    assert model.injection_term(1e-15, 2e-12, 0.0, 0.0, 1000.0) == pytest.approx(-0.4995e-3, rel=1e-5)
    assert model.injection_term(-1e-15, 2e-12, 0.0, 0.0, 1000.0) == pytest.approx(0.4995e-3, rel=1e-5)


def test_hold_terms_and_signs():
    # the stored offset returns divided by A, plus the share that C_O carries
    assert model.stored_offset_term(3e-3, 2e-12, 0.0, 0.0, 999.0) == pytest.approx(3e-6, rel=1e-3)
    assert model.stored_offset_term(3e-3, 1.9e-12, 0.1e-12, 0.0, 1e9) == pytest.approx(0.15e-3, rel=1e-6)
    # an offset seen in phase two only is divided by the hold's share of INN
    assert model.offset_change_term(0.2e-3, 1.5e-12, 0.0, 0.5e-12, 1e9) == pytest.approx(0.2667e-3, rel=1e-3)
    assert model.settling_term(0.1e-3, 2e-12, 0.0, 0.0, 1e9) == pytest.approx(-0.1e-3)
    with pytest.raises(model.ModelError):
        model.hold_denominator(0.0, 0.0, 0.0, 1000.0)
    with pytest.raises(model.ModelError):
        model.hold_denominator(2e-12, 0.0, 0.0, -5.0)


def test_settling_error_decays_with_the_time_constant():
    assert model.settling_error(1.1, 1e-6, 2e-6) == pytest.approx(1.1 * 0.135335, rel=1e-5)
    assert model.settling_error(-0.55, 1e-6, 0.0) == pytest.approx(-0.55)
    with pytest.raises(model.ModelError):
        model.settling_error(1.0, 0.0, 1e-6)


def test_plate_charge_counts_only_when_t2_opens_first():
    assert model.early_plate_charge(-1e-15, 5e-9, 2e-12, 50e-15) == 0.0
    assert model.early_plate_charge(-1e-15, -5e-9, 2e-12, 50e-15) == pytest.approx(2e-12 / 2.05e-12 * 1e-15)


def test_halving_ch_doubles_the_injection_term():
    full = column(output_capacitance=24e-15, gate_capacitance=30e-15)
    half = column(output_capacitance=24e-15, gate_capacitance=30e-15, hold_capacitance=1e-12)
    for level in model.LEVELS:
        ratio = half.terms(level)["t1"] / full.terms(level)["t1"]
        assert ratio == pytest.approx(2.0, rel=0.05)
        assert ratio != pytest.approx(1.0, rel=0.2)


def test_doubling_the_switch_charge_doubles_the_injection_term():
    plain = column()
    doubled = column(switch_charge={level: -2e-15 for level in model.LEVELS})
    assert doubled.terms(1.85)["t1"] == pytest.approx(2 * plain.terms(1.85)["t1"], rel=1e-9)
    assert plain.terms(1.85)["t1"] == pytest.approx(0.4995e-3, rel=1e-5)
    early = column(t2_lead={level: -5e-9 for level in model.LEVELS})
    assert early.terms(1.85)["t2"] < 0 and plain.terms(1.85)["t2"] == 0.0


def test_untrimmed_is_the_sum_of_its_terms():
    sample = column(leakage={level: 1e-12 for level in model.LEVELS})
    terms = sample.terms(2.4, step=1.1)
    assert sample.untrimmed(2.4, step=1.1) == pytest.approx(sum(terms.values()))
    assert terms["droop"] == pytest.approx(-1e-12 * model.HOLD_TIME / (2e-12 + 2e-12 / 1000))


def test_model_share_of_inn():
    assert column(output_capacitance=0.5e-12, gate_capacitance=0.5e-12).model_share() == pytest.approx(2.5 / 3)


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
    columns = [column(hold_capacitance=2e-6, switch_charge={level: -(1 + 0.02 * index) * 1e-9 for level in model.LEVELS})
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


def test_spread_interval_brackets_the_spread():
    rng = np.random.default_rng(5)
    columns = [column(comparator_offset=tuple(rng.normal(0, 1e-3, 2)),
                      switch_charge={level: -1e-15 + rng.normal(0, 0.2e-15) for level in model.LEVELS})
               for _ in range(30)]
    sigma = model.driver(columns, 256, 1)["trimmed"].std(axis=0, ddof=1).max()
    low, high = model.spread_interval(columns, 256, 1, 40)
    assert low < sigma < high
    with pytest.raises(model.ModelError):
        model.spread_interval(columns, 256, 1, 5)


# characterisation files

def characterised(name="model_characterisation.txt"):
    return model_bench.characterise((CASES / name).read_text(), 27.0)


def test_characterisation_from_a_bench_log():
    nominal = characterised()
    assert nominal.switch_charge[1.85] == pytest.approx(-0.471434e-15, rel=1e-5)
    assert nominal.switch_charge[1.3] == pytest.approx(-0.926374e-15, rel=1e-5)
    assert nominal.t2_lead[1.85] == pytest.approx(6.3958e-9)
    assert nominal.step == pytest.approx(1.587e-3, rel=1e-3)
    assert nominal.hold_capacitance == pytest.approx(2.036e-12, rel=1e-3)
    assert nominal.output_capacitance == pytest.approx(24.33e-15, rel=1e-3)
    assert nominal.untrimmed(1.85) == pytest.approx(0.2401e-3, rel=2e-3)
    assert nominal.untrimmed(1.3) > nominal.untrimmed(1.85) > 0 > nominal.untrimmed(2.4)


def test_a_draw_takes_the_nominal_figures():
    nominal = characterised()
    draw = model_bench.characterise((CASES / "model_draw.txt").read_text(), 27.0, nominal)
    assert draw.comparator_noise == nominal.comparator_noise
    assert draw.time_constant == nominal.time_constant
    assert draw.comparator_offset[0] == pytest.approx(0.6296e-3, rel=1e-3)
    assert draw.phase_one_error[1.85] != pytest.approx(nominal.phase_one_error[1.85], abs=1e-4)
    with pytest.raises(measure.MeasureError, match="share"):
        model_bench.characterise((CASES / "model_draw.txt").read_text(), 27.0)


@pytest.mark.parametrize("name, words", [("model_characterisation_garbled.txt", "unreadable"),
                                         ("model_characterisation_short.txt", "switch"),
                                         ("model_characterisation_no_switches.txt", "'char switch'")])
def test_a_garbled_short_or_missing_switch_run_fails(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        characterised(name)


def test_a_missing_characterisation_fails():
    with pytest.raises(measure.MeasureError, match="no characterisation"):
        model_bench.read_log(CASES / "no_such_log.txt")


def test_edge_capacitances():
    inn, plate = model_bench.edge_capacitances(2e-12, 20e-15, 80e-15, 50e-15)
    assert inn == pytest.approx(100e-15 + 2e-12 * 50e-15 / 2.05e-12)
    assert plate == pytest.approx(50e-15 + 2e-12 * 100e-15 / 2.1e-12)
    with pytest.raises(measure.MeasureError):
        model_bench.edge_capacitances(0.0, 20e-15, 80e-15, 50e-15)


CORE = """.subckt isabo_core VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN
xm3 TRIMA INN SA VSS sg13_hv_nmos w=20u l=2u
xch INN CHB cap_cmim w=36.5u l=36.5u
xt1n OUT P1F INN VSS sg13_hv_nmos w=0.6u l=0.5u
xt1p OUT P1FB INN VDD sg13_hv_pmos w=0.6u l=0.5u
xt2n VINS P1S CHB VSS sg13_hv_nmos w=0.6u l=0.5u
xt2p VINS P1SB CHB VDD sg13_hv_pmos w=0.6u l=0.5u
xt3n OUT P2F CHB VSS sg13_hv_nmos w=0.6u l=0.5u
xt3p OUT P2FB CHB VDD sg13_hv_pmos w=0.6u l=0.5u
xi1n P1FB PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
cw1 INN P1F 0.1f
cw2 P1F GA 2f
cw3 INN OUT 24f
.ends isabo_core
"""


def test_switch_netlist_copies_the_switches_and_their_lines():
    text = model_bench.switch_netlist(CORE)
    assert "xt1n out p1f inn vss sg13_hv_nmos w=0.6u l=0.5u" in text
    assert "xi1n p1fb ph1 vss vss" in text
    assert "xm3" not in text and "xch" not in text
    assert " p1f vss 2e-15" in text and " inn p1f 1e-16" in text
    assert "inn out" not in text
    with pytest.raises(measure.MeasureError, match="t1"):
        model_bench.switch_netlist(CORE.replace("xt1p OUT P1FB INN VDD sg13_hv_pmos w=0.6u l=0.5u\n", ""))


def test_capacitance_lines_read_the_wiring():
    text = model_bench.capacitance_lines(CORE)
    assert "@c.xcore.xch.c1[capacitance]" in text
    assert "@n.xcore.xm3.nsg13_hv_nmos[cgg]" in text
    assert "let output = 2.4e-14" in text
    with pytest.raises(measure.MeasureError, match="hold capacitor"):
        model_bench.capacitance_lines(CORE.replace("xch INN CHB", "xch INN VSS"))


def test_mismatch_header():
    header = (".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n"
              ".option seed=1 method=gear\n")
    text = model_bench.mismatch_header(header, 7)
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=7 " in text
    with pytest.raises(measure.MeasureError):
        model_bench.mismatch_header(".lib /kit/cornerMOShv.lib mos_tt\n.option method=gear\n", 7)
