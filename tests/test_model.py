import sys
import tomllib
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
    assert nominal.switch_charge[1.85] == pytest.approx(-0.609453e-15, rel=1e-5)
    assert nominal.switch_charge[1.3] == pytest.approx(-1.12023e-15, rel=1e-5)
    assert nominal.t2_lead[1.85] == pytest.approx(6.3949e-9)
    assert nominal.step == pytest.approx(1.587e-3, rel=1e-3)
    assert nominal.hold_capacitance == pytest.approx(2.036e-12, rel=1e-3)
    assert nominal.output_capacitance == pytest.approx(24.33e-15, rel=1e-3)
    assert nominal.untrimmed(1.85) == pytest.approx(0.3269e-3, rel=2e-3)
    assert nominal.untrimmed(1.3) > nominal.untrimmed(1.85) > 0 > nominal.untrimmed(2.4)


def test_the_prediction_bench_prints_the_prediction_and_its_terms():
    figures = model_bench.column_figures(characterised())
    assert figures["untrimmed_predicted_mv"] == pytest.approx(0.5698, rel=1e-3)
    assert figures["predicted_high_mv"] == pytest.approx(-0.1046, rel=2e-3)
    assert figures["term_t1_mv"] == pytest.approx(0.2952, rel=2e-3)
    terms = sum(value for name, value in figures.items() if name.startswith("term_"))
    assert terms == pytest.approx(figures["predicted_mid_mv"], rel=1e-9)
    assert "residual_error_mv" not in figures and "column_sigma_mv" not in figures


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


# the model_error row against a seed's block figures and its transistors' residuals

def model_error_limit():
    rows = tomllib.loads((ROOT / "signoff" / "isabo.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "model_error"]
    assert row["figure"] == "model.residual_error_mv" and row["unit"] == "mV"
    return 1e-3 * row["max"]


def seed_case(name="model_seed_9.txt"):
    text = (CASES / name).read_text()
    transistors = {}
    for line in text.splitlines():
        if line.startswith("transistors "):
            _, level, volts = line.split()
            transistors[float(level)] = float(volts)
    return model_bench.characterise(text, 27.0), transistors


def test_the_model_follows_the_transistors_within_its_row():
    sample, transistors = seed_case()
    error = model_bench.residual_error(model_bench.predicted_residuals(sample), transistors)
    assert error == pytest.approx(0.0177e-3, abs=2e-6)
    assert error < model_error_limit()


def test_a_model_that_predicts_zero_fails_its_row():
    _, transistors = seed_case()
    zero = {level: 0.0 for level in model.LEVELS}
    assert model_bench.residual_error(zero, transistors) > model_error_limit()


def test_a_model_without_its_largest_term_fails_its_row():
    sample, transistors = seed_case()
    missing = {}
    for level, step in model_bench.RUN_LEVELS:
        terms = sample.terms(level, step)
        largest = max(terms, key=lambda name: abs(terms[name]))
        assert largest == "t1"
        missing[level] = sum(terms.values()) - terms[largest]
    assert model_bench.residual_error(missing, transistors) > model_error_limit()


def test_a_seed_without_the_transistors_at_a_level_fails():
    sample, transistors = seed_case()
    del transistors[2.4]
    with pytest.raises(measure.MeasureError, match="simulated residual"):
        model_bench.residual_error(model_bench.predicted_residuals(sample), transistors)


def test_residual_error_is_the_worst_level_in_either_order():
    model_side = {1.3: 0.5e-3, 1.85: 0.2e-3, 2.4: -0.1e-3}
    transistors = {1.3: 0.4e-3, 1.85: 0.25e-3, 2.4: 0.1e-3}
    assert model_bench.residual_error(model_side, transistors) == pytest.approx(0.2e-3)
    assert model_bench.residual_error(transistors, model_side) == pytest.approx(0.2e-3)
    with pytest.raises(measure.MeasureError, match="levels"):
        model_bench.residual_error({1.3: 0.5e-3, 1.85: 0.2e-3}, transistors)


def test_each_bench_runs_only_what_its_rows_read():
    # (transient, draws) for the prediction, the comparison and the agreement bench
    assert model_bench.plan(True, False, True) == (False, False)
    assert model_bench.plan(True, False, False) == (False, False)
    assert model_bench.plan(False, True, True) == (True, False)
    assert model_bench.plan(False, False, True) == (False, True)
    assert model_bench.plan(False, False, False) == (True, False)
    with pytest.raises(measure.MeasureError):
        model_bench.plan(True, True, True)


def test_a_missing_characterisation_fails():
    with pytest.raises(measure.MeasureError, match="no characterisation"):
        model_bench.read_log(CASES / "no_such_log.txt")


def test_switch_parameters():
    values = model_bench.switch_parameters(2e-12, 20e-15, 80e-15, 50e-15)
    assert values["inn_gate"] == pytest.approx(80e-15)
    assert values["hold"] == pytest.approx(2e-12)
    assert values["island"] == pytest.approx(2.1e-12)
    assert values["plate_island"] == pytest.approx(2.05e-12)
    with pytest.raises(measure.MeasureError):
        model_bench.switch_parameters(0.0, 20e-15, 80e-15, 50e-15)
    with pytest.raises(measure.MeasureError):
        model_bench.switch_parameters(2e-12, 20e-15, -80e-15, 50e-15)


CORE = """.subckt isabo_core VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN
xrbias IBIAS VBN VSS rppd w=0.5u l=19u
xm3 TRIMA INN SA VSS sg13_hv_nmos w=20u l=2u
xch INN CHB cap_cmim w=36.5u l=36.5u
xt1n OUT P1F INN VSS sg13_hv_nmos w=0.6u l=0.5u
xt1p OUT P1FB INN VDD sg13_hv_pmos w=0.6u l=0.5u
xr2 VIN VINS VSS rppd w=0.5u l=190u
xt2n VINS P1S CHB VSS sg13_hv_nmos w=0.6u l=0.5u
xt2p VINS P1SB CHB VDD sg13_hv_pmos w=0.6u l=0.5u
xt3n OUT P2F CHB VSS sg13_hv_nmos w=0.6u l=0.5u
xt3p OUT P2FB CHB VDD sg13_hv_pmos w=0.6u l=0.5u
xi1n P1FB PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
cw1 INN P1F 0.1f
cw2 P1F GA 2f
cw3 INN OUT 24f
cw4 INN VSS 19f
cw5 CHB VSS 20f
cw6 CHB INN 29f
cw7 VINS TRIMB 3f
cw8 CHB P1S 0.5f
.ends isabo_core
"""

# R2 as the extraction splits it, with a wire on the net between the pieces
CHAIN = CORE.replace("xr2 VIN VINS VSS rppd w=0.5u l=190u",
                     "xr2a N1 VIN VSS rppd w=0.5u l=95u\nxr2b VINS N1 VSS rppd w=0.5u l=95u\ncw9 N1 SA 1f")


def test_switch_netlist_copies_the_hold_network():
    text = model_bench.switch_netlist(CORE)
    assert text.startswith(".subckt isabo_switches vdd vss ph1 ph2 out inn chb vin")
    assert "xt1n out p1f inn vss sg13_hv_nmos w=0.6u l=0.5u" in text
    assert "xi1n p1fb ph1 vss vss" in text
    assert "xch inn chb cap_cmim w=36.5u l=36.5u" in text
    assert "xr2 vin vins vss rppd w=0.5u l=190u" in text
    assert "xm3" not in text and "xrbias" not in text
    # phase lines, C_O, plate B and VINS are copied; INN's quiet wiring is not
    assert " p1f vss 2e-15" in text and " inn p1f 1e-16" in text
    assert " inn out 2.4e-14" in text and " chb inn 2.9e-14" in text
    assert " chb vss 2e-14" in text and " vins vss 3e-15" in text and " chb p1s 5e-16" in text
    assert "1.9e-14" not in text
    with pytest.raises(measure.MeasureError, match="t1"):
        model_bench.switch_netlist(CORE.replace("xt1p OUT P1FB INN VDD sg13_hv_pmos w=0.6u l=0.5u\n", ""))


def test_switch_netlist_follows_r2_through_its_pieces():
    text = model_bench.switch_netlist(CHAIN)
    assert "xr2a n1 vin vss rppd w=0.5u l=95u" in text and "xr2b vins n1 vss rppd w=0.5u l=95u" in text
    assert " n1 vss 1e-15" in text
    assert "xrbias" not in text
    assert model_bench.resistor_path(model_bench.subcircuit(CHAIN, "isabo_core"))[1] == {"n1"}


@pytest.mark.parametrize("change, words", [
    (("xr2 VIN VINS VSS rppd w=0.5u l=190u", "xr2 VIN VINS VSS cap_cmim w=5u l=5u"), "R2"),
    (("xr2 VIN VINS VSS rppd", "xr2 VIN VINX VSS rppd"), "R2"),
    (("xch INN CHB", "xch INN VSS"), "hold capacitor")])
def test_a_hold_network_without_r2_or_ch_fails(change, words):
    with pytest.raises(measure.MeasureError, match=words):
        model_bench.switch_netlist(CORE.replace(*change))


def test_plate_wiring_counts_plate_b_to_steady_nets():
    # CHB to VSS only: INN is CH's other side and P1S is a phase line
    assert model_bench.plate_wiring(CORE) == pytest.approx(20e-15)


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
