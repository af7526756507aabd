"""Figures of the gamma bench: the taps under 256 columns, the column's residual and the aggregate.

usage: post_gamma.py TABLE OPERATING_POINT
"""

import re
import sys

import numpy as np

import measure
import post_column

LINES = 4
FIRST_LINE = 39e-6
TAPS = (0, 32, 63)
SETTLE_BAND = 0.1e-3
# the taps answer the phase edges at once, so their windows close ahead of each 10 ns edge
EDGE_LEAD = 10e-9
COLUMNS = 255

# aims
LEVEL_TOLERANCE = 1e-3
THEVENIN_MAX = 400.0
PATH_MAX_KOHM = 20.0
PHASE_END_MAX_MV = 0.1
RESIDUAL_MAX_MV = 1.0
RATIO_TOLERANCE = 0.01
PATH_FIGURES = ("path_kohm_1v30", "path_kohm_1v85", "path_kohm_2v40", "path_kohm_worst")
OPERATING_FIGURES = ("string_ma", "tap32_ohm") + PATH_FIGURES


def ideal_level(tap):
    return 1.3 + 1.1 * tap / 63


def read_operating_point(path):
    """The figures that the deck took at the operating point, as written by its echo lines."""
    if not path.is_file():
        raise measure.MeasureError(f"no operating-point file {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise measure.MeasureError(f"{path}: unreadable line '{line}'")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable number in '{line}'") from None
    missing = [name for name in OPERATING_FIGURES if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def measured_lines(table):
    return post_column.sequence(table, FIRST_LINE, LINES)


def unloaded_levels(table):
    """Each tap at time zero, the operating point with every column at rest."""
    return {tap: float(measure.signal(table, f"tap{tap}")[0]) for tap in TAPS}


def selected_tap(table, line):
    """The one tap whose select is high at the end of the line's phase two."""
    time = measure.signal(table, "time")
    high = [tap for tap in TAPS
            if measure.at(time, measure.signal(table, f"s{tap}"), line[3]) > measure.signal(table, "ph1").max() / 2]
    if len(high) != 1:
        raise measure.MeasureError(f"line at {line[0]:g} s selects taps {high}, expected one")
    return high[0]


def deviation_mv(table, tap, level, end):
    """|tap - level| over 50 ns before the phase edge that ends at end, in mV."""
    time = measure.signal(table, "time")
    value = measure.signal(table, f"tap{tap}")
    stop = end - EDGE_LEAD
    return 1e3 * abs(measure.mean_over(time, value, stop - measure.SETTLED_WINDOW, stop) - level)


def settle_us(time, value, level, start, end, band):
    """Time from start until value stays within band of level; the whole window if it never does."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], np.abs(value[inside] - level)
    outside = np.nonzero(v > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        return 1e6 * (end - start)
    crossing = t[last] + (v[last] - band) * (t[last + 1] - t[last]) / (v[last] - v[last + 1])
    return 1e6 * float(crossing - start)


def tap_figures(table, lines, unloaded):
    time = measure.signal(table, "time")
    far = measure.signal(table, "far")
    far_alone = measure.signal(table, "far_alone")
    level = measure.signal(table, "level")
    phase_one, phase_two, residuals, peaks, settles, alone, shared = [], [], [], [], [], [], []
    for line in lines:
        phase_one += [deviation_mv(table, tap, unloaded[tap], line[1]) for tap in TAPS]
        phase_two += [deviation_mv(table, tap, unloaded[tap], line[3]) for tap in TAPS]
        tap = selected_tap(table, line)
        value = measure.signal(table, f"tap{tap}")
        residuals.append(1e3 * measure.residual(time, far, unloaded[tap], line))
        own = measure.signed_residual(time, far_alone, measure.at(time, level, line[3]), line)
        alone.append(1e3 * abs(own))
        shared.append(1e3 * abs(measure.signed_residual(time, far, unloaded[tap], line) - own))
        window = (time >= line[0]) & (time <= line[1] - EDGE_LEAD)
        peaks.append(1e3 * float(np.max(np.abs(value[window] - unloaded[tap]))))
        settles.append(settle_us(time, value, unloaded[tap], line[0], line[1] - EDGE_LEAD, SETTLE_BAND))
    return {
        "tap_phase1_mv": measure.worst(phase_one),
        "tap_phase2_mv": measure.worst(phase_two),
        "residual_mv": measure.worst(residuals),
        "residual_alone_mv": measure.worst(alone),
        "shared_error_mv": measure.worst(shared),
        "tap_peak_mv": measure.worst(peaks),
        "tap_settle_us": measure.worst(settles),
    }


def aggregate_ratio(table, lines):
    """Supply current of the 255-column aggregate against the one column, over the measured lines."""
    time = measure.signal(table, "time")
    one = measure.average_current(time, measure.signal(table, "ione"), lines[0][0], lines[-1][3])
    rest = measure.average_current(time, measure.signal(table, "irest"), lines[0][0], lines[-1][3])
    if one <= 0:
        raise measure.MeasureError("the column draws no supply current")
    return rest / one


def errors(figures, unloaded):
    failed = [abs(unloaded[tap] - ideal_level(tap)) > LEVEL_TOLERANCE for tap in TAPS]
    failed.append(figures["tap32_ohm"] > THEVENIN_MAX)
    failed += [figures[name] > PATH_MAX_KOHM for name in PATH_FIGURES]
    failed.append(figures["tap_phase1_mv"] > PHASE_END_MAX_MV)
    failed.append(figures["tap_phase2_mv"] > PHASE_END_MAX_MV)
    failed.append(figures["residual_mv"] > RESIDUAL_MAX_MV)
    failed.append(abs(figures["aggregate_ratio"] / COLUMNS - 1) > RATIO_TOLERANCE)
    return sum(failed)


def gamma_figures(table, operating_point):
    lines = measured_lines(table)
    unloaded = unloaded_levels(table)
    figures = {f"tap{tap}_v": unloaded[tap] for tap in TAPS}
    figures.update(tap_figures(table, lines, unloaded))
    figures["aggregate_ratio"] = aggregate_ratio(table, lines)
    checked = dict(figures, **operating_point)
    figures["errors"] = errors(checked, unloaded)
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: post_gamma.py TABLE OPERATING_POINT")
    try:
        table = measure.read_table(measure.run_file(sys.argv[1]))
        operating_point = read_operating_point(measure.run_file(sys.argv[2]))
        measure.report(gamma_figures(table, operating_point))
    except measure.MeasureError as error:
        sys.exit(f"post_gamma: {error}")


if __name__ == "__main__":
    main()
