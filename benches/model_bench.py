"""Column model against the transistors.

usage: model_bench.py [--seeds N]

One ngspice session characterises the blocks and then runs the untrimmed gray levels,
so the model's parameters and the transistors share one mismatch draw. The model
predicts the untrimmed residual from the characterisation alone. A run with nominal
devices also characterises N mismatch draws of its own and predicts the spread over
a 256-column driver from them.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import isabo_model as model  # noqa: E402

DECK = ROOT / "benches" / "model.sp"
LEVELS = model.LEVELS
LEVEL_TOLERANCE = 1e-3
DRIVER_COLUMNS = 256
DRIVER_SEED = 1
CHAR = re.compile(r"^char (\S+)((?: \S+)*)\s*$", re.MULTILINE)
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
EXPECTED = {"phase_one": 3, "gain_one": 3, "both_off": 3, "trim": 8, "preamp": 2, "preamp_gain": 2,
            "comparator_noise": 1, "buffer_noise": 1, "hold": 3, "settle": 3, "hold_capacitor": None}
TRIM_SETTINGS = ("0", "b0", "b1", "b2", "b3", "b4", "h", "31")


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise measure.MeasureError(f"unreadable {what} {word!r} in the ngspice log") from None
    if not np.isfinite(value):
        raise measure.MeasureError(f"{what} is {word}")
    return value


# hold capacitor devices

def subcircuit(netlist, name):
    lines, inside = [], False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def hold_devices(netlist):
    """ngspice names of the capacitors between INN and CHB, and of the others on INN."""
    hold, inverting = [], []
    for words in subcircuit(netlist, "isabo_core"):
        kind = words[0][0].lower()
        nets = {words[1].lower(), words[2].lower()} if len(words) > 2 else set()
        if kind == "x" and words[3].lower() == "cap_cmim" and nets == {"inn", "chb"}:
            hold.append(f"@c.xcore.{words[0].lower()}.c1[capacitance]")
        elif kind == "c" and nets == {"inn", "chb"}:
            hold.append(f"@c.xcore.{words[0].lower()}[capacitance]")
        elif kind == "c" and "inn" in nets:
            inverting.append(f"@c.xcore.{words[0].lower()}[capacitance]")
    if not hold:
        raise measure.MeasureError("no hold capacitor between INN and CHB in isabo_core")
    return hold, inverting


def capacitance_lines(netlist):
    hold, inverting = hold_devices(netlist)
    lines = []
    for kind, names in (("hold_capacitor", hold), ("inverting_capacitor", inverting)):
        for name in names:
            lines += [f"let part = {name}", f'echo "char {kind} $&part"']
    return "\n".join(lines)


# ngspice

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no characterisation log {path}")
    return path.read_text(errors="replace")


def mismatch_header(header, seed):
    """The run's header with the kit's mismatch sections and another seed."""
    lines = []
    for line in header.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3 and words[1].endswith(MISMATCH_SECTIONS):
            if not words[2].endswith("_mismatch"):
                line = f".lib {words[1]} {words[2]}_mismatch"
        elif words[:1] == [".option"]:
            line = re.sub(r"\bseed=\S+", f"seed={seed}", line)
            if f"seed={seed}" not in line:
                raise measure.MeasureError("the header's .option line sets no seed")
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, full, name):
    deck = folder / f"{name}.sp"
    measure.command_deck(DECK, deck, header, netlist, f".param full={int(full)}",
                         {"HOLDCAPS": capacitance_lines(Path(netlist).read_text())})
    # ngspice's notes on stderr would split the echoed lines on a shared stream
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    text = read_log(log)
    found = [match.group(0).strip() for match in measure.NGSPICE_ERRORS.finditer(text + notes.read_text(errors="replace"))]
    if code or found:
        raise measure.MeasureError(f"ngspice exited {code}: {found[:2]}; see {log} and {notes}")
    return text


# characterisation

def records(log):
    found = {}
    for kind, words in CHAR.findall(log):
        found.setdefault(kind, []).append(words.split())
    for kind, count in EXPECTED.items():
        if kind not in found or (count is not None and len(found[kind]) != count):
            raise measure.MeasureError(f"{len(found.get(kind, []))} lines 'char {kind}' in the ngspice log, "
                                       f"expected {count or 'some'}")
    return found


def level_of(word, what):
    """The run's level that a logged level names."""
    level = number(word, f"{what} level")
    matches = [candidate for candidate in LEVELS if abs(candidate - level) < LEVEL_TOLERANCE]
    if not matches:
        raise measure.MeasureError(f"{what} at {word} V, which is no level of the run")
    return matches[0]


def every_level(values, what):
    if sorted(values) != sorted(LEVELS):
        raise measure.MeasureError(f"{what} at levels {sorted(values)}, expected {list(LEVELS)}")
    return values


def by_level(entries, what, column=1):
    values = {}
    for words in entries:
        if len(words) <= column:
            raise measure.MeasureError(f"{what} line {words} is cut short")
        values[level_of(words[0], what)] = number(words[column], what)
    return every_level(values, what)


def settle_errors(entries, held):
    """Error on CH where T1 opens, by the level that the run's line settles to."""
    errors = {}
    for words in entries:
        if len(words) != 3:
            raise measure.MeasureError(f"settle line {words} is not 'from to held'")
        level = level_of(words[1], "settle")
        errors[level] = number(words[2], "settled hold voltage") - held[level]
    return every_level(errors, "settling")


def characterise(log, temperature):
    found = records(log)
    phase_one = by_level(found["phase_one"], "phase-one error")
    held = by_level(found["phase_one"], "phase-one hold voltage", 2)
    both = by_level(found["both_off"], "both-phase error")
    trim = {words[0]: number(words[1], f"trim {words[0]}") for words in found["trim"]}
    if sorted(trim) != sorted(TRIM_SETTINGS):
        raise measure.MeasureError(f"trim settings {sorted(trim)}, expected {sorted(TRIM_SETTINGS)}")
    preamp = {words[0]: (number(words[1], "preamplifier output"), number(words[2], "comparator input"))
              for words in found["preamp"]}
    gain = {words[0]: number(words[1], "preamplifier gain") for words in found["preamp_gain"]}
    if sorted(preamp) != ["0", "1"] or sorted(gain) != ["0", "1"]:
        raise measure.MeasureError("the comparator was not characterised in both swap states")
    offsets = []
    for swap in ("0", "1"):
        output, inputs = preamp[swap]
        # vprobe lowers the OUT input, so the gain is positive unswapped
        straight = gain[swap] if swap == "0" else -gain[swap]
        if straight <= 0:
            raise measure.MeasureError(f"preamplifier gain {gain[swap]} with SWAP {swap} has the wrong sign")
        difference = inputs if swap == "0" else -inputs
        offsets.append(output / straight - difference)
    return model.Column(
        phase_one_error=phase_one,
        gain_one=by_level(found["gain_one"], "loop gain at 1 kHz"),
        offset_change={level: both[level] - phase_one[level] for level in LEVELS},
        hold_error=by_level(found["hold"], "hold change"),
        settle_error=settle_errors(found["settle"], held),
        hold_capacitance=sum(number(words[0], "hold capacitance") for words in found["hold_capacitor"]),
        inverting_capacitance=sum(number(words[0], "INN capacitance")
                                  for words in found.get("inverting_capacitor", [])),
        trim_zero=trim["0"] - both[model.CALIBRATION_LEVEL],
        trim_weights=tuple(trim[f"b{bit}"] - trim["0"] for bit in range(model.BITS)),
        trim_half=trim["h"] - trim["0"],
        comparator_offset=tuple(offsets),
        comparator_noise=number(found["comparator_noise"][0][0], "comparator noise") / abs(gain["0"]),
        buffer_noise=number(found["buffer_noise"][0][0], "buffer noise"),
        temperature=temperature)


# the untrimmed transient

def simulated_residuals(table):
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    lines = measure.phases(time, ph1, measure.signal(table, "ph2"), float(ph1.max()))
    # the warm-up line starts with PH1 high, so it has no rising edge and no line
    if len(lines) != len(LEVELS):
        raise measure.MeasureError(f"{len(lines)} whole lines after the warm-up, expected {len(LEVELS)}")
    far = measure.signal(table, "far")
    level = measure.signal(table, "level")
    result = {}
    for line, expected in zip(lines, (1.3, 2.4, 1.85)):
        value = measure.at(time, level, line[3])
        if abs(value - expected) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"level {value} V in a line that should be at {expected} V")
        result[expected] = measure.signed_residual(time, far, value, line)
    return result


# the driver

def driver_figures(columns, folder):
    result = model.driver(columns, DRIVER_COLUMNS, DRIVER_SEED)
    with open(folder / "columns.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["column", "level_v", "untrimmed_mv", "trimmed_mv"])
        for index in range(DRIVER_COLUMNS):
            for place, level in enumerate(LEVELS):
                writer.writerow([index, level, f"{1e3 * result['untrimmed'][index, place]:.5f}",
                                 f"{1e3 * result['trimmed'][index, place]:.5f}"])
    sigma = {name: 1e3 * values.std(axis=0, ddof=1) for name, values in result.items()}
    quantisation = 1e3 * (result["trimmed"] - result["unquantised"]).std(axis=0, ddof=1)
    return {"column_sigma_mv": float(sigma["trimmed"].max()),
            "column_sigma_untrimmed_mv": float(sigma["untrimmed"].max()),
            "column_sigma_unquantised_mv": float(sigma["unquantised"].max()),
            "quantisation_sigma_mv": float(quantisation.max()),
            "column_mean_trimmed_mv": float(1e3 * np.abs(result["trimmed"].mean(axis=0)).max()),
            "kt_c_uv_estimate": 1e6 * float(np.mean([column.kt_c() for column in columns])),
            "buffer_noise_uv_estimate": 1e6 * float(np.mean([column.buffer_noise for column in columns])),
            "comparator_noise_uv_estimate": 1e6 * float(np.mean([column.comparator_noise for column in columns])),
            "draws": len(columns)}


def column_figures(column):
    figures = {f"predicted_{tag}_mv": 1e3 * column.untrimmed(level) for tag, level in zip(("low", "mid", "high"), LEVELS)}
    figures |= {
        "gain_one_db": 20 * np.log10(min(column.gain_one.values())),
        "gain_two_db": 20 * np.log10(min(column.gain_two(level) for level in LEVELS)),
        "hold_pf": 1e12 * column.hold_capacitance,
        "charge_fc": 1e15 * column.injected_charge(model.CALIBRATION_LEVEL),
        "charge_change_fc": 1e15 * (column.injected_charge(2.4) - column.injected_charge(1.3)),
        "offset_mv": 1e3 * column.phase_one_error[model.CALIBRATION_LEVEL],
        "offset_change_uv": 1e6 * max(abs(value) for value in column.offset_change.values()),
        "settle_error_uv": 1e6 * max(abs(value) for value in column.settle_error.values()),
        "trim_step_mv": 1e3 * column.step,
        "trim_half_mv": 1e3 * column.trim_half,
        "trim_low_mv": 1e3 * column.trim(0),
        "trim_high_mv": 1e3 * column.trim(2 * model.TOP_CODE + 1),
        "comparator_offset_mv": 1e3 * column.comparator_offset[0],
        "comparator_offset_swapped_mv": 1e3 * column.comparator_offset[1],
        "comparator_noise_uv_estimate": 1e6 * column.comparator_noise,
        "buffer_noise_uv_estimate": 1e6 * column.buffer_noise,
        "kt_c_uv_estimate": 1e6 * column.kt_c()}
    return figures


def main():
    parser = argparse.ArgumentParser(description="column model against the transistors")
    parser.add_argument("--seeds", type=int, default=10, help="draws for the driver in a nominal run")
    arguments = parser.parse_args()
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        header_path, netlist = measure.environment("SIGNOFF_HEADER"), measure.environment("SIGNOFF_NETLIST")
        temperature = number(measure.environment("SIGNOFF_TEMP"), "temperature")
        header = Path(header_path).read_text()

        log = simulate(folder, header_path, netlist, True, "model")
        column = characterise(log, temperature)
        simulated = simulated_residuals(measure.read_table(folder / "untrimmed.txt"))
        figures = {f"simulated_{tag}_mv": 1e3 * simulated[level] for tag, level in zip(("low", "mid", "high"), LEVELS)}
        figures |= column_figures(column)
        figures["residual_error_mv"] = 1e3 * max(abs(column.untrimmed(level) - simulated[level]) for level in LEVELS)

        if "_mismatch" not in header:
            columns = []
            for seed in range(1, arguments.seeds + 1):
                draw = folder / f"header_seed_{seed}.spice"
                draw.write_text(mismatch_header(header, seed))
                columns.append(characterise(simulate(folder, draw, netlist, False, f"draw_{seed}"), temperature))
            figures |= driver_figures(columns, folder)
        measure.report(figures)
    except (measure.MeasureError, model.ModelError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
