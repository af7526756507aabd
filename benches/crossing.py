"""Trim search at one end of the temperature range, gray levels at the other.

usage: crossing.py up|down [--lines N]

The search and the gray levels run in one ngspice session, because the same seed in
another session is another mismatch draw.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import measure
import post_column

# the bench sets both temperatures itself; process and supply come from the corner
DIRECTIONS = {"up": (-20.0, 85.0), "down": (85.0, -20.0)}
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "crossing.sp"
LEVELS = (1.3, 2.4, 1.3, 1.85)
LEVEL_TOLERANCE = 1e-3
BITS = 5
TABLES = {"residual_cal_mv": "trimmed_cal.txt", "residual_mv": "trimmed_use.txt",
          "residual_untrimmed_mv": "untrimmed_use.txt"}
STALL = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
RETRY = re.compile(r"^retry \S+ \S+\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"(?=Doing analysis at TEMP)")
TRIAL = re.compile(r"^trial (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
CODES = re.compile(r"^codes (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def whole(word, what):
    try:
        value = float(word)
    except ValueError:
        raise measure.MeasureError(f"unreadable {what} {word!r} in the ngspice log") from None
    if value != round(value):
        raise measure.MeasureError(f"{what} {word} is not a whole number")
    return int(round(value))


def calibration(decisions):
    """Codes tried and (first, second, total) of isabo_cal for ten comparator decisions.

    decisions[k] is COMP at trial k: the first five with SWAP low, the last five with SWAP high.
    """
    decisions = [bool(decision) for decision in decisions]
    if len(decisions) != 2 * BITS:
        raise measure.MeasureError(f"{len(decisions)} decisions, expected {2 * BITS}")
    tried, results = [], []
    for second in (False, True):
        code = 1 << (BITS - 1)
        for position in reversed(range(BITS)):
            tried.append(code)
            mask = 1 << position
            keep = decisions[len(tried) - 1] != second
            decided = code if keep else code & ~mask
            code = decided | (mask >> 1)
        results.append(decided)
    return tried, results[0], results[1], results[0] + results[1] + 1


def trials(log, lines):
    """[(search, code, [COMP of each line])] from the trial lines of the log."""
    found = {}
    for search, code, line, comp, decided in TRIAL.findall(log):
        key = (whole(search, "search"), whole(code, "code"))
        if not whole(decided, "decision flag"):
            raise measure.MeasureError(f"comparator output between the rails in search {key[0]} at code {key[1]}")
        found.setdefault(key, []).append((whole(line, "line"), whole(comp, "decision")))
    result = []
    for (search, code), entries in found.items():
        if [line for line, _ in entries] != list(range(lines)):
            raise measure.MeasureError(f"search {search} code {code}: lines {[line for line, _ in entries]}, expected {lines}")
        result.append((search, code, [comp for _, comp in entries]))
    if len(result) != 2 * BITS:
        raise measure.MeasureError(f"{len(result)} trials in the ngspice log, expected {2 * BITS}")
    return result


def codes(log, lines):
    """(first, second, total, decisions that a later line changed), checked against isabo_cal."""
    run = trials(log, lines)
    tried, first, second, total = calibration([comps[0] for _, _, comps in run])
    if [code for _, code, _ in run] != tried or [search for search, _, _ in run] != [0] * BITS + [1] * BITS:
        raise measure.MeasureError(f"the deck tried codes {[code for _, code, _ in run]}, isabo_cal would try {tried}")
    reported = CODES.findall(log)
    if len(reported) != 1 or [whole(word, "code") for word in reported[0]] != [first, second, total]:
        raise measure.MeasureError(f"the deck applied {reported}, isabo_cal would apply {first} {second} {total}")
    changed = sum(any(comp != comps[0] for comp in comps) for _, _, comps in run)
    return first, second, total, changed


def problems(log):
    """Error lines of the log, less the stalls of trials that the deck ran again."""
    found = []
    for block in ANALYSIS.split(log):
        retry = RETRY.search(block)
        for match in measure.NGSPICE_ERRORS.finditer(block):
            if not (retry and STALL.search(match.group(0)) and match.start() < retry.start()):
                found.append(match.group(0).strip())
    return found


def check_temperatures(log, calibrate, use):
    """Every analysis ran at the temperature that its step asks for."""
    seen = [float(word) for word in TEMPERATURE.findall(log)]
    expected = [calibrate] * (2 * BITS + len(RETRY.findall(log)) + 1) + [use] * 2
    if len(seen) != len(expected) or any(abs(a - b) > 0.01 for a, b in zip(seen, expected)):
        raise measure.MeasureError(f"analyses ran at {seen} C, expected {expected} C")


def residual_mv(table):
    """Worst residual over the four measured lines, as the column bench takes it."""
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    lines = measure.phases(time, ph1, measure.signal(table, "ph2"), float(ph1.max()))
    if len(lines) != len(LEVELS):
        raise measure.MeasureError(f"{len(lines)} whole lines, expected {len(LEVELS)}")
    levels = post_column.levels(table, lines)
    if any(abs(level - expected) > LEVEL_TOLERANCE for level, expected in zip(levels, LEVELS)):
        raise measure.MeasureError(f"levels {levels} V, expected {list(LEVELS)} V")
    return post_column.residual_mv(table, lines)


def simulate(direction, lines):
    calibrate, use = DIRECTIONS[direction]
    folder = Path(measure.environment("SIGNOFF_DIR"))
    header, netlist = measure.environment("SIGNOFF_HEADER"), measure.environment("SIGNOFF_NETLIST")
    deck = folder / "crossing.sp"
    measure.command_deck(DECK, deck, header, netlist, f".param tcal={calibrate:g} tuse={use:g} lines={lines}")
    log = folder / "crossing.log"
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = problems(text)
    if code or found:
        raise measure.MeasureError(f"ngspice exited {code}: {found[:2]}; see {log}")
    check_temperatures(text, calibrate, use)
    return text


def main():
    parser = argparse.ArgumentParser(description="trim search at one temperature, gray levels at another")
    parser.add_argument("direction", choices=sorted(DIRECTIONS))
    parser.add_argument("--lines", type=int, default=1, choices=(1, 2), help="lines of each trial")
    arguments = parser.parse_args()
    try:
        log = simulate(arguments.direction, arguments.lines)
        first, second, total, changed = codes(log, arguments.lines)
        folder = Path(measure.environment("SIGNOFF_DIR"))
        figures = {name: residual_mv(measure.read_table(folder / table)) for name, table in TABLES.items()}
        figures |= {"code_first": first, "code_second": second, "code_half_steps": total,
                    "trial_retries": len(RETRY.findall(log))}
        if arguments.lines > 1:
            figures["decision_changes"] = changed
        measure.report(figures)
    except measure.MeasureError as error:
        sys.exit(f"crossing: {error}")


if __name__ == "__main__":
    main()
