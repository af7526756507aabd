import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
         "M5.e", "M5.f", "TM2.bR"]


def build(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    with open(CASES / case) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            match = re.fullmatch(r"(\d+)/(\d+)", fields[0])
            if not match or len(fields) != 5:
                raise ValueError(f"{case}:{number}: expected 'layer/datatype x1 y1 x2 y2'")
            layer = layout.layer(int(match.group(1)), int(match.group(2)))
            top.shapes(layer).insert(db.DBox(*map(float, fields[1:])))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(RULES), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def counts(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\S+) = (\d+)$", stdout, re.M)}


def check(result, failing):
    found = counts(result.stdout)
    assert list(found) == NAMES
    assert found == {name: (1 if name == failing else 0) for name in NAMES}
    if failing:
        assert result.returncode == 1
        assert result.stdout.rstrip().endswith("rules: FAIL")
        assert re.search(rf"^  {re.escape(failing)}  .* at \(", result.stdout, re.M)
    else:
        assert result.returncode == 0
        assert result.stdout.rstrip().endswith("rules: PASS")


def refused(result, message):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert "rules: PASS" not in result.stdout


# rules

@pytest.mark.parametrize("case, failing", [
    ("rules_lub_pass.txt", None),
    ("rules_lub_fail.txt", "LU.b"),
    ("rules_lub_corner_pass.txt", None),
    ("rules_lub_corner_fail.txt", "LU.b"),
    ("rules_m1e_pass.txt", None),
    ("rules_m1e_fail.txt", "M1.e"),
    ("rules_m1e_both_wide_fail.txt", "M1.e"),
    ("rules_m2e_pass.txt", None),
    ("rules_m2e_fail.txt", "M2.e"),
    ("rules_m5f_pass.txt", None),
    ("rules_m5f_fail.txt", "M5.f"),
    ("rules_tm2_pass.txt", None),
    ("rules_tm2_fail.txt", "TM2.bR"),
])
def test_case(tmp_path, case, failing):
    check(run(build(case, tmp_path / "case.gds")), failing)


def test_lub_reports_farthest_corner(tmp_path):
    result = run(build("rules_lub_corner_fail.txt", tmp_path / "case.gds"))
    assert "farthest corner 20.100 um" in result.stdout


def test_named_top_cell(tmp_path):
    check(run(build("rules_m1e_fail.txt", tmp_path / "case.gds"), "--top", "TOP"), "M1.e")


# bad input

def test_missing_gds(tmp_path):
    refused(run(tmp_path / "absent.gds"), "no such file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    refused(run(path), "not a GDS file")


def test_truncated_gds(tmp_path):
    path = build("rules_m1e_pass.txt", tmp_path / "case.gds")
    path.write_bytes(path.read_bytes()[:40])
    refused(run(path), "KLayout cannot read it")


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    refused(run(path), "no top cell")


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "two.gds"))
    refused(run(tmp_path / "two.gds"), "2 top cells (A, B)")


def test_unknown_top_cell(tmp_path):
    refused(run(build("rules_m1e_pass.txt", tmp_path / "case.gds"), "--top", "nocell"),
            "no cell named nocell")
