"""Eight columns and an aggregate of the other 248 on one gamma tap.

usage: slice_bench.py [--calibrate]

The eight columns share one logic model of eight isabo_cal instances, because
ngspice's Verilator shim keeps one library's state in static storage and a second
instance of it in one run crashes.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slice.sp"
COLUMN = ROOT / "ip" / "isabo_column.sp"
LOGIC = ROOT / "build" / "isabo_cal_slice.so"
LOGIC_HEADERS = ROOT / "build" / "isabo_cal_slice" / "isabo_cal_slice_obj_dir"
PORT = re.compile(r"^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)", re.MULTILINE)
LOGIC_INSTANCE = re.compile(r"^alogic \[([^]]*)\]\s*\[([^]]*)\]\s*isabo_cal\s*$", re.MULTILINE)
LOGIC_MODEL = re.compile(r"^\.model isabo_cal d_cosim .*$", re.MULTILINE)
# d_cosim drops the input events queued behind one that changes an output in the same
# timestep, so eight clock edges a few picoseconds apart lost some columns' edges; the
# eight logic instances take the first column's clock, reset, enable and standby, and
# each its own comparator
OWN_INPUT = "comp"
COLUMNS = 8
AGGREGATE = 248
LINE = 20e-6
TAPS = (0, 32, 63)
WARM_UP = 1
CALIBRATION_LINES = 12
# levels after the warm-up or calibration at 1.85 V: the full rise and fall, and half
# steps down to 1.3 V and up to 1.85 V
SCHEDULE = (0, 63, 0, 32)
SELECT_EDGE = 10e-9
SELECT_DELAY = 50e-9
MIDDLE_TAP = 32
UNLOADED = re.compile(r"^unloaded (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
# a dropped m leaves the aggregate's supply near one column's; a calibrated first column
# also feeds its trim DAC, about half a core's current, which brings the ratio to about
# two thirds of 248 (166 to 173 read in the first calibrated run)
AGGREGATE_RANGE = (0.5 * AGGREGATE, 1.3 * AGGREGATE)


def schedule(calibrate):
    """Tap of every line from time zero, and the index of the first measured line."""
    first = CALIBRATION_LINES if calibrate else WARM_UP
    return [MIDDLE_TAP] * first + list(SCHEDULE), first


def select_waveforms(taps, vdd_word="{vdd}"):
    """PWL points of each select and its complement, changing after each line boundary."""
    waves = {}
    for tap in TAPS:
        on = [index for index, selected in enumerate(taps) if selected == tap]
        points, pointsb = [], []
        state = taps[0] == tap
        points.append(f"0 {vdd_word if state else 0}")
        pointsb.append(f"0 {0 if state else vdd_word}")
        for index in range(1, len(taps)):
            new = index in on
            if new == state:
                continue
            start = index * LINE + SELECT_DELAY
            old_word, new_word = (vdd_word, "0") if state else ("0", vdd_word)
            points.append(f"{start:.9g} {old_word} {start + SELECT_EDGE:.9g} {new_word}")
            pointsb.append(f"{start:.9g} {new_word} {start + SELECT_EDGE:.9g} {old_word}")
            state = new
        waves[f"SELECT_{tap}"] = " ".join(points)
        waves[f"SELECT_{tap}B"] = " ".join(pointsb)
    return waves


def logic_ports():
    """(name, bits) of the slice logic's input and output ports, in the shim's order."""
    found = {}
    for kind in ("inputs", "outputs"):
        path = LOGIC_HEADERS / f"{kind}.h"
        if not path.is_file():
            raise measure.MeasureError(f"no {path}; run make all")
        ports = [(name, int(msb) - int(lsb) + 1) for _, name, msb, lsb in PORT.findall(path.read_text())]
        if len(ports) != COLUMNS:
            raise measure.MeasureError(f"{path} names {len(ports)} ports, expected {COLUMNS}")
        found[kind] = ports
    return found["inputs"], found["outputs"]


def column_copies():
    """Eight copies of the column with the logic taken out, and one logic model for all of them."""
    if not LOGIC.is_file():
        raise measure.MeasureError(f"no logic model {LOGIC}; run make slice-logic")
    text = COLUMN.read_text()
    joined = re.sub(r"\n\+", " ", text)
    instance = LOGIC_INSTANCE.search(joined)
    header = re.search(r"^\.subckt isabo_column (.*)$", joined, re.MULTILINE)
    if not instance or not header or not LOGIC_MODEL.search(joined):
        raise measure.MeasureError(f"{COLUMN} has no isabo_column with one logic instance and its model")
    inputs, outputs = instance.group(1).split(), instance.group(2).split()
    body = LOGIC_MODEL.sub("", LOGIC_INSTANCE.sub("", joined))
    body = body.replace(header.group(0), f".subckt isabo_column_slice {header.group(1)} {' '.join(inputs + outputs)}")
    body = body.replace(".ends isabo_column", ".ends isabo_column_slice")
    in_ports, out_ports = logic_ports()
    lines = [body]
    vector_in, vector_out = [], []
    for (in_name, in_bits), (out_name, out_bits) in zip(in_ports, out_ports):
        index = int(in_name.removeprefix("din")) + 1
        if in_bits != len(inputs) or out_bits != len(outputs) or out_name != f"dout{index - 1}":
            raise measure.MeasureError(f"logic ports {in_name} and {out_name} do not fit the column's vectors")
        vector_in += [f"{net}{index if net.startswith(OWN_INPUT) else 1}" for net in inputs]
        vector_out += [f"{net}{index}" for net in outputs]
    for index in range(1, COLUMNS + 1):
        nets = " ".join(f"{net}{index}" for net in inputs + outputs)
        lines += [f"vdd{index} VDD{index} 0 {{vdd}}",
                  f"xcol{index} VDD{index} VDDD 0 VIN{index} OUT{index} PH1 PH2 IBIAS{index} RST_N CAL_EN"
                  f" DONE{index} HOLD STBY {nets} isabo_column_slice",
                  f"xpath{index} VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VIN{index} isabo_decoder_path",
                  f"xbiastap{index} VDD 0 BIAS IBIAS{index} isabo_bias_tap",
                  f"xdata{index} OUT{index} FAR{index} panel_line",
                  f"cdone{index} DONE{index} 0 10f", ""]
    lines += [f"alogic [{' '.join(vector_in)}]", f"+ [{' '.join(vector_out)}] isabo_cal_slice",
              f'.model isabo_cal_slice d_cosim simulation="{LOGIC}"']
    return "\n".join(lines)


def untrimmed_columns():
    """Eight columns as CAL_EN low leaves them: the trim DAC off at the first trial code and
    the comparator off, so the logic and the level shifters, which then hold their outputs
    at the rails, are left out and their outputs tied there."""
    lines = []
    for index in range(1, COLUMNS + 1):
        supply, trim_a, trim_b, bias = f"VDD{index}", f"TRIMA{index}", f"TRIMB{index}", f"VBN{index}"
        lines += [f"vdd{index} {supply} 0 {{vdd}}",
                  f"xcore{index} {supply} 0 VIN{index} OUT{index} PH1 PH2 IBIAS{index} {trim_a} {trim_b} {bias} 0"
                  " isabo_core",
                  f"xdac{index} {supply} 0 {bias} PH2 0 0 0 0 0 0 {supply} {trim_a} {trim_b} isabo_trim_dac",
                  f"xcomp{index} {supply} 0 VIN{index} OUT{index} 0 0 PH2 {bias} COMPOUT{index} isabo_comparator",
                  f"xclock{index} VDDD 0 PH1 CLK{index} isabo_level_down",
                  f"xcompdown{index} VDDD 0 COMPOUT{index} COMP{index} isabo_level_down",
                  f"xloadclock{index} CLK{index} 0 cparasitic c=3f",
                  f"xloadcomp{index} COMP{index} 0 cparasitic c=3f",
                  f"xpath{index} VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VIN{index} isabo_decoder_path",
                  f"xbiastap{index} VDD 0 BIAS IBIAS{index} isabo_bias_tap",
                  f"xdata{index} OUT{index} FAR{index} panel_line", ""]
    return "\n".join(lines)


def write_deck(folder, calibrate):
    taps, _ = schedule(calibrate)
    fills = select_waveforms(taps)
    fills["SLICE_COLUMNS"] = column_copies() if calibrate else untrimmed_columns()
    fars = [f"far{index}" for index in range(1, COLUMNS + 1)]
    dones = [f"done{index}" for index in range(1, COLUMNS + 1)] if calibrate else []
    fills["WAVES"] = "\n".join([f"let far{index} = v(FAR{index})" for index in range(1, COLUMNS + 1)]
                               + [f"let {done} = v({done.upper()})" for done in dones])
    fills["FARS"] = " ".join(fars + dones)
    fills["SAVED"] = " ".join(["v(PH1) v(PH2) v(TAP0) v(TAP32) v(TAP63) v(FARA) i(vdd1) i(vaggregate)"]
                              + [f"v(FAR{index})" for index in range(1, COLUMNS + 1)]
                              + [f"v({done.upper()})" for done in dones])
    fills["STOP"] = f"{len(taps) * LINE + 0.1e-6:.9g}"
    # longer words first, so SELECT_0 does not eat the start of SELECT_0B, and the
    # columns last, so no word is looked for inside them
    columns = fills.pop("SLICE_COLUMNS")
    ordered = dict(sorted(fills.items(), key=lambda item: -len(item[0])))
    ordered["SLICE_COLUMNS"] = columns
    deck = folder / "slice.sp"
    measure.command_deck(DECK, deck, measure.environment("SIGNOFF_HEADER"),
                         measure.environment("SIGNOFF_NETLIST"), f".param calibrate={int(calibrate)}", ordered)
    return deck


def simulate(calibrate):
    folder = Path(measure.environment("SIGNOFF_DIR"))
    deck = write_deck(folder, calibrate)
    log = folder / "slice.log"
    with open(log, "w") as output:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in measure.NGSPICE_ERRORS.finditer(text)]
    if code or found:
        raise measure.MeasureError(f"ngspice exited {code}: {found[:2]}; see {log}")
    return text, measure.read_table(folder / "slice.txt")


def unloaded(log):
    """Unloaded levels of taps 0, 32 and 63 from the operating point."""
    found = UNLOADED.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} lines of unloaded tap levels in the log, expected 1")
    try:
        levels = [float(word) for word in found[0]]
    except ValueError:
        raise measure.MeasureError(f"unreadable unloaded tap levels {found[0]}") from None
    if not levels[0] < levels[1] < levels[2]:
        raise measure.MeasureError(f"unloaded taps {levels} V do not rise along the string")
    return dict(zip(TAPS, levels))


def measured_lines(table, taps, first):
    """(line, tap) of every measured line, found from the phases at the far end."""
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    lines = measure.phases(time, ph1, measure.signal(table, "ph2"), float(ph1.max()))
    result = []
    for line in lines:
        index = int(round(line[0] / LINE))
        if abs(line[0] - index * LINE) > 0.5e-6:
            raise measure.MeasureError(f"a line starts at {line[0]:g} s, off the {LINE:g} s grid")
        if first <= index < len(taps):
            result.append((line, taps[index]))
    if len(result) != len(taps) - first:
        raise measure.MeasureError(f"{len(result)} measured lines, expected {len(taps) - first}")
    return result


def figures(table, levels, lines):
    time = measure.signal(table, "time")
    residuals = {}
    for index in range(1, COLUMNS + 1):
        far = measure.signal(table, f"far{index}")
        residuals[index] = [measure.signed_residual(time, far, levels[tap], line) for line, tap in lines]
    end_one, end_two = [], []
    for line, tap in lines:
        tap_wave = measure.signal(table, f"tap{tap}")
        for store, end in ((end_one, line[1]), (end_two, line[3])):
            value = measure.mean_over(time, tap_wave, end - measure.SETTLED_WINDOW, end)
            store.append(abs(value - levels[tap]))
    middle = [index for index, (_, tap) in enumerate(lines) if tap == MIDDLE_TAP]
    spread = np.array([np.mean([residuals[column][index] for index in middle]) for column in residuals])
    aggregate = [measure.residual(time, measure.signal(table, "farall"), levels[tap], line) for line, tap in lines]
    last = lines[-1][0]
    ratio = (measure.mean_over(time, measure.signal(table, "vdd_aggregate"), last[2], last[3])
             / measure.mean_over(time, measure.signal(table, "vdd_first"), last[2], last[3]))
    if not AGGREGATE_RANGE[0] <= ratio <= AGGREGATE_RANGE[1]:
        raise measure.MeasureError(f"the aggregate draws {ratio:.3g} columns' supply current, "
                                   f"expected about {AGGREGATE}: its m was not applied")
    result = {"slice_residual_mv": 1e3 * measure.worst(abs(value) for values in residuals.values() for value in values),
              "slice_tap_error_mv": 1e3 * measure.worst(end_one + end_two),
              "tap_error_phase1_mv": 1e3 * measure.worst(end_one),
              "tap_error_phase2_mv": 1e3 * measure.worst(end_two),
              "aggregate_residual_mv": 1e3 * measure.worst(aggregate),
              "column_spread_mv": 1e3 * float(np.std(spread, ddof=1)),
              "aggregate_columns": ratio}
    for tap in TAPS:
        result[f"tap{tap}_unloaded_v"] = levels[tap]
    for column, values in residuals.items():
        result[f"column{column}_residual_mv"] = 1e3 * measure.worst(abs(value) for value in values)
    return result


def done_times(table, lines_first):
    """Latest DONE rise of the eight columns after reset release, in microseconds."""
    time = measure.signal(table, "time")
    latest = 0.0
    for index in range(1, COLUMNS + 1):
        done = measure.signal(table, f"done{index}")
        rises = measure.edges(time, done, 0.5 * float(done.max()), True)
        if not len(rises) or float(done.max()) < 0.5:
            raise measure.MeasureError(f"column {index} never raised DONE")
        latest = max(latest, float(rises[0]))
    if latest > lines_first * LINE:
        raise measure.MeasureError(f"DONE rose at {latest * 1e6:.1f} us, after the calibration's lines")
    return latest * 1e6


def main():
    parser = argparse.ArgumentParser(description="eight columns and an aggregate on one gamma tap")
    parser.add_argument("--calibrate", action="store_true", help="every real column calibrates first")
    arguments = parser.parse_args()
    try:
        log, table = simulate(arguments.calibrate)
        taps, first = schedule(arguments.calibrate)
        result = figures(table, unloaded(log), measured_lines(table, taps, first))
        if arguments.calibrate:
            result["done_us"] = done_times(table, first)
        measure.report(result)
    except measure.MeasureError as error:
        sys.exit(f"slice: {error}")


if __name__ == "__main__":
    main()
