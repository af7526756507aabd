"""Figures of the column and untrimmed benches.

usage: post_column.py column TABLE | post_column.py untrimmed TABLE
"""

import sys

import measure

LINES = 7
SETTLE_BAND = 4e-3
FULL_STEP = 1.0


def sequence(table, after):
    """The bench's seven gray-level lines that start after the given time."""
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    ph2 = measure.signal(table, "ph2")
    lines = [line for line in measure.phases(time, ph1, ph2, float(ph1.max())) if line[0] > after]
    if len(lines) < LINES:
        raise measure.MeasureError(f"{len(lines)} whole lines after {after:g} s, expected {LINES}")
    return lines[:LINES]


def levels(table, lines):
    time = measure.signal(table, "time")
    level = measure.signal(table, "level")
    return [measure.at(time, level, line[3]) for line in lines]


def residual_mv(table, lines):
    time = measure.signal(table, "time")
    far = measure.signal(table, "far")
    return 1e3 * measure.worst(measure.residual(time, far, value, line)
                               for value, line in zip(levels(table, lines), lines))


def full_steps(table, lines):
    """Indices of the lines that follow a change of the level by a volt or more."""
    values = levels(table, lines)
    found = [index for index in range(1, len(values)) if abs(values[index] - values[index - 1]) >= FULL_STEP]
    if not found:
        raise measure.MeasureError("no full-scale step in the sequence")
    return found


def column_lines(table):
    """(reset release, DONE, the gray-level lines after DONE) of the column bench."""
    time = measure.signal(table, "time")
    rst = measure.signal(table, "rst")
    logic_high = float(rst.max())
    release = measure.first_rise(time, rst, logic_high / 2, time[0])
    done_at = measure.first_rise(time, measure.signal(table, "done"), logic_high / 2, release)
    return release, done_at, sequence(table, done_at)


def untrimmed_lines(table):
    # reset ends at 10 us and the line at 20 us is the warm-up
    return sequence(table, 30e-6)


def column_figures(table):
    time = measure.signal(table, "time")
    far = measure.signal(table, "far")
    out = measure.signal(table, "out")
    supply = measure.signal(table, "isupply")
    release, done_at, lines = column_lines(table)
    values = levels(table, lines)
    steps = full_steps(table, lines)
    rising = [index for index in steps if values[index] > values[index - 1]]
    if not rising:
        raise measure.MeasureError("no rising full-scale step in the sequence")
    step = lines[rising[0]]
    settle = measure.settle_time(time, far, values[rising[0]], step[2], step[3], SETTLE_BAND)
    # not judged: the same band reached within phase one, from the level change
    settle_phase1 = measure.settle_time(time, far, values[rising[0]], step[0], step[1], SETTLE_BAND)
    # T1 opens as PH1 falls; the approach is extrapolated from the last microsecond
    phase1 = measure.worst(measure.remaining_error(time, out, lines[index][1] - 20e-9, 0.5e-6) for index in steps)
    last = lines[-1]
    period = lines[-1][0] - lines[-2][0]
    if last[0] + period > time[-1] + 1e-9:
        raise measure.MeasureError("the run ends before the last line does")
    return {
        "residual_mv": residual_mv(table, lines),
        "settle_us": settle * 1e6,
        "settle_phase1_us": settle_phase1 * 1e6,
        "done_us": (done_at - release) * 1e6,
        "iq_ua": measure.average_current(time, supply, last[0], last[0] + period) * 1e6,
        "phase1_error_mv": phase1 * 1e3,
    }


def untrimmed_figures(table):
    return {"residual_mv": residual_mv(table, untrimmed_lines(table))}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("column", "untrimmed"):
        sys.exit("usage: post_column.py column|untrimmed TABLE")
    try:
        table = measure.read_table(measure.run_file(sys.argv[2]))
        figures = column_figures(table) if sys.argv[1] == "column" else untrimmed_figures(table)
        measure.report(figures)
    except measure.MeasureError as error:
        sys.exit(f"post_column: {error}")


if __name__ == "__main__":
    main()
