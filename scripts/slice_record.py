"""The model's untrimmed spread over 256 columns beside the slice's eight real columns.

usage: slice_record.py [RUN] [--where typical] [--slice-where typical]

RUN is a sign-off run's folder (build/signoff/isabo). Its spec/values.csv holds the
rows alone, and neither figure is judged by a row, so the figures are read from the
lines that each bench printed in that run, spec/BENCH/WHERE/command.log.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.MULTILINE)
SLICE_COLUMN = re.compile(r"^column(\d+)_residual_mv$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL = (("column_sigma_static_mid_mv", "model, mismatch of the block figures"),
         ("column_sigma_untrimmed_mid_mv", "model, with the noise estimates of each line"))
SLICE = ("column_spread_mv", "slice, transistors")


class RecordError(Exception):
    pass


def read_values(path):
    """Rows of a run's values.csv, which must exist and be well formed."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}; is this a sign-off run's folder?")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != VALUES_HEADER:
        raise RecordError(f"{path} does not start with the line {','.join(VALUES_HEADER)}")
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise RecordError(f"{path} line {line} has {len(row)} fields")
        try:
            float(row[2])
        except ValueError:
            raise RecordError(f"{path} line {line}: unreadable value {row[2]!r}") from None
    return rows[1:]


def bench_figures(run, bench, where):
    """Figures that a bench printed in a run, by name."""
    path = Path(run) / "spec" / bench / where / "command.log"
    if not path.is_file():
        raise RecordError(f"no {path}: bench {bench} did not run at {where}")
    figures = {}
    for name, word in FIGURE.findall(path.read_text(errors="replace")):
        if name in figures:
            raise RecordError(f"{path} prints {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise RecordError(f"{path}: {name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is {word}")
        figures[name] = value
    return figures


def figure(figures, name, bench):
    if name not in figures:
        raise RecordError(f"bench {bench} printed no {name}")
    return figures[name]


def record(run, where="typical", slice_where="typical"):
    """(source, columns, sigma in mV) of each spread."""
    read_values(Path(run) / "spec" / "values.csv")
    model = bench_figures(run, "model", where)
    columns = figure(model, "driver_columns", "model")
    if columns != int(columns) or columns < 2:
        raise RecordError(f"the model's driver has {columns:g} columns")
    lines = [(label, int(columns), figure(model, name, "model")) for name, label in MODEL]
    found = bench_figures(run, "slice", slice_where)
    real = sorted(int(match.group(1)) for match in map(SLICE_COLUMN.match, found) if match)
    if len(real) < 2 or real != list(range(1, len(real) + 1)):
        raise RecordError(f"the slice printed the residuals of columns {real}, not 1 to N")
    lines.append((SLICE[1], len(real), figure(found, SLICE[0], "slice")))
    for label, _, sigma in lines:
        if sigma < 0:
            raise RecordError(f"{label}: sigma {sigma:g} mV is negative")
    return lines


def table(lines, where, slice_where):
    width = max(len(label) for label, _, _ in lines)
    text = [f"untrimmed sigma over columns at 1.85 V, model at {where}, slice at {slice_where}",
            f"{'source':<{width}}  columns  sigma_mv"]
    text += [f"{label:<{width}}  {columns:>7}  {sigma:8.4f}" for label, columns, sigma in lines]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="the model's spread beside the slice's")
    parser.add_argument("run", nargs="?", default="build/signoff/isabo", help="a sign-off run's folder")
    parser.add_argument("--where", default="typical", help="the model's run folder under spec/model")
    parser.add_argument("--slice-where", default="typical", help="the slice's run folder under spec/slice")
    arguments = parser.parse_args()
    try:
        print(table(record(arguments.run, arguments.where, arguments.slice_where), arguments.where,
                    arguments.slice_where))
    except RecordError as error:
        sys.exit(f"slice record: {error}")


if __name__ == "__main__":
    main()
