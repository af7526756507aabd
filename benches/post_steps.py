"""Overshoot of the small steps of the overshoot and stability benches.

usage: post_steps.py TABLE STEP_V COUNT
"""

import sys

import numpy as np

import measure

# an edge of the bench's level moves faster than this, and lasts at most EDGE
SLOPE = 1e3
EDGE = 100e-9


def level_steps(time, level, size):
    """(time, signed size) of each change of the ideal level by about size."""
    # judged by slope, because a tiny time step inside an edge moves the level
    # by less than any fixed amount and would split one edge into two
    span = np.diff(time)
    rise = np.abs(np.diff(level))
    moving = (rise > 1e-6) | ((span > 0) & (rise > SLOPE * np.where(span > 0, span, 1.0)))
    steps = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        start = index
        while index < len(moving) and (moving[index] or time[index] - time[start] < EDGE):
            index += 1
        before = measure.at(time, level, max(time[0], time[start] - 100e-9))
        after = measure.at(time, level, min(time[-1], time[index] + 100e-9))
        change = after - before
        if abs(abs(change) - size) <= 0.1 * size:
            steps.append((float(time[start]), change))
    return steps


def step_overshoots(table, size):
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    ph2 = measure.signal(table, "ph2")
    out = measure.signal(table, "out")
    level = measure.signal(table, "level")
    vdd = float(ph1.max())
    lines = measure.phases(time, ph1, ph2, vdd)
    results = []
    for instant, change in level_steps(time, level, size):
        window = None
        for p1_start, p1_end, p2_start, p2_end in lines:
            if p1_start - 200e-9 <= instant < p1_end:
                window = (instant, p1_end)
            elif p2_start <= instant < p2_end:
                window = (instant, p2_end)
        if window is None:
            raise measure.MeasureError(f"step at {instant:g} s falls outside a whole phase")
        results.append(measure.overshoot(time, out, window[0], window[1], change))
    return results


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: post_steps.py TABLE STEP_V COUNT")
    try:
        table = measure.read_table(measure.run_file(sys.argv[1]))
        results = step_overshoots(table, float(sys.argv[2]))
        if len(results) != int(sys.argv[3]):
            raise measure.MeasureError(f"found {len(results)} steps, expected {sys.argv[3]}")
        measure.report({"overshoot_pct": measure.worst(results)})
    except measure.MeasureError as error:
        sys.exit(f"post_steps: {error}")


if __name__ == "__main__":
    main()
