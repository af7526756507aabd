"""Figures of the column and untrimmed benches, and the opening of T1 and T2.

usage: post_column.py column TABLE | post_column.py untrimmed TABLE | post_column.py switches TABLE
"""

import sys

import measure

LINES = 7
SETTLE_BAND = 4e-3
FULL_STEP = 1.0


def sequence(table, after, count=LINES):
    """The bench's gray-level lines, seven unless given, that start after the given time."""
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    ph2 = measure.signal(table, "ph2")
    lines = [line for line in measure.phases(time, ph1, ph2, float(ph1.max())) if line[0] > after]
    if len(lines) < count:
        raise measure.MeasureError(f"{len(lines)} whole lines after {after:g} s, expected {count}")
    return lines[:count]


def levels(table, lines):
    """The level of each line at the end of its phase two, where the residual is judged."""
    time = measure.signal(table, "time")
    level = measure.signal(table, "level")
    return [measure.at(time, level, line[3]) for line in lines]


def phase1_levels(table, lines):
    time = measure.signal(table, "time")
    level = measure.signal(table, "level")
    return [measure.at(time, level, line[1]) for line in lines]


def residual_mv(table, lines):
    time = measure.signal(table, "time")
    far = measure.signal(table, "far")
    return 1e3 * measure.worst(measure.residual(time, far, value, line)
                               for value, line in zip(levels(table, lines), lines))


def full_steps(table, lines):
    """Indices of the lines whose level changed by a volt or more as their phase one began."""
    before = levels(table, lines)
    values = phase1_levels(table, lines)
    found = [index for index in range(1, len(values)) if abs(values[index] - before[index - 1]) >= FULL_STEP]
    if not found:
        raise measure.MeasureError("no full-scale step at the start of a line")
    return found


def rising_step_line(table, lines):
    """Index of the first line whose level rises by a volt or more as its phase one begins."""
    before = levels(table, lines)
    values = phase1_levels(table, lines)
    found = [index for index in range(1, len(values)) if values[index] - before[index - 1] >= FULL_STEP]
    if not found:
        raise measure.MeasureError("no rising full-scale step at the start of a line")
    return found[0]


def phase_two_step_line(table, lines):
    """Index of the first line whose level rises by a volt or more as its phase two begins."""
    start = phase1_levels(table, lines)
    end = levels(table, lines)
    found = [index for index in range(len(lines)) if end[index] - start[index] >= FULL_STEP]
    if not found:
        raise measure.MeasureError("no rising full-scale step at the start of a phase two")
    return found[0]


class Unmeasured(str):
    """Why a figure has no value."""


def held_lines(table, lines):
    """The lines whose level the hold sampled in phase one, which the residual judges."""
    step = phase_two_step_line(table, lines)
    return [line for index, line in enumerate(lines) if index != step]


def settling(time, far, level, line):
    """From PH2 rising to the far end's last exit from the band about the level, or why there is none."""
    missed = measure.signed_residual(time, far, level, line)
    if abs(missed) > SETTLE_BAND:
        return Unmeasured(f"the far end ends phase two {missed * 1e3:+.3g} mV from {level:g} V, "
                          f"outside the {SETTLE_BAND * 1e3:g} mV band")
    return 1e6 * measure.settle_time(time, far, level, line[2], line[3], SETTLE_BAND)


def phase1_settle_time(table, lines, index):
    """From the level change to within the band of the far end's own value at the end of phase one."""
    time = measure.signal(table, "time")
    change = measure.change_time(time, measure.signal(table, "level"), lines[index - 1][3], lines[index][1])
    return measure.settle_to_final(time, measure.signal(table, "far"), change, lines[index][1], SETTLE_BAND)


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

    # a far end that ends phase two outside the band has no settling time; it is
    # reported without a number, so the settling row fails and the others keep theirs
    rise = rising_step_line(table, lines)
    settle = settling(time, far, values[rise], lines[rise])

    # a level stepped as PH2 rises is tracked only through CH's share of INN, so
    # that line is a characterisation and stays out of the residual
    step = phase_two_step_line(table, lines)
    missed = measure.signed_residual(time, far, values[step], lines[step])
    settle_phase1 = measure.worst(phase1_settle_time(table, lines, index) for index in steps)

    # T1 opens as PH1 falls; the approach is extrapolated from the last microsecond
    phase1 = measure.worst(measure.remaining_error(time, out, lines[index][1] - 20e-9, 0.5e-6) for index in steps)

    last = lines[-1]
    period = lines[-1][0] - lines[-2][0]
    if last[0] + period > time[-1] + 1e-9:
        raise measure.MeasureError("the run ends before the last line does")
    return {
        "residual_mv": residual_mv(table, held_lines(table, lines)),
        "settle_us": settle,
        "settle_residual_mv": 1e3 * abs(missed),
        "settle_phase1_us": settle_phase1 * 1e6,
        "done_us": (done_at - release) * 1e6,
        "iq_ua": measure.average_current(time, supply, last[0], last[0] + period) * 1e6,
        "phase1_error_mv": phase1 * 1e3,
    }


def report(figures):
    for name, value in figures.items():
        if isinstance(value, Unmeasured):
            print(f"{name} = none ({value})")
        else:
            print(f"{name} = {value:.6g}")


def untrimmed_figures(table):
    return {"residual_mv": residual_mv(table, untrimmed_lines(table))}


def switch_openings(table):
    """For each gray-level line, the half-supply crossings of the T1 and T2 gates as PH1 falls.

    Times are in seconds from PH1's own half-supply crossing. A switch opens at the later
    crossing of its two gates.
    """
    time = measure.signal(table, "time")
    half = float(measure.signal(table, "ph1").max()) / 2
    gates = (("p1f", False), ("p1fb", True), ("p1s", False), ("p1sb", True))
    result = []
    for line in column_lines(table)[2]:
        crossings = {name: measure.first_crossing(time, measure.signal(table, name), half, line[0], line[2], rising)
                     - line[1] for name, rising in gates}
        crossings["t1"] = max(crossings["p1f"], crossings["p1fb"])
        crossings["t2"] = max(crossings["p1s"], crossings["p1sb"])
        result.append((line, crossings))
    return result


def print_switches(table):
    names = ("p1fb", "p1f", "p1sb", "p1s", "t1", "t2")
    openings = switch_openings(table)
    values = phase1_levels(table, [line for line, _ in openings])
    print("ns from PH1 falling through half supply to each gate's crossing; a switch opens at its later gate")
    print("line (us)  level (V)" + "".join(f"{name.upper() if name[0] == 't' else name:>8}" for name in names) + "   first")
    for (line, crossings), level in zip(openings, values):
        first = "T1" if crossings["t1"] < crossings["t2"] else "T2"
        times = "".join(f"{crossings[name] * 1e9:8.2f}" for name in names)
        print(f"{line[0] * 1e6:9.1f}  {level:9.2f}{times}   {first}")


def main():
    modes = ("column", "untrimmed", "switches")
    if len(sys.argv) != 3 or sys.argv[1] not in modes:
        sys.exit("usage: post_column.py column|untrimmed|switches TABLE")
    try:
        table = measure.read_table(measure.run_file(sys.argv[2]))
        if sys.argv[1] == "switches":
            print_switches(table)
        else:
            report(column_figures(table) if sys.argv[1] == "column" else untrimmed_figures(table))
    except measure.MeasureError as error:
        sys.exit(f"post_column: {error}")


if __name__ == "__main__":
    main()
