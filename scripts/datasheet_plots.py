#!/usr/bin/env python3
"""Datasheet figures from a whole signoff run:
datasheet_plots.py [SIGNOFF_FOLDER [OUTPUT_FOLDER]] [--plot NAME ...]

SIGNOFF_FOLDER (default build/signoff) holds the configurations isabo and rest,
and OUTPUT_FOLDER (default doc/figures) receives NAME.png for each plot. The
caption line of every figure names its configuration, bench, corners and seeds,
and whether the core was simulated extracted or from its schematic.
"""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import post_column  # noqa: E402
import rest_record  # noqa: E402
import slice_bench  # noqa: E402

PLOTS = ("transient", "residual_levels", "rest_current", "model_histogram", "slice")
CORNERS = ("typical", "slow_cold", "fast_hot", "sf_cold", "fs_cold")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "sf_cold": "tab:purple", "fs_cold": "tab:orange"}
LEVELS = (1.3, 1.85, 2.4)
TRIMMED_LIMIT_MV = 4.0
SETTLE_BAND_MV = 4.0
SETTLE_LIMIT_US = 8.0
ZOOM_REACH_MV = 15.0
UNTRIMMED_LIMIT_MV = 20.0
MODEL_COLUMNS = 256
MODEL_HEADER = ["column", "level_v", "untrimmed_mv", "trimmed_mv"]
REST_SIGMAS = 5
FIGURE_SIZE = (6.0, 3.5)
DPI = 100

HEADER = re.compile(r"^\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE)
CORE_CELL = re.compile(r"^\* isabo_core(, extracted by \w+)?\s*$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
TEMPERATURE = re.compile(r"^\.temp\s+([-+0-9.eE]+)", re.MULTILINE)
SUPPLY = re.compile(r"^\.param vdd=([-+0-9.eE]+)", re.MULTILINE)


class PlotError(Exception):
    pass


# run folders

def folder(path, what):
    if not path.is_dir():
        raise PlotError(f"no {what} folder {path}")
    return path


def text_of(path):
    if not path.is_file():
        raise PlotError(f"no file {path}")
    return path.read_text(errors="replace")


def deck_facts(run):
    """Process, supply, temperature and seed from the first lines of run.sp."""
    lines = text_of(run / "run.sp").splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise PlotError(f"{run / 'run.sp'}: no '* run at PROCESS, V, C' title line")
    seeds = [int(match.group(1)) for match in map(SEED.match, lines) if match]
    if not seeds:
        raise PlotError(f"{run / 'run.sp'}: no seed option")
    return {"process": header.group(1), "vdd": float(header.group(2)),
            "temp": float(header.group(3)), "seed": seeds[0]}


def core_netlist(run):
    """'extracted core' or 'core schematic', from the cell titles in cells.spice."""
    for line in text_of(run / "cells.spice").splitlines():
        match = CORE_CELL.match(line)
        if match:
            return "extracted core" if match.group(1) else "core schematic"
    raise PlotError(f"{run / 'cells.spice'}: no isabo_core cell")


def post_figures(run):
    values = {}
    for line in text_of(run / "post.log").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def sample_runs(bench_folder):
    """{corner: [run folder, ...]} of the CORNER_sample_N folders, by sample number."""
    runs = {}
    for path in bench_folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            runs.setdefault(match.group(1), []).append((int(match.group(2)), path))
    if not runs:
        raise PlotError(f"no CORNER_sample_N run folders in {bench_folder}")
    return {corner: [path for _, path in sorted(runs[corner])] for corner in ordered(runs)}


def ordered(corners):
    known = [corner for corner in CORNERS if corner in corners]
    return known + sorted(set(corners) - set(known))


def corner_label(corner, facts):
    return f"{corner} ({facts['process']}, {facts['vdd']:g} V, {facts['temp']:g} C)"


def seed_text(seeds):
    seeds = sorted(set(seeds))
    if seeds == list(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 2:
        return f"seeds {seeds[0]} to {seeds[-1]}"
    return "seeds " + ", ".join(map(str, seeds))


def netlist_text(netlists):
    return "netlist: " + " and ".join(sorted(set(netlists))) + ", other blocks as schematics"


# column and untrimmed tables

def signed_residuals(table, lines):
    """[(level, Vfar - level in mV)] for each line."""
    time = measure.signal(table, "time")
    far = measure.signal(table, "far")
    return [(level, 1e3 * measure.signed_residual(time, far, level, line))
            for level, line in zip(post_column.levels(table, lines), lines)]


def worst_per_level(residuals, source):
    """The signed residual of largest size at each of the three levels."""
    worst = {}
    for level, value in residuals:
        key = nearest_level(level, source)
        if key not in worst or abs(value) > abs(worst[key]):
            worst[key] = value
    missing = [level for level in LEVELS if level not in worst]
    if missing:
        raise PlotError(f"{source}: no line at {', '.join(f'{level:g} V' for level in missing)}")
    return worst


def nearest_level(level, source):
    for known in LEVELS:
        if abs(level - known) < 1e-3:
            return known
    raise PlotError(f"{source}: level {level:g} V is none of {', '.join(map(str, LEVELS))} V")


def check_against_post(run, residuals):
    """The worst residual here must be the bench's own residual_mv, so the same lines were read."""
    figures = post_figures(run)
    if "residual_mv" not in figures:
        raise PlotError(f"{run / 'post.log'}: no residual_mv")
    worst = max(abs(value) for _, value in residuals)
    if not math.isclose(worst, figures["residual_mv"], rel_tol=1e-4, abs_tol=1e-5):
        raise PlotError(f"{run}: worst residual {worst:.6g} mV from the table, "
                        f"{figures['residual_mv']:.6g} mV in post.log")


def read_bench_table(run, name):
    try:
        return measure.read_table(run / name)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


# 1: one whole column run per corner

def load_transient(signoff):
    bench = folder(signoff / "isabo" / "spec" / "column", "column bench")
    runs = []
    for corner in ("typical", "slow_cold", "fast_hot"):
        run = folder(bench / corner, "column run")
        table = read_bench_table(run, "column.txt")
        _, done_at, lines = post_column.column_lines(table)
        check_against_post(run, signed_residuals(table, post_column.held_lines(table, lines)))
        runs.append({"corner": corner, "facts": deck_facts(run), "netlist": core_netlist(run),
                     "table": table, "done": done_at, "lines": lines})
    return runs


def plot_transient(runs, output):
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI,
                                         gridspec_kw={"width_ratios": [1.6, 1]})
    first = runs[0]
    time = measure.signal(first["table"], "time")
    level = measure.signal(first["table"], "level")
    whole.plot(time * 1e6, level, color="black", linestyle="--", linewidth=0.8, label="VIN level")

    # zoom on phase two of the settling row's line, whose level rose as phase one started
    step = post_column.rising_step_line(first["table"], first["lines"])
    start_level = post_column.levels(first["table"], first["lines"])[step - 1]
    end_level = post_column.levels(first["table"], first["lines"])[step]
    reach = ZOOM_REACH_MV

    for run in runs:
        table = run["table"]
        time = measure.signal(table, "time")
        far = measure.signal(table, "far")
        colour = COLOURS[run["corner"]]
        whole.plot(time * 1e6, far, color=colour, linewidth=0.8, label=corner_label(run["corner"], run["facts"]))
        whole.axvline(run["done"] * 1e6, color=colour, linestyle=":", linewidth=0.8)

        line = run["lines"][step]
        target = post_column.levels(table, run["lines"])[step]
        inside = (time >= line[2]) & (time <= line[3])
        error = (far[inside] - target) * 1e3
        zoom.plot((time[inside] - line[2]) * 1e6, error, color=colour, linewidth=0.9)
        # a far end that settles away from VIN widens the view to show where it ends
        reach = max(reach, 1.25 * abs(1e3 * measure.signed_residual(time, far, target, line)))

    whole.text(first["done"] * 1e6, 2.45, " DONE", fontsize=7, va="bottom")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("far end (V)")
    whole.set_ylim(1.2, 2.55)
    whole.legend(fontsize=6.5, loc="lower left", frameon=False)
    whole.set_title("reset, calibration at 1.85 V, gray levels", fontsize=8)

    line = first["lines"][step]
    zoom.axhspan(-SETTLE_BAND_MV, SETTLE_BAND_MV, color="0.9", zorder=0)
    zoom.axvline(SETTLE_LIMIT_US, color="0.4", linewidth=0.8)
    zoom.text(SETTLE_LIMIT_US, 0.95 * reach, f" {SETTLE_LIMIT_US:g} us", fontsize=7, va="top")
    zoom.set_ylim(-reach, reach)
    zoom.set_xlim(0, (line[3] - line[2]) * 1e6)
    zoom.set_xlabel("time from PH2 rising (us)")
    zoom.set_ylabel("far end - VIN level (mV)")
    zoom.set_title(f"{start_level:g} to {end_level:g} V at PH1, {SETTLE_BAND_MV:g} mV band", fontsize=8)

    corners = ", ".join(run["corner"] for run in runs)
    caption(figure, f"isabo, bench column, {corners}, nominal devices, "
                    f"{netlist_text(run['netlist'] for run in runs)}")
    return save(figure, output / "transient.png")


# 2: residual at each level, every seed

def load_residuals(signoff):
    spec = signoff / "isabo" / "spec"
    benches = {}
    def column_lines(table):
        return post_column.held_lines(table, post_column.column_lines(table)[2])

    for bench, name, find_lines in (("column", "column.txt", column_lines),
                                    ("untrimmed", "untrimmed.txt", post_column.untrimmed_lines)):
        bench_folder = folder(spec / bench, f"{bench} bench")
        points = []
        for corner, runs in sample_runs(bench_folder).items():
            for run in runs:
                table = read_bench_table(run, name)
                lines = find_lines(table)
                residuals = signed_residuals(table, lines)
                check_against_post(run, residuals)
                facts = deck_facts(run)
                points.append({"corner": corner, "seed": facts["seed"], "facts": facts,
                               "netlist": core_netlist(run),
                               "worst": worst_per_level(residuals, run)})
        benches[bench] = points
    return benches


def plot_residuals(benches, output):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    panels = (("column", "after hold and trim", TRIMMED_LIMIT_MV),
              ("untrimmed", "after hold, before trim", UNTRIMMED_LIMIT_MV))
    for axis, (bench, title, limit) in zip(axes, panels):
        points = benches[bench]
        corners = ordered({point["corner"] for point in points})
        for rank, corner in enumerate(corners):
            chosen = [point for point in points if point["corner"] == corner]
            offset = (rank - (len(corners) - 1) / 2) * 0.12
            spread = np.linspace(-0.04, 0.04, len(chosen)) if len(chosen) > 1 else [0.0]
            for shift, point in zip(spread, chosen):
                axis.plot([level + offset + shift for level in LEVELS],
                          [point["worst"][level] for level in LEVELS],
                          linestyle="none", marker="o", markersize=3, color=COLOURS.get(corner, "black"),
                          label=corner_label(corner, point["facts"]) if point is chosen[0] else None)
        for sign in (1, -1):
            axis.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="0.6", linewidth=0.5)
        axis.text(LEVELS[0] - 0.3, limit, f" limit {limit:g} mV", fontsize=7, va="bottom")
        axis.set_ylim(-1.2 * limit, 1.2 * limit)
        axis.set_xlim(LEVELS[0] - 0.3, LEVELS[-1] + 0.3)
        axis.set_xticks(LEVELS)
        axis.set_xlabel("level (V)")
        axis.set_title(f"{bench}: {title}, {len(points)} runs", fontsize=8)
    axes[0].set_ylabel("far end - VIN level (mV)")
    axes[0].legend(fontsize=6.5, loc="lower left", frameon=False)

    netlists = [point["netlist"] for bench in benches.values() for point in bench]
    seeds = {bench: seed_text(point["seed"] for point in points) for bench, points in benches.items()}
    caption(figure, f"isabo, benches column ({seeds['column']}) and untrimmed ({seeds['untrimmed']}), "
                    f"worst line at each level, {netlist_text(netlists)}")
    return save(figure, output / "residual_levels.png")


# 3: rest current of the output devices

def load_rest(signoff):
    bench = folder(signoff / "rest" / "spec" / "rest", "rest bench")
    corners = {}
    for corner, runs in sample_runs(bench).items():
        if len(runs) < 2:
            raise PlotError(f"{bench}: {len(runs)} sample of {corner}, a spread needs two or more")
        samples = []
        for run in runs:
            log = run / "run.log"
            if not log.is_file():
                raise PlotError(f"no file {log}")
            values = rest_record.read_sample(log)
            facts = deck_facts(run)
            samples.append({"seed": facts["seed"], "facts": facts, "netlist": core_netlist(run), **values})
        corners[corner] = samples
    return corners


def plot_rest(corners, output):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    devices = (("m11_ua", "M11 (PMOS)", -0.18, "tab:blue"), ("m12_ua", "M12 (NMOS)", 0.18, "tab:red"))
    names = list(corners)
    top = 0.0
    for position, corner in enumerate(names):
        samples = corners[corner]
        for name, label, offset, colour in devices:
            data = np.array([sample[name] for sample in samples])
            mean = statistics.fmean(data)
            sigma = statistics.stdev(data)
            spread = np.linspace(-0.06, 0.06, len(data))
            first = position == 0
            axis.plot(position + offset + spread, data, linestyle="none", marker="o", markersize=2.5,
                      color=colour, alpha=0.7, label=label if first else None)
            axis.plot([position + offset - 0.1, position + offset + 0.1], [mean, mean], color="black",
                      linewidth=1.2, label="mean" if first and name == "m11_ua" else None)
            axis.errorbar(position + offset + 0.1, mean, yerr=REST_SIGMAS * sigma, color="0.3", capsize=2,
                          linewidth=0.8, label=f"mean +/- {REST_SIGMAS} sigma" if first and name == "m11_ua" else None)
            axis.text(position + offset, mean - REST_SIGMAS * sigma - 0.15, f"{sigma / mean:.3f}",
                      fontsize=6, ha="center", va="top")
            top = max(top, mean + REST_SIGMAS * sigma, data.max())
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels([corner_label(corner, corners[corner][0]["facts"]).replace(" (", "\n(")
                          for corner in names], fontsize=7)
    axis.set_xlim(-0.6, len(names) - 0.4)
    axis.set_ylim(-0.9, top * 1.22)
    axis.set_ylabel("rest current (uA)")
    axis.set_title("output rest current, lesser of both phases and both end codes; sigma/mean below each",
                   fontsize=8)
    axis.legend(fontsize=6.5, loc="upper center", frameon=False, ncol=4)

    counts = sorted({len(samples) for samples in corners.values()})
    seeds = seed_text(sample["seed"] for samples in corners.values() for sample in samples)
    netlists = {sample["netlist"] for samples in corners.values() for sample in samples}
    caption(figure, f"rest, bench rest, {'/'.join(map(str, counts))} samples at each of {len(names)} corners, "
                    f"{seeds}, {netlist_text(netlists)}")
    return save(figure, output / "rest_current.png")


# 4: the model's 256-column histogram

def read_columns(path):
    """{level: (untrimmed_mv, trimmed_mv)} arrays in column order, from the model bench's columns.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model table {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and any(field.strip() for field in row)]
    if not rows or [field.strip() for field in rows[0]] != MODEL_HEADER:
        raise PlotError(f"{path}: the first line must be {','.join(MODEL_HEADER)}")
    entries = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(MODEL_HEADER):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, expected {len(MODEL_HEADER)}")
        try:
            column = int(row[0])
            level, untrimmed, trimmed = (float(field) for field in row[1:])
        except ValueError:
            raise PlotError(f"{path}, line {number}: unreadable number in {','.join(row)}") from None
        if not all(map(math.isfinite, (level, untrimmed, trimmed))):
            raise PlotError(f"{path}, line {number}: non-finite value")
        key = (column, nearest_level(level, f"{path}, line {number}"))
        if key in entries:
            raise PlotError(f"{path}, line {number}: column {column} at {key[1]:g} V appears twice")
        entries[key] = (untrimmed, trimmed)
    columns = sorted({column for column, _ in entries})
    if len(columns) != MODEL_COLUMNS:
        raise PlotError(f"{path}: {len(columns)} columns, expected {MODEL_COLUMNS}")
    missing = [f"{column} at {level:g} V" for column in columns for level in LEVELS if (column, level) not in entries]
    if missing:
        raise PlotError(f"{path}: no row for column {missing[0]} ({len(missing)} rows missing)")
    return {level: (np.array([entries[(column, level)][0] for column in columns]),
                    np.array([entries[(column, level)][1] for column in columns])) for level in LEVELS}


def load_model(signoff):
    run = signoff / "isabo" / "spec" / "model" / "typical"
    return {"run": run, "levels": read_columns(run / "columns.csv")}


def plot_model(model, output):
    figure, axes = plt.subplots(1, len(LEVELS), figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    values = np.concatenate([np.concatenate(pair) for pair in model["levels"].values()])
    reach = max(float(np.abs(values).max()), 0.1)
    bins = np.linspace(-reach, reach, 41)
    for axis, level in zip(axes, LEVELS):
        untrimmed, trimmed = model["levels"][level]
        axis.hist(untrimmed, bins=bins, color="tab:blue", alpha=0.3,
                  label=f"untrimmed, sigma {np.std(untrimmed, ddof=1):.3f} mV")
        axis.hist(trimmed, bins=bins, color="tab:blue", histtype="step", linewidth=1.2,
                  label=f"trimmed, sigma {np.std(trimmed, ddof=1):.3f} mV")
        axis.set_title(f"{level:g} V", fontsize=8)
        axis.set_xlabel("Vout - Vin (mV)")
        axis.legend(fontsize=6, loc="upper left", frameon=False)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel(f"columns of {MODEL_COLUMNS}")
    top = axes[0].get_ylim()[1]
    axes[0].set_ylim(0, top * 1.3)
    caption(figure, f"isabo, bench model, typical, {MODEL_COLUMNS} columns of the behavioural model "
                    f"(spec/model/typical/columns.csv), sample sigma over the columns")
    return save(figure, output / "model_histogram.png")


# 5: the slice, its tap and the eight far ends through a level change

def load_slice(signoff):
    run = folder(signoff / "isabo" / "spec" / "slice" / "typical_sample_1", "slice run")
    header = text_of(run / "header.spice")
    seed = re.search(r"\bseed=(\d+)", header)
    temperature, supply = TEMPERATURE.search(header), SUPPLY.search(header)
    if not seed or not temperature or not supply:
        raise PlotError(f"{run / 'header.spice'}: no seed, temperature or supply")
    table = read_bench_table(run, "slice.txt")
    taps, first = slice_bench.schedule(False)
    lines = slice_bench.measured_lines(table, taps, first)
    return {"run": run, "table": table, "lines": lines, "netlist": core_netlist(run),
            "levels": slice_bench.unloaded(text_of(run / "slice.log")), "seed": int(seed.group(1)),
            "supply": float(supply.group(1)), "temperature": float(temperature.group(1))}


def plot_slice(data, output):
    table, lines, levels = data["table"], data["lines"], data["levels"]
    time = measure.signal(table, "time")
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI,
                                         gridspec_kw={"width_ratios": [1.6, 1]})
    for tap in slice_bench.TAPS:
        whole.plot(time * 1e6, measure.signal(table, f"tap{tap}"), color="black", linewidth=0.6,
                   linestyle="--", label="taps 0, 32, 63" if tap == 0 else None)
    for column in range(1, slice_bench.COLUMNS + 1):
        whole.plot(time * 1e6, measure.signal(table, f"far{column}"), linewidth=0.6,
                   label="eight far ends" if column == 1 else None)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_ylim(1.2, 2.55)
    whole.legend(fontsize=6.5, loc="lower right", frameon=False)
    whole.set_title("taps and far ends, untrimmed", fontsize=8)

    # zoom on the full rising step
    index = next(number for number, (_, tap) in enumerate(lines)
                 if tap == 63 and number and lines[number - 1][1] == 0)
    line, tap = lines[index]
    inside = (time >= line[0] - 1e-6) & (time <= line[3])
    shift = (time[inside] - line[0]) * 1e6
    tap_error = (measure.signal(table, f"tap{tap}")[inside] - levels[tap]) * 1e3
    zoom.plot(shift, tap_error, color="black", linestyle="--", linewidth=0.8, label=f"tap {tap}")
    for column in range(1, slice_bench.COLUMNS + 1):
        zoom.plot(shift, (measure.signal(table, f"far{column}")[inside] - levels[tap]) * 1e3, linewidth=0.7)
    zoom.axhspan(-TRIMMED_LIMIT_MV, TRIMMED_LIMIT_MV, color="0.9", zorder=0)
    zoom.axvline((line[2] - line[0]) * 1e6, color="0.4", linewidth=0.8)
    zoom.set_ylim(-3 * TRIMMED_LIMIT_MV, 3 * TRIMMED_LIMIT_MV)
    zoom.set_xlabel("time from PH1 rising (us)")
    zoom.set_ylabel("V - unloaded tap (mV)")
    zoom.set_title(f"1.3 to 2.4 V step, {TRIMMED_LIMIT_MV:g} mV band", fontsize=8)
    zoom.legend(fontsize=6.5, loc="lower right", frameon=False)
    caption(figure, f"isabo, bench slice, typical ({data['supply']:g} V, {data['temperature']:g} C), seed "
                    f"{data['seed']}, eight columns and 248 as one aggregate on one gamma tap, "
                    f"{netlist_text([data['netlist']])}")
    return save(figure, output / "slice.png")


# output

def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


LOADERS = {"transient": (load_transient, plot_transient), "residual_levels": (load_residuals, plot_residuals),
           "rest_current": (load_rest, plot_rest), "model_histogram": (load_model, plot_model),
           "slice": (load_slice, plot_slice)}


def summary(name, data):
    if name == "transient":
        return f"{len(data)} column runs ({', '.join(run['corner'] for run in data)})"
    if name == "residual_levels":
        return ", ".join(f"{len(points)} {bench} runs" for bench, points in data.items())
    if name == "rest_current":
        return f"{sum(map(len, data.values()))} rest runs at {len(data)} corners"
    if name == "slice":
        return f"slice run {data['run'].name}, {slice_bench.COLUMNS} columns, {len(data['lines'])} lines"
    return f"{MODEL_COLUMNS} columns x {len(LEVELS)} levels"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet figures from a whole signoff run")
    parser.add_argument("signoff", nargs="?", type=Path, default=Path("build/signoff"))
    parser.add_argument("output", nargs="?", type=Path, default=Path("doc/figures"))
    parser.add_argument("--plot", nargs="+", choices=PLOTS, default=list(PLOTS))
    options = parser.parse_args(arguments)

    # every input is read before any figure is drawn, so a missing run leaves no partial set
    try:
        folder(options.signoff, "signoff run")
        loaded = {name: LOADERS[name][0](options.signoff) for name in options.plot}
        options.output.mkdir(parents=True, exist_ok=True)
        for name, data in loaded.items():
            path = LOADERS[name][1](data, options.output)
            print(f"datasheet_plots: {path} from {summary(name, data)}, {path.stat().st_size // 1024} kB")
    except (PlotError, measure.MeasureError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
