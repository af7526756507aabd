"""Self-checking bench of the calibration logic in Icarus Verilog, around the column model."""

import argparse
import importlib.util
import os
import shutil
import subprocess
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "isabo_cal.sv"
TESTBENCH = HERE / "tb_isabo_cal.sv"
MODEL = ROOT / "model" / "isabo_model.py"
FAILURES = "logic_failures.txt"

# line timing in ps, a line begins as PH1 (CLK) rises
PHASE = 9_900_000
GAP = 100_000
LINE = 2 * (PHASE + GAP)
EDGE = PHASE
STROBE = LINE - GAP
DECIDED = LINE - STROBE + EDGE
NANO = 1000
MICRO = 1_000_000

# decision table of one case, as the testbench reads it
DEPTH = 64
UNTRIMMED = 64
BITS = 5
FIRST_TRIAL = 1 << (BITS - 1)
RESET, ENABLE, STANDBY, CLOCK = 0, 1, 2, 3
SIGNALS = ("RST_N", "CAL_EN", "STBY", "CLOCK")
# levels at the start of a case; CLOCK 1 runs the phases, 0 stops them
DEFAULTS = {STANDBY: 0, CLOCK: 1}

STEP = 1.6e-3
NOISE = 0.1e-3
SIGMAS = 3
SEED = 4051

# DONE bounds, in lines
# after reset release the first CLK fall leaves ARM, and ten more take the decisions
RESET_LINES = 11
# once CAL_EN has been sampled low the logic idles. After CAL_EN rises, the first
# sampling edge arms it with the comparator and trim on, the next starts the search
# and ten more take the decisions, so DONE comes with the twelfth edge, at most
# 12 lines (240 us) after the rise. STBY's fall restarts the calibration in the
# same way, and so does the phases' return if they come back after it
RAISE_LINES = 12

Outputs = namedtuple("Outputs", "trim h trim_on swap comp_en done")
Decision = namedtuple("Decision", "time number swap trim_on half_steps comp steady")
Check = namedtuple("Check", "case name passed detail")


class BenchError(Exception):
    pass


def load_model(path=MODEL):
    if not Path(path).is_file():
        raise BenchError(f"no column model {path}")
    spec = importlib.util.spec_from_file_location("isabo_model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# cases

@dataclass
class Case:
    name: str
    residual: float
    offset: float
    lines: int
    events: list
    step: float = STEP
    noise: np.ndarray = field(default=None, repr=False)


def calibration_case(name, residual, offset, release, extra=(), enable=1, step=STEP, tail=14):
    """Reset from the start of the case, released at `release` ps, then `extra` events."""
    events = [(0, RESET, 0), (0, ENABLE, enable), (release, RESET, 1), *extra]
    events.sort(key=lambda event: event[0])
    last = max(moment for moment, _, _ in events)
    return Case(name, residual, offset, last // LINE + tail, events, step)


def build_cases(seed=SEED):
    rng = np.random.default_rng(seed)
    cases = []

    def draw():
        return float(rng.uniform(-20e-3, 20e-3)), float(rng.uniform(-5e-3, 5e-3))

    # residuals over the trim range and beyond it, both offset signs
    for offset in (3.3e-3, -2.8e-3):
        for number, residual in enumerate(np.linspace(-33e-3, 33e-3, 34)):
            release = LINE + (number * 3_100_000) % LINE
            cases.append(calibration_case(f"sweep_{residual * 1e3:+.1f}mV_{offset * 1e3:+.1f}mV",
                                          float(residual), offset, release))

    # trim step 20% off its typical value
    for step in (1.3e-3, 1.9e-3):
        for residual in np.linspace(-24e-3, 24e-3, 7):
            for offset in (4.1e-3, -4.6e-3):
                cases.append(calibration_case(f"step_{step * 1e3:.1f}mV_{residual * 1e3:+.1f}mV_{offset * 1e3:+.1f}mV",
                                              float(residual), offset, 2 * LINE + 6_300_000, step=step))

    # reset release through a whole line, and close to the sampling edge
    for alignment in range(0, LINE, MICRO // 2):
        cases.append(calibration_case(f"align_{alignment / MICRO:.1f}us", *draw(), 2 * LINE + alignment))
    for shift in (-10, -5, -2, -1, 0, 1, 2, 5, 10):
        cases.append(calibration_case(f"align_edge_{shift:+d}ns", *draw(), 2 * LINE + EDGE + shift * NANO))
    for shift in (-1, 1):
        cases.append(calibration_case(f"align_strobe_{shift:+d}ns", *draw(), 2 * LINE + STROBE + shift * NANO))
        cases.append(calibration_case(f"align_line_{shift:+d}ns", *draw(), 3 * LINE + shift * NANO))

    # short resets during a calibration and after it
    first = LINE + 3_300_000
    for line, length, alignment in ((1, 1 * MICRO, 7 * MICRO), (2, 5 * MICRO, STROBE + 1 * NANO),
                                    (4, 20 * NANO, 4 * MICRO), (4, 400 * NANO, EDGE - 2 * NANO),
                                    (6, 3 * MICRO, EDGE + 2 * NANO), (8, 8 * MICRO, 15 * MICRO),
                                    (9, 15 * MICRO, EDGE + 1 * NANO), (15, 500 * NANO, 12 * MICRO),
                                    (16, 2 * MICRO, EDGE - 1 * NANO), (17, 50 * NANO, 18 * MICRO),
                                    (18, 4 * MICRO, 6 * MICRO), (19, 300 * NANO, EDGE + 1 * NANO)):
        release = line * LINE + alignment
        name = f"short_{length / MICRO:g}us_line{line}_{alignment / MICRO:.3f}us"
        cases.append(calibration_case(name, *draw(), first, [(release - length, RESET, 0), (release, RESET, 1)]))

    # CAL_EN dropped and raised again
    for name, drops in (("arm", [(26 * MICRO, 52 * MICRO)]),
                        ("first_search", [(4 * LINE + 3 * MICRO, 6 * LINE + MICRO // 2)]),
                        ("first_search_edge", [(4 * LINE + 3 * MICRO, 6 * LINE + EDGE - 2 * NANO)]),
                        ("first_search_after_edge", [(4 * LINE + 3 * MICRO, 6 * LINE + EDGE + 2 * NANO)]),
                        ("first_search_late", [(5 * LINE + 17 * MICRO, 7 * LINE + 14 * MICRO)]),
                        ("one_edge", [(5 * LINE + EDGE - 2 * NANO, 6 * LINE + EDGE + 2 * NANO)]),
                        ("second_search", [(9 * LINE + 12 * MICRO, 12 * LINE + 5 * MICRO)]),
                        ("after_done", [(15 * LINE + 4 * MICRO, 18 * LINE + EDGE + 1 * NANO)]),
                        ("twice", [(4 * LINE + 2 * MICRO, 6 * LINE + 8 * MICRO),
                                   (10 * LINE + 13 * MICRO, 13 * LINE + 3 * MICRO)])):
        extra = [event for low, high in drops for event in ((low, ENABLE, 0), (high, ENABLE, 1))]
        cases.append(calibration_case(f"enable_{name}", *draw(), first, extra))

    # CAL_EN dropped for good
    for name, low in (("first_search", 5 * LINE + 6 * MICRO), ("after_done", 15 * LINE + 2 * MICRO)):
        cases.append(calibration_case(f"disable_{name}", *draw(), first, [(low, ENABLE, 0)], tail=4))

    # glitches between two sampling edges, which must not count as low
    for name, low, length in (("arm", 25 * MICRO, 1 * MICRO),
                              ("first_search_50ns", 4 * LINE + 10_500_000, 50 * NANO),
                              ("first_search_2us", 4 * LINE + 12 * MICRO, 2 * MICRO),
                              ("first_search_9us", 5 * LINE + 10 * MICRO, 9 * MICRO),
                              ("first_search_19.8us", 3 * LINE + EDGE + 50 * NANO, LINE - 100 * NANO),
                              ("second_search_2us", 9 * LINE + 2 * MICRO, 2 * MICRO),
                              ("after_done_5us", 15 * LINE + 3 * MICRO, 5 * MICRO),
                              ("after_done_19.8us", 16 * LINE + EDGE + 50 * NANO, LINE - 100 * NANO)):
        extra = [(low, ENABLE, 0), (low + length, ENABLE, 1)]
        cases.append(calibration_case(f"glitch_{name}", *draw(), first, extra))

    # CAL_EN low from the start
    cases.append(calibration_case("disabled", *draw(), first, enable=0))
    cases.append(calibration_case("disabled_short_reset", *draw(), first,
                                  [(4 * LINE + 2 * MICRO, RESET, 0), (4 * LINE + 2_300_000, RESET, 1)], enable=0))
    cases.append(calibration_case("enabled_before_edge", *draw(), first, [(first + 300 * NANO, ENABLE, 1)], enable=0))
    cases.append(calibration_case("enabled_later", *draw(), first, [(4 * LINE + 13 * MICRO, ENABLE, 1)], enable=0))

    for case in cases:
        case.noise = rng.normal(0.0, NOISE, DEPTH)
    return cases + standby_cases(seed + 1)


def edge(number):
    return number * LINE + EDGE


def standby_case(name, rng, spans, extra=(), clock=(), enable=1, release=LINE + 3_300_000):
    """A calibration released at `release` ps, with STBY high over `spans` and the phases stopped over `clock`."""
    events = [event for low, high in spans for event in ((low, STANDBY, 1), (high, STANDBY, 0))]
    events += [event for low, high in clock for event in ((low, CLOCK, 0), (high, CLOCK, 1))]
    residual, offset = float(rng.uniform(-20e-3, 20e-3)), float(rng.uniform(-5e-3, 5e-3))
    return calibration_case(f"standby_{name}", residual, offset, release, [*events, *extra], enable=enable)


def standby_cases(seed):
    """STBY in every state of the logic and at every alignment within a line, with and without the phases."""
    rng = np.random.default_rng(seed)
    cases = []

    def add(name, *arguments, **options):
        cases.append(standby_case(name, rng, *arguments, **options))

    # reset: STBY within it, across its release, and just before a short one
    add("in_reset", [(1 * MICRO, 2 * MICRO)])
    add("through_release", [(2 * MICRO, LINE + 6_300_000)])
    add("past_first_edge", [(2 * MICRO, 2 * LINE + 5 * MICRO)])
    add("before_short_reset", [(4 * LINE + 11 * MICRO, 4 * LINE + 12 * MICRO)],
        [(4 * LINE + 13 * MICRO, RESET, 0), (4 * LINE + 14 * MICRO, RESET, 1)])
    add("across_short_reset", [(4 * LINE + 11 * MICRO, 4 * LINE + 16 * MICRO)],
        [(4 * LINE + 13 * MICRO, RESET, 0), (4 * LINE + 14 * MICRO, RESET, 1)])

    # ARM: a pulse between release and the first edge, and STBY across it
    add("arm_pulse", [(LINE + 5 * MICRO, LINE + 6 * MICRO)])
    add("arm_pulse_late", [(LINE + 9 * MICRO, edge(1) - 1)])
    add("arm_across", [(LINE + 5 * MICRO, 2 * LINE + 4 * MICRO)])

    # each search step: a pulse between two edges and STBY across the edge, at
    # alignments through the line
    pulses = ((1, 20 * NANO), (NANO, MICRO), (MICRO // 2, 5 * MICRO), (3 * MICRO, 20 * NANO),
              (6_900_000, 3 * MICRO), (10 * MICRO, 2 * MICRO), (EDGE + GAP, MICRO), (15 * MICRO, 4 * MICRO),
              (19 * MICRO, 900 * NANO), (1, LINE - 2))
    across = ((1, 1), (NANO, 7 * MICRO), (MICRO, 15 * MICRO), (5 * MICRO, NANO), (9 * MICRO, 19 * MICRO),
              (12 * MICRO, 3 * MICRO), (18 * MICRO, 10), (19_899_000, 2 * MICRO), (19_999_999, 11 * MICRO),
              (7 * MICRO, LINE - 1))
    for step, ((begin, length), (before, after)) in enumerate(zip(pulses, across)):
        number = step + 2
        add(f"pulse_decision{step + 1}_{begin}ps_{length}ps", [(edge(number - 1) + begin, edge(number - 1) + begin + length)])
        add(f"across_decision{step + 1}_{before}ps_{after}ps", [(edge(number) - before, edge(number) + after)])

    # rise and fall close to an edge
    for shift in (-1000 * NANO, -10 * NANO, -NANO, -10, -1, 1, 10, NANO, 10 * NANO, 1000 * NANO):
        add(f"rise_{shift:+d}ps", [(edge(4) + shift, edge(6) + 5 * MICRO)])
        add(f"fall_{shift:+d}ps", [(edge(4) - 3 * MICRO, edge(7) + shift)])

    # the last decision, and FINISHED
    add("rise_before_done", [(edge(11) - 1, edge(12) + 3 * MICRO)])
    add("rise_after_done", [(edge(11) + 1, edge(12) + 3 * MICRO)])
    add("finished_pulse", [(12 * LINE + 3 * MICRO, 12 * LINE + 5 * MICRO)])
    add("finished_long", [(12 * LINE + 5 * MICRO, 16 * LINE + 2 * MICRO)])
    add("finished_twice", [(13 * LINE + 1, 13 * LINE + 2), (edge(15) - 1, edge(15) + 1)])

    # CAL_EN low: STBY changes nothing, and the later of the two starts the search
    low, high = (4 * LINE + 3 * MICRO, ENABLE, 0), (6 * LINE + 4 * MICRO, ENABLE, 1)
    add("idle_released_last", [(5 * LINE + 2 * MICRO, 7 * LINE + 5 * MICRO)], [low, high])
    add("idle_enabled_last", [(5 * LINE + 2 * MICRO, 5 * LINE + 12 * MICRO)], [low, high])
    add("idle_pulse", [(5 * LINE + 2 * MICRO, 5 * LINE + 3 * MICRO)], [low, high])
    add("idle_disabled", [(3 * LINE + 2 * MICRO, 3 * LINE + 4 * MICRO), (5 * LINE, 7 * LINE + 13 * MICRO)], enable=0)
    add("idle_until_end", [(8 * LINE + 2 * MICRO, 9 * LINE)], [(4 * LINE + 3 * MICRO, ENABLE, 0)])

    # phases stopped during STBY, with CLK high or low, and back before or after STBY falls
    add("clock_stopped_high", [(5 * LINE + 3 * MICRO, 9 * LINE + 4 * MICRO)],
        clock=[(5 * LINE + 5 * MICRO, 8 * LINE + 2 * MICRO)])
    add("clock_stopped_low", [(5 * LINE + 12 * MICRO, 9 * LINE + 3 * MICRO)],
        clock=[(5 * LINE + 15 * MICRO, 8 * LINE + 12 * MICRO)])
    add("clock_stopped_pulse", [(6 * LINE + 2 * MICRO, 6 * LINE + 8 * MICRO)],
        clock=[(5 * LINE + MICRO, 7 * LINE + 2 * MICRO)])
    add("clock_back_after_fall", [(5 * LINE + MICRO, 6 * LINE + 5 * MICRO)],
        clock=[(5 * LINE + 3 * MICRO, 8 * LINE + MICRO)])
    add("clock_stopped_finished", [(13 * LINE + 2 * MICRO, 17 * LINE)],
        clock=[(13 * LINE + 4 * MICRO, 16 * LINE + 3 * MICRO)])
    add("clock_stopped_reset", [(LINE + 3 * MICRO, 5 * LINE + 3 * MICRO)],
        clock=[(LINE + 4 * MICRO, 4 * LINE + 3 * MICRO)], release=LINE + 5 * MICRO)

    for case in cases:
        case.noise = rng.normal(0.0, NOISE, DEPTH)
    return cases


def decision_rows(case, model):
    """Hex rows of the comparator's decision: row 2 * decision + SWAP, bit 2 * TRIM + H, bit 64 untrimmed."""
    seen = np.append(case.residual + model.trim_shift(np.arange(UNTRIMMED), case.step), case.residual)
    rows = []
    for number in range(DEPTH):
        for swapped in (False, True):
            bits = model.comparator_decision(seen, swapped, case.offset, case.noise[number])
            word = int("".join("1" if bit else "0" for bit in reversed(bits)), 2)
            rows.append(f"{word:017x}")
    return rows


def write_stimulus(path, cases, model):
    lines = [str(len(cases))]
    for index, case in enumerate(cases):
        if case.lines > DEPTH:
            raise BenchError(f"case {case.name} runs {case.lines} lines, more than {DEPTH} decisions")
        lines.append(f"{index} {case.lines} {len(case.events)}")
        lines.extend(decision_rows(case, model))
        lines.extend(f"{moment} {signal} {level}" for moment, signal, level in case.events)
    Path(path).write_text("\n".join(lines) + "\n")


# what the stimulus asks of the logic

def level(case, signal, moment):
    value = DEFAULTS.get(signal)
    for time, which, setting in case.events:
        if which == signal and time <= moment:
            value = setting
    if value is None:
        raise BenchError(f"case {case.name} does not set {SIGNALS[signal]} at its start")
    return value


def clock_edges(case):
    """Falling CLK edges of the case: the phases run on the line grid and keep their level while stopped."""
    stops = [moment for moment, signal, _ in case.events if signal == CLOCK]
    grid = {number * LINE + offset for number in range(case.lines) for offset in (0, EDGE, EDGE + GAP, LINE - GAP)}
    if any(moment in grid for moment in stops):
        raise BenchError(f"case {case.name} stops or starts the phases exactly at a phase edge")
    # the testbench carries both levels into the next case
    if level(case, CLOCK, case.lines * LINE) != 1 or level(case, STANDBY, case.lines * LINE) != 0:
        raise BenchError(f"case {case.name} ends with the phases stopped or STBY high")
    edges, high = [], False
    for number in range(case.lines):
        if level(case, CLOCK, number * LINE):
            high = True
        if high and level(case, CLOCK, edge(number)):
            edges.append(edge(number))
            high = False
    return edges


@dataclass
class Expectation:
    releases: list
    calibrated: bool
    start: int
    bound: int
    idle: list
    edges: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    finish: int = None
    cause: int = RESET


def walk(case, edges):
    """State of the logic after each edge, from the inputs alone, and the start of its last calibration.

    Returns the standby stops (edge, outputs after it), the state at the end, the
    edge that enters FINISHED last, the start and bound of DONE, and the input
    that started the calibration."""
    timeline = sorted([(moment, 0, signal, value) for moment, signal, value in case.events] +
                      [(edge, 1, None, None) for edge in edges])
    state, decisions, pending = None, 0, False
    reset, standby, enable = True, DEFAULTS[STANDBY], None
    start = bound = finish = stopped = None
    cause = RESET
    previous, stops = -1, []

    def restart(edge):
        # every blocker that ended since the edge before the first stop
        ends = [(moment, signal) for moment, signal, value in case.events if stopped < moment < edge and (
            (signal == ENABLE and value == 1) or (signal == STANDBY and value == 0) or (signal == CLOCK and value == 1))]
        if not ends:
            raise BenchError(f"case {case.name}: a calibration restarts at {edge} ps with no input to start it")
        return max(ends)

    for moment, kind, signal, value in timeline:
        if kind == 0:
            if signal == RESET:
                reset = not value
                if reset:
                    state, decisions, pending, stopped = "ARM", 0, False, None
                else:
                    start, bound, cause = moment, moment + RESET_LINES * LINE, RESET
                    pending = pending or bool(standby)
            elif signal == ENABLE:
                enable = value
            elif signal == STANDBY:
                standby = value
                pending = pending or bool(standby and not reset)
            continue

        if state is None:
            raise BenchError(f"case {case.name}: CLK falls at {moment} ps before any reset")
        if not reset:
            if not enable:
                if stopped is None:
                    stopped = previous
                state, decisions = "IDLE", 0
            elif (standby or pending) and state != "FINISHED":
                if stopped is None:
                    stopped = previous
                state, decisions = ("IDLE" if standby else "ARM"), 0
                stops.append((moment, Outputs(FIRST_TRIAL, 0, 1 - standby, 0, 1 - standby, 0)))
            elif state == "IDLE":
                state = "ARM"
            elif state == "ARM":
                state = "SEARCH"
            elif state == "SEARCH":
                decisions += 1
                if decisions == 2 * BITS:
                    state, finish = "FINISHED", moment
            if state == "ARM" and stopped is not None:
                start, cause = restart(moment)
                bound, stopped = start + RAISE_LINES * LINE, None
            pending = bool(standby) and pending
        previous = moment
    return stops, state, finish, start, bound, cause


def expectation(case):
    edges = clock_edges(case)
    for moment, signal, _ in case.events:
        if signal in (ENABLE, STANDBY) and moment in edges:
            raise BenchError(f"case {case.name} moves {SIGNALS[signal]} exactly at a sampling edge")
    releases = [moment for moment, signal, value in case.events
                if signal == RESET and value == 1 and moment > 0 and level(case, RESET, moment - 1) == 0]
    if not releases:
        raise BenchError(f"case {case.name} never releases reset")
    release = releases[-1]
    stops, state, finish, start, bound, cause = walk(case, edges)
    calibrated = state != "IDLE"
    if calibrated and bound > case.lines * LINE:
        raise BenchError(f"case {case.name} ends before its DONE bound")

    sampled = [(edge, level(case, ENABLE, edge)) for edge in edges if edge > release]
    lows = [edge for edge, value in sampled if not value]
    idle = []
    for low in lows:
        highs = [edge for edge, value in sampled if edge > low and value]
        stop = highs[0] if highs else case.lines * LINE
        if not idle or idle[-1][1] != stop:
            idle.append((low, stop))
    if not calibrated:
        start, bound = (lows[-1] if lows else stops[-1][0]), None
    return Expectation(releases, calibrated, start, bound, idle, edges, stops, finish if calibrated else None, cause)


def standby_delay(case, result):
    """Time from STBY's fall to DONE where that fall started the calibration, else None."""
    expected = expectation(case)
    if not expected.calibrated or expected.cause != STANDBY:
        return None
    found = [time for time in rises(settled(result.outputs), "done") if time > expected.start]
    return found[0] - expected.start if found else None


def search_range(case, model):
    """'inside' when both searches end inside the code range with a noise margin, else 'low', 'high' or 'edge'."""
    margin = SIGMAS * NOISE / case.step
    thresholds = [model.MID_CODE + (sign * case.offset - case.residual) / case.step for sign in (1, -1)]
    top = model.TOP_CODE + 1
    if all(margin < x <= top - margin for x in thresholds):
        return "inside"
    if all(x <= -margin for x in thresholds):
        return "low"
    if all(x > top + margin for x in thresholds):
        return "high"
    return "edge"


# trace of the testbench

@dataclass
class Result:
    index: int
    start: int
    outputs: list = field(default_factory=list)
    edges: list = field(default_factory=list)
    sets: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    end: int = None


def _bits(word, width, where):
    if len(word) != width or any(char not in "01xz" for char in word):
        raise BenchError(f"{where}: {word!r} is not {width} bits")
    return word


def _bit(word, where):
    word = _bits(word, 1, where)
    return int(word) if word in "01" else None


def _number(word, where):
    try:
        return int(word)
    except ValueError:
        raise BenchError(f"{where}: {word!r} is not a whole number") from None


def _outputs(word, where):
    word = _bits(word, 10, where)
    trim = int(word[:5], 2) if all(char in "01" for char in word[:5]) else None
    return Outputs(trim, *(_bit(char, where) for char in word[5:]))


def half_steps(outputs):
    if outputs.trim is None or outputs.h is None:
        return None
    return 2 * outputs.trim + outputs.h


FIELDS = {"case": 2, "out": 2, "edge": 2, "set": 4, "decide": 7, "end": 2, "finish": 1}


def parse_trace(path, count):
    """Results of `count` cases from the testbench's trace; anything unexpected is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no trace file {path}")
    results, current, finished = [], None, None
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path.name} line {number}"
        words = text.split()
        if not words:
            continue
        kind, values = words[0], words[1:]
        if kind not in FIELDS or len(values) != FIELDS[kind]:
            raise BenchError(f"{where}: unreadable record {text!r}")
        if finished is not None:
            raise BenchError(f"{where}: record after the finish")
        if kind == "finish":
            if current is not None:
                raise BenchError(f"{where}: case {current.index} has no end")
            finished = _number(values[0], where)
            continue
        if kind == "case":
            if current is not None:
                raise BenchError(f"{where}: case {current.index} has no end")
            index = _number(values[0], where)
            if index != len(results):
                raise BenchError(f"{where}: case {index} out of order, expected {len(results)}")
            current = Result(index, _number(values[1], where))
            continue
        if current is None:
            raise BenchError(f"{where}: {kind} record outside a case")
        if kind == "end":
            if _number(values[0], where) != current.index:
                raise BenchError(f"{where}: end of case {values[0]} inside case {current.index}")
            current.end = _number(values[1], where)
            results.append(current)
            current = None
            continue
        moment = _number(values[0], where)
        if kind == "out":
            current.outputs.append((moment, _outputs(values[1], where)))
        elif kind == "edge":
            current.edges.append((moment, _bit(values[1], where)))
        elif kind == "set":
            current.sets.append((moment, _number(values[1], where), _number(values[2], where),
                                 _outputs(values[3], where)))
        elif kind == "decide":
            word = _bits(values[4], 6, where)
            current.decisions.append(Decision(moment, _number(values[1], where), _bit(values[2], where),
                                              _bit(values[3], where),
                                              int(word, 2) if all(char in "01" for char in word) else None,
                                              _bit(values[5], where), _bit(values[6], where)))
    if finished is None:
        raise BenchError(f"{path.name}: no finish record, the trace is cut short")
    if finished != count or len(results) != count:
        raise BenchError(f"{path.name}: {len(results)} cases traced, {finished} reported, {count} expected")
    return results


def settled(outputs):
    """The outputs' trace with one entry per time, the last one written at that time."""
    steps = []
    for moment, value in outputs:
        if steps and steps[-1][0] == moment:
            steps[-1] = (moment, value)
        elif not steps or steps[-1][1] != value:
            steps.append((moment, value))
    return steps


def value_at(steps, moment):
    found = None
    for time, value in steps:
        if time > moment:
            break
        found = value
    return found


def rises(steps, name):
    previous, found = None, []
    for time, value in steps:
        now = getattr(value, name)
        if now == 1 and previous != 1:
            found.append(time)
        previous = now
    return found


# checks

def check_case(case, result, model):
    expected = expectation(case)
    applied = [(edge, level(case, ENABLE, edge)) for edge in expected.edges]
    if result.edges != applied:
        raise BenchError(f"case {case.name}: the CLK falls of the testbench, or CAL_EN at them, differ from the stimulus")
    steps = settled(result.outputs)
    end = value_at(steps, result.end)
    checks = []

    def add(name, passed, detail=""):
        checks.append(Check(case.name, name, bool(passed), detail))

    # no unknown output once reset has been asserted at the start
    unknown = [f"{time / MICRO:.3f}us {value}" for time, value in steps if None in value]
    add("known_outputs", not unknown, f"unknown outputs at {unknown[:3]}")

    # standby ends a running calibration at the first edge that sees it: IDLE
    # while STBY is high, else ARM at once, both with the first trial
    if expected.stops:
        wrong = []
        changes = sorted({moment for moment, signal, _ in case.events if signal in (RESET, ENABLE)} |
                         set(expected.edges) | {result.end})
        for edge, wanted in expected.stops:
            until = next(moment for moment in changes if moment > edge)
            inside = [(edge, value_at(steps, edge))] + [(time, value) for time, value in steps if edge < time < until]
            wrong += [f"{time / MICRO:.3f}us {value}" for time, value in inside if value != wanted]
        add("standby_stop", not wrong, f"expected {[wanted for _, wanted in expected.stops][:1]}, got {wrong[:3]}")

    # reset state: the first trial, flags following CAL_EN
    for release in expected.releases:
        before = [outputs for moment, signal, value, outputs in result.sets
                  if moment == release and signal == RESET and value == 1]
        enable = level(case, ENABLE, release)
        wanted = Outputs(FIRST_TRIAL, 0, enable, 0, enable, 0)
        add(f"reset_state@{release / MICRO:.3f}us", before and before[0] == wanted,
            f"outputs before release {before[0] if before else 'not traced'}, expected {wanted}")

    if expected.calibrated:
        checks.extend(check_calibration(case, result, model, expected, steps, end))
    else:
        add("untrimmed_end", end is not None and (end.trim_on, end.comp_en, end.done) == (0, 0, 0),
            f"outputs at the end {end}")

    # DONE high: comparator off, trim on and held
    spans = done_spans(steps, result.end)
    if expected.calibrated or spans:
        bad, moved, late = [], [], []
        for begin, stop in spans:
            inside = [(time, value) for time, value in steps if begin <= time < stop]
            bad += [f"{time / MICRO:.3f}us {value}" for time, value in inside
                    if value.comp_en != 0 or value.trim_on != 1]
            if len({half_steps(value) for _, value in inside}) > 1:
                moved.append(begin / MICRO)
            late += [decision.time for decision in result.decisions if begin < decision.time <= stop]
        add("done_flags", not bad and not moved and not late,
            f"with DONE high: flags {bad[:3]}, trim moved after {moved[:2]} us, decisions at {late[:3]} ps")

    # CAL_EN sampled low: untrimmed, comparator off, DONE low
    if expected.idle:
        bad, decided = [], []
        for low, high_edge in expected.idle:
            inside = [(low, value_at(steps, low))] + [(time, value) for time, value in steps if low < time < high_edge]
            bad += [f"{time / MICRO:.3f}us {value}" for time, value in inside
                    if value is None or (value.trim_on, value.comp_en, value.done) != (0, 0, 0)]
            decided += [decision.time for decision in result.decisions if low < decision.time < high_edge]
        add("off_when_low", not bad and not decided, f"flags {bad[:3]}, decisions at {decided[:3]} ps")
    return checks


def done_spans(steps, end):
    spans, begin = [], None
    for time, value in steps:
        if value.done == 1 and begin is None:
            begin = time
        elif value.done != 1 and begin is not None:
            spans.append((begin, time))
            begin = None
    if begin is not None:
        spans.append((begin, end))
    return spans


def check_calibration(case, result, model, expected, steps, end):
    checks = []

    def add(name, passed, detail=""):
        checks.append(Check(case.name, name, bool(passed), detail))

    # DONE once after the start, within the bound, and held
    found = [time for time in rises(steps, "done") if time > expected.start]
    falls = [time for time, value in steps if found and time > found[0] and value.done != 1]
    add("done_time", len(found) == 1 and found[0] <= expected.bound and not falls,
        f"DONE rose at {[time / MICRO for time in found]} us (start {expected.start / MICRO:.3f} us, "
        f"bound {expected.bound / MICRO:.3f} us), fell at {[time / MICRO for time in falls]} us")

    # and exactly at the edge that takes the tenth decision of the last calibration
    add("done_edge", found[:1] == [expected.finish],
        f"DONE rose at {[time / MICRO for time in found]} us, expected at {expected.finish / MICRO:.3f} us")

    # the ten decisions before DONE, one a line, against the model's two searches
    trials = []
    if found:
        by_time = {decision.time: decision for decision in result.decisions}
        strobes = [found[0] - DECIDED - (2 * BITS - 1 - j) * LINE for j in range(2 * BITS)]
        trials = [by_time.get(strobe) for strobe in strobes]
    missing = [strobes[j] / MICRO for j, trial in enumerate(trials) if trial is None] if found else []
    if not found or missing:
        detail = (f"no comparator decision at {missing} us, so the comparator was not on through those lines"
                  if found else "no DONE to count the decisions back from")
        add("search_trials", False, detail)
        add("model_code", False, "the model needs the noise of ten decisions")
    else:
        first = trials[0].number
        noise = case.noise[first:first + 2 * BITS]
        tried = [code for swapped, part in ((False, noise[:BITS]), (True, noise[BITS:]))
                 for code in model.search(case.residual, case.step, case.offset, swapped, part)[1]]
        wanted = [Decision(strobes[j], first + j, int(j >= BITS), 1, 2 * code, None, 1)
                  for j, code in enumerate(tried)]
        seen = [trial._replace(comp=None) for trial in trials]
        wrong = [f"{j}: {got} expected {want}" for j, (got, want) in enumerate(zip(seen, wanted)) if got != want]
        add("search_trials", not wrong, "; ".join(wrong[:2]))

        total = model.calibrate(case.residual, case.step, case.offset, tuple(noise))[2]
        final = half_steps(end) if end is not None else None
        add("model_code", end is not None and end.trim_on == 1 and final == total,
            f"applied {final} half steps with TRIM_ON {end.trim_on if end else None}, model {total}")

    # the applied trim against the ideal one. Where only one of the two searches
    # ends at an end of the code range, their mean can't reach the ideal trim, so
    # the exact match with the model's searches above is the check there, and main
    # prints how many cases that is
    where = search_range(case, model)
    if where != "edge":
        final = half_steps(end) if end is not None else None
        ideal = model.ideal_half_steps(case.residual, case.step)
        limit = case.step / 2 + SIGMAS * NOISE
        if final is None or end.trim_on != 1:
            add("ideal_trim", False, f"no trim applied at the end: {end}")
        else:
            error = abs(model.trimmed(case.residual, case.step, final) - model.trimmed(case.residual, case.step, ideal))
            add("ideal_trim", error <= limit + 1e-12,
                f"{final} half steps, {error * 1e3:.3f} mV from the ideal {ideal:.2f} ({where}), "
                f"limit {limit * 1e3:.3f} mV")
    return checks


# simulation

def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} not found on PATH (Icarus Verilog is needed)")
    return found


def run(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{what}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} exited {done.returncode}: {(done.stderr or done.stdout).strip()[-600:]}")
    return done


def icarus(testbench, rtl, folder, plusargs=()):
    """Compile a testbench with the RTL in Icarus Verilog and run it in folder."""
    rtl, testbench = Path(rtl), Path(testbench)
    if not rtl.is_file():
        raise BenchError(f"no RTL file {rtl}")
    if not testbench.is_file():
        raise BenchError(f"no testbench {testbench}")
    compiler, simulator = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    image = f"{testbench.stem}.vvp"
    run([compiler, "-g2012", "-o", image, str(testbench), str(rtl.resolve())], folder, "iverilog")
    return run([simulator, "-n", image, *plusargs], folder, "vvp")


def simulate(cases, model, rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_stimulus(folder / "logic_stimulus.txt", cases, model)
    trace = folder / "logic_trace.txt"
    trace.unlink(missing_ok=True)
    icarus(TESTBENCH, rtl, folder, ["+stimulus=logic_stimulus.txt", f"+trace={trace.name}"])
    return parse_trace(trace, len(cases))


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench of isabo_cal around the column model")
    parser.add_argument("--rtl", default=str(RTL), help="calibration logic to simulate")
    arguments = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic"
    listing = Path(signoff_dir or ".") / FAILURES
    try:
        model = load_model()
        cases = build_cases()
        results = simulate(cases, model, arguments.rtl, folder)
        checks = [check for case, result in zip(cases, results) for check in check_case(case, result, model)]
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 2

    failed = [check for check in checks if not check.passed]
    listing.write_text("".join(f"{check.case} {check.name}: {check.detail}\n" for check in failed))
    for check in failed:
        print(f"failed: {check.case} {check.name}: {check.detail}", file=sys.stderr)
    edge = sum(expectation(case).calibrated and search_range(case, model) == "edge" for case in cases)
    delays = [standby_delay(case, result) for case, result in zip(cases, results)]
    delays = [delay for delay in delays if delay is not None]
    print(f"cases = {len(cases)}")
    print(f"checks = {len(checks)}")
    print(f"ideal_trim_not_applicable = {edge}")
    if delays:
        print(f"standby_restarts = {len(delays)}")
        print(f"standby_done_us = {max(delays) / MICRO:.6f}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
