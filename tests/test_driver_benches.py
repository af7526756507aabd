import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
VDD = 3.3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control(bench):
    """The measurement section of a block bench, as the bench runs it."""
    text = (BLOCKS / bench).read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, bench, netlist):
    deck = tmp_path / "deck.sp"
    deck.write_text("synthetic signals\n" + netlist + "\n" + control(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z_]\w*) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# phase driver

def phase_line(start_high, first, first_length, second, second_length):
    """A phase that switches at first and back at second, each edge a ramp of the given length."""
    top, bottom = (VDD, 0.0) if start_high else (0.0, VDD)
    return pwl([(0, top), (first, top), (first + first_length, bottom),
                (second, bottom), (second + second_length, top), (21e-6, top)])


def charge_pulse(start, charge):
    """A current into a source's node carrying the given charge: 10 ns flat and 1 ns ramps."""
    current = charge / 11e-9
    return pwl([(0, 0), (start, 0), (start + 1e-9, current), (start + 11e-9, current), (start + 12e-9, 0)])


def phase_netlist(ph1_fall=20e-9, ph1_rise=20e-9, ph2_rise=20e-9, ph2_fall=20e-9, ph2_start=10.01e-6,
                  column_ph1=68e-15, column_ph2=63e-15, lumped_ph2=63e-15, many=32, driver=6e-6, drop=None):
    lines = [f"vdd VDD 0 {VDD}",
             "vph1 ph1s 0 " + phase_line(True, 9.9e-6, 10e-9, 20.0e-6, 10e-9),
             "vph2 ph2s 0 " + phase_line(False, 10.0e-6, 10e-9, 19.9e-6, 10e-9),
             "vfar1 far1 0 " + phase_line(True, 9.91e-6, ph1_fall, 20.01e-6, ph1_rise),
             "vfar2 far2 0 " + phase_line(False, ph2_start, ph2_rise, 19.91e-6, ph2_fall),
             "vnear1 near1 0 " + phase_line(True, 9.905e-6, 5e-9, 20.005e-6, 5e-9),
             "vnear2 near2 0 " + phase_line(False, 10.005e-6, 5e-9, 19.905e-6, 5e-9),
             f"vdriver dsup 0 {VDD}",
             f"idriver dsup 0 {driver}"]
    charges = {"whole1": (20.0e-6, column_ph1), "whole2": (10.0e-6, column_ph2),
               "one1": (20.0e-6, column_ph1), "one2": (10.0e-6, lumped_ph2),
               "many1": (20.0e-6, many * column_ph1), "many2": (10.0e-6, many * lumped_ph2)}
    for name, (start, capacitance) in charges.items():
        lines += [f"v{name} {name} 0 {VDD}", f"i{name} {name} 0 " + charge_pulse(start, capacitance * VDD)]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines)


def test_phase_known_answer(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist())
    assert figures["column_ph1_ff"] == pytest.approx(68, rel=1e-3)
    assert figures["column_ph2_ff"] == pytest.approx(63, rel=1e-3)
    assert figures["m_ratio_ph1"] == pytest.approx(32, rel=1e-3)
    assert figures["ph1_fall_ns"] == pytest.approx(16, abs=0.05)
    assert figures["ph2_rise_ns"] == pytest.approx(16, abs=0.05)
    assert figures["near_rise_ns"] == pytest.approx(4, abs=0.05)
    # far-end 10% points: PH1 falls through it at 9.928 us, PH2 rises through it at 10.012 us
    assert figures["gap_one_ns"] == pytest.approx(84, abs=0.05)
    assert figures["gap_two_ns"] == pytest.approx(84, abs=0.05)
    assert figures["delay_fall_ns"] == pytest.approx(15, abs=0.05)
    assert figures["driver_ua"] == pytest.approx(6, rel=1e-3)
    charging = (2 * 2.138 + 0.256 * (68 + 63)) * VDD / 20e-6 * 1e-6
    assert figures["charging_ua"] == pytest.approx(charging, rel=1e-3)
    assert figures["crowbar_ua"] == pytest.approx(6 - charging, abs=1e-3)
    assert figures["errors"] == 0


@pytest.mark.parametrize("slow", ["ph1_rise", "ph2_rise"])
def test_phase_worst_edge_in_both_orders(tmp_path, slow):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(**{slow: 40e-9}))
    assert figures["rise_ns"] == pytest.approx(32, abs=0.05)
    assert figures["errors"] == 0


def test_phase_slow_edge_is_an_error(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(ph1_rise=70e-9))
    assert figures["rise_ns"] == pytest.approx(56, abs=0.05)
    assert figures["gap_ns"] > 80
    assert figures["errors"] >= 1


def test_phase_overlap_is_an_error(tmp_path):
    # PH2 starts rising 30 ns after PH1 starts falling, so the 10% points are 14 ns apart
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(ph2_start=9.94e-6))
    assert figures["gap_one_ns"] == pytest.approx(14, abs=0.05)
    assert figures["errors"] >= 1


def test_phase_m_not_applied_is_an_error(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(many=16))
    assert figures["m_ratio_ph2"] == pytest.approx(16, rel=1e-3)
    assert figures["errors"] >= 1


def test_phase_lumped_load_off_is_an_error(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(lumped_ph2=50e-15))
    assert figures["errors"] >= 1


def test_phase_missing_far_end_gives_no_figures(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(drop="vfar2"))
    assert "errors" not in figures
    assert "gap_ns" not in figures


# bias master

def bias_netlist(near=1e-6, far=1e-6, spread=0.005, knee=2.0, wake=10e-6, drop=None):
    """256 columns in eight groups; in each group the currents alternate around its mean by spread."""
    slots = []
    for slot in range(1, 33):
        sign = 1 if slot % 2 else -1
        slots.append(f"xs{slot} VDD 0 slot scale={1 + sign * spread}")
    groups = []
    for group in range(1, 9):
        mean = near + (far - near) * (group - 1) / 7
        groups.append(f"xg{group} VDD 0 group current={mean}")
    lines = [".subckt slot VDD VSS current=1u scale=1",
             ".param on={current*scale}",
             f"itap VDD tap pwl(0 {{on}} 10u {{on}} 10.01u 0 50.01u 0 {50.01e-6 + wake:.6g} {{on}} 150u {{on}})",
             "vsense tap IBIAS 0",
             "rload IBIAS VSS {0.79/(current*scale)}",
             ".ends slot",
             ".subckt group VDD VSS current=1u",
             *[line.replace("slot scale", "slot current={current} scale") for line in slots],
             ".ends group",
             f"vcolumns VDD 0 {VDD}",
             *groups,
             "rleak VDD 0 1.1G",
             f"vmaster msup 0 {VDD}",
             "imaster msup 0 " + pwl([(0, 4e-6), (10e-6, 4e-6), (10.01e-6, 1e-9), (50.01e-6, 1e-9),
                                      (50.02e-6, 4e-6), (150e-6, 4e-6)]),
             "vbiasline BIAS 0 1.8",
             "vprobe probe 0 0.8",
             # flat up to the knee, then falling 10% a volt, so 99% lies 0.1 V above the knee
             f"bprobe 0 probe i=1u*(v(probe) < {knee} ? 1 : 1 - (v(probe) - {knee})*0.1)"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines)


def test_bias_known_answer(tmp_path):
    figures = run(tmp_path, "bias_master.sp", bias_netlist())
    assert figures["column_ua"] == pytest.approx(1, rel=1e-4)
    assert figures["column_sigma_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["column_min_ua"] == pytest.approx(0.995, rel=1e-4)
    assert figures["column_max_ua"] == pytest.approx(1.005, rel=1e-4)
    assert figures["master_ua"] == pytest.approx(4, rel=1e-3)
    assert figures["column_node_v"] == pytest.approx(0.79, rel=1e-3)
    assert figures["compliance_v"] == pytest.approx(2.1, abs=1e-3)
    assert figures["headroom_v"] == pytest.approx(2.1 - 0.79, abs=2e-3)
    assert figures["standby_master_na"] == pytest.approx(1, rel=1e-2)
    assert figures["standby_columns_na"] == pytest.approx(VDD / 1.1, rel=1e-2)
    # the last column is back to 99% at 0.99 of its 10 us ramp
    assert figures["wake_us"] == pytest.approx(50.01 + 9.9 - 50.015, abs=0.02)
    assert figures["errors"] == 0


@pytest.mark.parametrize("near,far", [(1.0e-6, 0.98e-6), (0.98e-6, 1.0e-6)])
def test_bias_drop_along_line_in_both_orders(tmp_path, near, far):
    figures = run(tmp_path, "bias_master.sp", bias_netlist(near=near, far=far))
    assert figures["near_ua"] == pytest.approx(near * 1e6, rel=1e-4)
    assert figures["far_ua"] == pytest.approx(far * 1e6, rel=1e-4)
    assert figures["errors"] >= 1


def test_bias_wide_spread_is_an_error(tmp_path):
    figures = run(tmp_path, "bias_master.sp", bias_netlist(spread=0.02))
    assert figures["column_sigma_pct"] == pytest.approx(2, rel=1e-3)
    assert figures["errors"] >= 1


def test_bias_short_headroom_is_an_error(tmp_path):
    figures = run(tmp_path, "bias_master.sp", bias_netlist(knee=1.0))
    assert figures["headroom_v"] == pytest.approx(0.31, abs=2e-3)
    assert figures["errors"] >= 1


def test_bias_slow_wake_is_an_error(tmp_path):
    figures = run(tmp_path, "bias_master.sp", bias_netlist(wake=60e-6))
    assert figures["wake_us"] == pytest.approx(50.01 + 59.4 - 50.015, abs=0.05)
    assert figures["errors"] >= 1


def test_bias_missing_probe_gives_no_figures(tmp_path):
    figures = run(tmp_path, "bias_master.sp", bias_netlist(drop="vprobe"))
    assert "errors" not in figures


def test_phase_missing_check_column_gives_no_error_count(tmp_path):
    figures = run(tmp_path, "phase_driver.sp", phase_netlist(drop="vmany1"))
    assert "gap_ns" in figures
    assert "errors" not in figures


def test_bias_missing_sense_gives_no_figures(tmp_path):
    netlist = bias_netlist().replace("vsense tap IBIAS 0", "rsense tap IBIAS 1")
    figures = run(tmp_path, "bias_master.sp", netlist)
    assert "column_ua" not in figures
    assert "errors" not in figures
