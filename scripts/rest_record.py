#!/usr/bin/env python3
"""Summarise the rest-current samples of a signoff sim run: rest_record.py FOLDER [FOLDER ...]

Each FOLDER is a run's spec/rest folder; its CORNER_sample_N subfolders each hold a run.log."""

import re
import statistics
import sys
from pathlib import Path

FIGURES = ("m11_ua", "m12_ua")


def read_sample(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"rest_record: {log} has no {', '.join(missing)}")
    return values


def summarise(folder):
    samples = {}
    for run in sorted(folder.glob("*_sample_*")):
        corner = run.name.rsplit("_sample_", 1)[0]
        log = run / "run.log"
        if not log.is_file():
            raise SystemExit(f"rest_record: {log} is missing")
        samples.setdefault(corner, []).append(read_sample(log))
    if not samples:
        raise SystemExit(f"rest_record: no samples in {folder}")
    rows = []
    for corner, values in samples.items():
        for name in FIGURES:
            data = [value[name] for value in values]
            mean = statistics.fmean(data)
            sigma = statistics.stdev(data)
            rows.append((corner, name, len(data), mean, sigma, mean / sigma, min(data)))
    return rows


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__.strip())
    print("| corner | device | samples | mean (uA) | sigma (uA) | mean/sigma | least (uA) |")
    print("|---|---|---|---|---|---|---|")
    for folder in sys.argv[1:]:
        for corner, name, count, mean, sigma, margin, least in summarise(Path(folder)):
            device = "M11" if name == "m11_ua" else "M12"
            print(f"| {corner} | {device} | {count} | {mean:.3f} | {sigma:.3f} | {margin:.1f} | {least:.3f} |")


if __name__ == "__main__":
    main()
