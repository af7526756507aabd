"""Figures of the ISABO benches, measured from ngspice waveform tables."""

import math
import os
import re
from pathlib import Path

import numpy as np

SETTLED_WINDOW = 50e-9


# lines of an ngspice log that void a run
NGSPICE_ERRORS = re.compile(r"^.*(\b(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                            r"no such command|no such vector|is not a valid .* line|undefined parameter|"
                            r"unable to open|unknown subckt|transient op finished).*$", re.IGNORECASE | re.MULTILINE)


class MeasureError(Exception):
    pass


def command_deck(template, path, header, netlist, parameters, fills=None):
    """A command bench's deck: the template's title, signoff's header and netlist, then its body.

    fills maps a placeholder word of the template to the lines that stand in for it.
    """
    template = Path(template)
    if not template.is_file():
        raise MeasureError(f"no deck {template}")
    text = template.read_text().replace("$ROOT", str(Path(__file__).resolve().parent.parent))
    for word, lines in (fills or {}).items():
        if word not in text:
            raise MeasureError(f"{template} has no {word} to fill")
        text = text.replace(word, lines)
    title, *body = text.splitlines()
    Path(path).write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', parameters, *body]) + "\n")


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def run_file(name):
    """A file of the current run: in $SIGNOFF_DIR under sign-off, else as given."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = table.get("time")
    if time is None:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def signal(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no signal {name} in the waveform table") from None


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    return (time >= start) & (time <= stop)


def mean_over(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    _window(time, start, stop)
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"time {instant:g} lies outside the run")
    return float(np.interp(instant, time, value))


def edges(time, value, threshold, rising=True):
    """Crossing times of a threshold, linearly interpolated."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phases(time, ph1, ph2, vdd):
    """(phase-one start, phase-one end, phase-two start, phase-two end) for every whole line."""
    half = vdd / 2
    p1_up = edges(time, ph1, half, True)
    p1_down = edges(time, ph1, half, False)
    p2_up = edges(time, ph2, half, True)
    p2_down = edges(time, ph2, half, False)
    lines = []
    for start in p1_up:
        p1_end = p1_down[p1_down > start]
        if not len(p1_end):
            break
        p2_start = p2_up[p2_up > p1_end[0]]
        if not len(p2_start):
            break
        p2_end = p2_down[p2_down > p2_start[0]]
        if not len(p2_end):
            break
        lines.append((float(start), float(p1_end[0]), float(p2_start[0]), float(p2_end[0])))
    if not lines:
        raise MeasureError("no whole line of PH1 and PH2 in the run")
    return lines


def signed_residual(time, far, level, line):
    """V(far) - level in the last 50 ns of phase two."""
    end = line[3]
    return mean_over(time, far, end - SETTLED_WINDOW, end) - level


def residual(time, far, level, line):
    """|V(far) - level| in the last 50 ns of phase two."""
    return abs(signed_residual(time, far, level, line))


def settle_time(time, far, level, start, end, band):
    """Time from start until the far end stays within band of level up to end."""
    inside = _window(time, start, end)
    t, v = time[inside], far[inside]
    if abs(mean_over(time, far, end - SETTLED_WINDOW, end) - level) > band:
        raise MeasureError(f"far end not within {band * 1e3:g} mV of {level:g} V at the end of the window")
    outside = np.nonzero(np.abs(v - level) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("far end leaves the band at the end of the window")
    # interpolate the final crossing into the band
    v0, v1 = abs(v[last] - level), abs(v[last + 1] - level)
    t0, t1 = t[last], t[last + 1]
    crossing = t0 + (v0 - band) * (t1 - t0) / (v0 - v1) if v0 != v1 else t1
    return float(crossing - start)


def settle_to_final(time, far, start, end, band):
    """Time from start until the far end stays within band of its own final value.

    The final value is the mean of the window's last 50 ns, so the figure exists for
    a far end that settles anywhere, not only at the level.
    """
    final = mean_over(time, far, end - SETTLED_WINDOW, end)
    return settle_time(time, far, final, start, end, band)


def change_time(time, value, start, stop):
    """Time at which value passes half-way from its value at start to its value at stop."""
    before, after = at(time, value, start), at(time, value, stop)
    if before == after:
        raise MeasureError(f"no change between {start:g} and {stop:g}")
    return first_crossing(time, value, (before + after) / 2, start, stop, after > before)


def first_crossing(time, value, threshold, start, stop, rising):
    """The first crossing of threshold in the given direction between start and stop."""
    _window(time, start, stop)
    found = edges(time, value, threshold, rising)
    found = found[(found >= start) & (found <= stop)]
    if not len(found):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {threshold:g} between {start:g} and {stop:g}")
    return float(found[0])


def overshoot(time, value, start, end, step):
    """Overshoot in percent of a step of signed size step applied at start.

    The final value is the mean of the window's last 50 ns. Only excursions past
    the final value in the direction of the step count, so a response that never
    passes its final value reads 0.
    """
    if step == 0:
        raise MeasureError("a step of zero size has no overshoot")
    inside = _window(time, start, end)
    final = mean_over(time, value, end - SETTLED_WINDOW, end)
    v = value[inside]
    beyond = (v - final) if step > 0 else (final - v)
    return float(max(0.0, beyond.max()) / abs(step) * 100.0)


def remaining_error(time, value, instant, spacing):
    """Error left at instant in an exponential approach, from three samples.

    Aitken's extrapolation of the samples at instant - 2 spacing, instant - spacing
    and instant gives the final value; the result is its distance from the value at
    instant. A settled or non-monotonic tail reads as the last step's size.
    """
    v0 = at(time, value, instant - 2 * spacing)
    v1 = at(time, value, instant - spacing)
    v2 = at(time, value, instant)
    first, second = v1 - v0, v2 - v1
    curvature = first - second
    if first == 0 or curvature == 0 or second / first <= 0 or second / first >= 1:
        return abs(second)
    return abs(second * second / curvature)


def first_rise(time, value, threshold, after):
    rises = edges(time, value, threshold, True)
    rises = rises[rises > after]
    if not len(rises):
        raise MeasureError(f"no rising edge through {threshold:g} after {after:g}")
    return float(rises[0])


def average_current(time, current, start, stop):
    """Mean of a supply current, as a positive number in amperes."""
    return abs(mean_over(time, current, start, stop))


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    return max(values)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
