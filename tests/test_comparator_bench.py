import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "comparator.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# kit devices of the bench, replaced by the bias resistor and supply load below
KIT_LINES = (".include", "xmbias", "xdecouple", "xmloadn", "xmloadp", "xcload")


def comparator(decision, low):
    """A comparator that decides at once, with OUT at low volts when it decides low."""
    return f"""
.subckt isabo_comparator VDD VSS INA INB SWAP EN PH2 VBN OUT
Bout OUT VSS V = (v(EN) > 1.65) * ({decision} > 0) * 3.3 + {low}
Eamp drive VSS INA INB 10
Rprep drive prep 10k
Cprep prep VSS 1p
Rpren pren VSS 10k
Cpren pren VSS 1p
.ends
"""


def offset_comparator(offset, residue, low=-89e-9):
    """Switches at INA - INB = residue + offset with SWAP low and residue - offset with SWAP high."""
    swapped = "(1 - 2*(v(SWAP) > 1.65))"
    return comparator(f"(v(INA) - v(INB) - {residue})*{swapped} - {offset}", low)


def run(tmp_path, model):
    text = BENCH.read_text()
    body = [line for line in text[:text.index(".control")].splitlines()[1:]
            if not line.split() or line.split()[0].lower() not in KIT_LINES]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = tmp_path / "deck.sp"
    deck.write_text("synthetic comparator\n.param vdd=3.3 vddd=1.2\nRbias vbn 0 800k\nRsupply vddc 0 1meg\n"
                    + model + "\n".join(body) + "\n" + control + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^([a-z_]\w*) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_low_output_below_zero_is_a_reading(tmp_path):
    figures, output = run(tmp_path, offset_comparator(0.3e-3, 0.1e-3))
    assert "search failed" not in output
    assert figures["offset_mv"] == pytest.approx(0.3, abs=0.02)
    assert figures["residue_mv"] == pytest.approx(0.1, abs=0.02)
    assert figures["errors"] == 0


def test_offset_and_residue_keep_their_signs(tmp_path):
    figures, _ = run(tmp_path, offset_comparator(-0.6e-3, 0.2e-3, low=0))
    assert figures["offset_mv"] == pytest.approx(-0.6, abs=0.02)
    assert figures["residue_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["errors"] == 0


def test_stuck_output_counts_every_high_decision(tmp_path):
    figures, _ = run(tmp_path, comparator("-1", -89e-9))
    assert figures["errors"] == 7


def test_output_below_the_rails_fails_the_search(tmp_path):
    figures, output = run(tmp_path, comparator("-1", -1.0))
    assert "search failed" in output
    assert "offset_mv" not in figures
    assert figures["errors"] == 16
