"""Column model against the transistors.

usage: model_bench.py [--prediction | --comparison] [--draws N]

The model predicts the untrimmed residual from block figures alone: no figure of the
prediction is read across CH or at OUT in a transient of the column. In a mismatch
draw one ngspice session measures the block figures and then runs the untrimmed gray
levels, so both share the draw. A run with nominal devices measures the block figures
of N draws of its own and predicts the spread over a 256-column driver, with the error
of a gamma tap shared by all its columns, and the driver's supply current from the
figures of its blocks (gamma string, decoder path, phase buffers, bias). With
--prediction a run prints the column's prediction alone, and with --comparison it
compares the prediction with the transient in a nominal run too.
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
SWITCH_DECK = ROOT / "benches" / "switches.sp"
DRIVER_DECK = ROOT / "benches" / "driver.sp"
LEVELS = model.LEVELS
LEVEL_TOLERANCE = 1e-3
DRIVER_COLUMNS = 256
DRIVER_SEED = 1
SPREAD_RESAMPLES = 100
LEAST_DRAWS = 30
CHAR = re.compile(r"^char (\S+)((?: \S+)*)\s*$", re.MULTILINE)
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
EXPECTED = {"capacitance": 1, "phase_one": 3, "gain_one": 3, "both_on": 3, "trim": 8, "preamp": 2,
            "preamp_gain": 2, "switch": 3, "overlap": 9}
# the nominal run alone measures these; a draw takes them from it
NOMINAL = {"share": 3, "approach": 1, "comparator_noise": 1, "buffer_noise": 1}
TRIM_SETTINGS = ("0", "b0", "b1", "b2", "b3", "b4", "h", "31")
SWITCHES = ("t1", "t2", "t3")

# the driver's blocks, measured in the nominal run
DRIVER_RECORDS = {"phase_one": 1, "string": 1, "r2": 1, "bias": 1, "path": 3, "tap": 1, "standby_dc": 1,
                  "active": 1, "input": 1, "standby": 1}
# full steps at PH1 rising in the driver deck: start, end of that phase one, size
BUFFER_STEPS = ((40e-6, 49.85e-6, 1.1), (60e-6, 69.85e-6, -1.1))
SETTLED_SHARE = 0.01
FULL_STEP = 1.1
# a uniform image: each level after the largest step that can lead to it, 1.85 V
# after a rise from 1.3 V
DRIVER_STEPS = {1.3: -1.1, 1.85: 0.55, 2.4: 1.1}
# one full update of 256 lines of 20 us a second, standby for the rest of it
UPDATE_LINES = 256
LINE_TIME = 20e-6
UPDATE_PERIOD = 1.0

# the untrimmed run: each line's level and the step that led to it
RUN_LEVELS = ((1.3, -0.55), (2.4, 1.1), (1.85, -0.55))

# nets of the hold and of the switches' own world in isabo_core
PHASE_NETS = {"p1f", "p1fb", "p1s", "p1sb", "p2f", "p2fb"}
SWITCH_PORTS = ("vdd", "vss", "ph1", "ph2", "out", "inn", "chb", "vin")
HELD_NODE = {frozenset({"out", "inn"}): ("t1", "inn"), frozenset({"vins", "chb"}): ("t2", "chb"),
             frozenset({"out", "chb"}): ("t3", "chb")}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise measure.MeasureError(f"unreadable {what} {word!r} in the ngspice log") from None
    if not np.isfinite(value):
        raise measure.MeasureError(f"{what} is {word}")
    return value


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise measure.MeasureError(f"unreadable value {word!r} in the core's netlist")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# the core's netlist

def subcircuit(netlist, name):
    lines, inside = [], False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def transistors(core):
    """(name, drain, gate, source, bulk, model, parameters) of the core's MOS devices."""
    found = []
    for words in core:
        if words[0][0].lower() == "x" and len(words) > 5 and words[5].lower() in MOS_MODELS:
            found.append((words[0].lower(), *(net.lower() for net in words[1:5]), words[5].lower(), words[6:]))
    return found


def wiring(core):
    """(net, net, farads) of the core's plain capacitors and wire loads."""
    found = []
    for words in core:
        kind = words[0][0].lower()
        if kind == "c" and len(words) > 3:
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif kind == "x" and len(words) > 4 and words[3].lower() == "cparasitic":
            values = [word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("c=")]
            if not values:
                raise measure.MeasureError(f"wire load {words[0]} has no c=")
            found.append((words[1].lower(), words[2].lower(), spice_number(values[0])))
    return found


def wire_sum(pieces, net, exclude):
    return sum(value for first, second, value in pieces
               if net in (first, second) and not ({first, second} & exclude) and first != second)


def capacitance_lines(netlist):
    """Control lines that print hold, output, gate and plate capacitance (F)."""
    core = subcircuit(netlist, "isabo_core")
    hold = [f"@c.xcore.{words[0].lower()}.c1[capacitance]" for words in core
            if words[0][0].lower() == "x" and len(words) > 3 and words[3].lower() == "cap_cmim"
            and {words[1].lower(), words[2].lower()} == {"inn", "chb"}]
    if not hold:
        raise measure.MeasureError("no hold capacitor between INN and CHB in isabo_core")
    gates = [f"@n.xcore.{name}.n{kind}[cgg]" for name, drain, gate, source, bulk, kind, _ in transistors(core)
             if gate == "inn"]
    if not gates:
        raise measure.MeasureError("no transistor with its gate on INN in isabo_core")
    pieces = wiring(core)
    hold_wire = sum(value for first, second, value in pieces if {first, second} == {"inn", "chb"})
    output = sum(value for first, second, value in pieces if {first, second} == {"inn", "out"})
    quiet = wire_sum(pieces, "inn", {"chb", "out"} | PHASE_NETS)
    plate = wire_sum(pieces, "chb", {"inn"} | PHASE_NETS) + wire_sum(pieces, "vins", {"chb"} | PHASE_NETS)
    return "\n".join([
        f"let hold = {' + '.join(hold)} + {hold_wire:.6g}",
        f"let output = {output:.6g}",
        f"let gate = {' + '.join(gates)} + {quiet:.6g}",
        f"let plate = {plate:.6g}",
        'echo "char capacitance $&hold $&output $&gate $&plate"'])


def resistor_path(core):
    """R2: the core's rppd pieces from VINS to VIN (one in the schematic, a chain when extracted)."""
    pieces = [words for words in core if words[0][0].lower() == "x" and len(words) > 4 and words[4].lower() == "rppd"]
    reached, path = {"vins"}, []
    for _ in range(len(pieces)):
        grown = [words for words in pieces if words not in path and
                 {words[1].lower(), words[2].lower()} & (reached - {"vin"})]
        if not grown:
            break
        path += grown
        reached |= {net.lower() for words in grown for net in words[1:3]}
    if "vin" not in reached:
        raise measure.MeasureError("no rppd path from VINS to VIN (R2) in isabo_core")
    return path, reached - {"vins", "vin"}


def r2_netlist(netlist):
    """R2 copied from the core's netlist as a subcircuit of its own, isabo_r2 vin vins vss."""
    pieces, _ = resistor_path(subcircuit(netlist, "isabo_core"))
    return "\n".join([".subckt isabo_r2 vin vins vss", *(" ".join(word.lower() for word in words) for words in pieces),
                      ".ends isabo_r2"])


def plate_wiring(netlist):
    """Plate B's wiring to steady nets, which the switch run reads its charges against (F)."""
    return wire_sum(wiring(subcircuit(netlist, "isabo_core")), "chb", {"inn"} | PHASE_NETS)


def switch_netlist(netlist):
    """The hold network copied from the core: T1 to T3, their phase inverters, CH, R2 and wiring.

    INN's gate and its wiring to quiet nets are left out; the switch run puts their sum
    on INN as one capacitor.
    """
    core = subcircuit(netlist, "isabo_core")
    resistors, inner = resistor_path(core)
    plate_side = {"chb", "vins"} | inner
    world = set(SWITCH_PORTS) | PHASE_NETS | plate_side
    lines = [f".subckt isabo_switches {' '.join(SWITCH_PORTS)}"]
    switches = {name: 0 for name in SWITCHES}
    for name, drain, gate, source, bulk, kind, parameters in transistors(core):
        if not {drain, gate, source} & PHASE_NETS:
            continue
        held = HELD_NODE.get(frozenset({drain, source}))
        if held and gate in PHASE_NETS:
            switches[held[0]] += 1
        elif not {drain, source} & PHASE_NETS or gate not in PHASE_NETS | {"ph1", "ph2"}:
            raise measure.MeasureError(f"{name} joins {drain} and {source} under {gate}, neither switch nor phase inverter")
        lines.append(" ".join([name, drain, gate, source, bulk, kind, *parameters]))
    missing = [name for name, count in switches.items() if count != 2]
    if missing:
        raise measure.MeasureError(f"switches {missing} are not one NMOS and one PMOS each in isabo_core")
    hold = [words for words in core if words[0][0].lower() == "x" and len(words) > 3
            and words[3].lower() == "cap_cmim" and {words[1].lower(), words[2].lower()} == {"inn", "chb"}]
    if not hold:
        raise measure.MeasureError("no hold capacitor between INN and CHB in isabo_core")
    for words in hold + resistors:
        lines.append(" ".join(word.lower() for word in words))
    for index, (first, second, value) in enumerate(wiring(core)):
        pair = {first, second}
        kept = pair & (PHASE_NETS | {"chb", "out"}) if "inn" in pair else pair & (PHASE_NETS | plate_side)
        if not kept:
            continue
        first, second = (net if net in world else "vss" for net in (first, second))
        if first != second:
            lines.append(f"cwire{index} {first} {second} {value:.6g}")
    lines.append(".ends isabo_switches")
    return "\n".join(lines)


def overlap_lines(netlist):
    """Control lines that print each switch's gate overlap onto its held node at each level."""
    core = subcircuit(netlist, "isabo_core")
    probes = {name: [] for name in SWITCHES}
    for name, drain, gate, source, bulk, kind, _ in transistors(core):
        held = HELD_NODE.get(frozenset({drain, source})) if gate in PHASE_NETS else None
        if held:
            terminal = "s" if source == held[1] else "d"
            device = f"@n.xswitches.{name}.n{kind}"
            probes[held[0]].append(f"abs({device}[cg{terminal}]) + abs({device}[cg{terminal}ol])")
    lines = []
    for phase, switches in (("one", ("t3",)), ("two", ("t1", "t2"))):
        if phase == "two":
            lines += ["alter @vph1[pulse] = [ 0 0 1 1n 1n 1 2 ]",
                      "alter @vph2[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]"]
        lines += ["foreach level 1.3 1.85 2.4", "  alter vlevel dc = $level", "  op"]
        for switch in switches:
            lines += [f"  let overlap = {' + '.join(probes[switch])}",
                      f'  echo "char overlap {switch} $level $&overlap"']
        lines += ["  destroy", "end"]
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


def run_deck(template, folder, name, header, netlist, parameters, fills):
    deck = folder / f"{name}.sp"
    measure.command_deck(template, deck, header, netlist, parameters, fills)
    # ngspice's notes on stderr would split the echoed lines on a shared stream
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    text = read_log(log)
    found = [match.group(0).strip() for match in measure.NGSPICE_ERRORS.finditer(text + notes.read_text(errors="replace"))]
    if code or found:
        raise measure.MeasureError(f"ngspice exited {code}: {found[:2]}; see {log} and {notes}")
    return text


def switch_parameters(hold, output, gate, plate):
    """Parameters of the switch run from the capacitances of the model session (F).

    With CH, R2 and the source in the run, INN and plate B each carry only their own
    capacitance, and no edge capacitance stands in for the other side. The charges
    are read as changes of the charge held on each side of CH: INN's side against CH,
    C_O and C_G (island), plate B's against CH and its own wiring (plate_island).
    """
    if hold <= 0 or min(output, gate, plate) < 0:
        raise measure.MeasureError(f"capacitances {hold}, {output}, {gate} and {plate} F")
    return {"inn_gate": gate, "hold": hold, "island": hold + output + gate, "plate_island": hold + plate}


def capacitances(log):
    lines = [words.split() for kind, words in CHAR.findall(log) if kind == "capacitance"]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise measure.MeasureError(f"capacitance lines {lines} are not one 'hold output gate plate'")
    return tuple(number(word, "capacitance") for word in lines[0])


def simulate(folder, header, netlist, name, full=True, transient=False):
    """Logs of the blocks' session and of the switches' run, one after the other."""
    text = Path(netlist).read_text()
    log = run_deck(DECK, folder, name, header, netlist, f".param full={int(full)} transient={int(transient)}",
                   {"CAPACITANCES": capacitance_lines(text)})
    hold, output, gate, _ = capacitances(log)
    parameters = switch_parameters(hold, output, gate, plate_wiring(text))
    switches = run_deck(SWITCH_DECK, folder, f"{name}_switches", header, netlist,
                        ".param " + " ".join(f"{key}={value:.6g}" for key, value in parameters.items()),
                        {"SWITCHES": switch_netlist(text), "OVERLAPS": overlap_lines(text)})
    return log + switches


# block figures

def records(log, nominal):
    found = {}
    for kind, words in CHAR.findall(log):
        found.setdefault(kind, []).append(words.split())
    expected = EXPECTED | (NOMINAL if nominal else {})
    for kind, count in expected.items():
        if len(found.get(kind, [])) != count:
            raise measure.MeasureError(f"{len(found.get(kind, []))} lines 'char {kind}' in the ngspice log, "
                                       f"expected {count}")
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


def by_level(entries, what, column=1, width=None):
    values = {}
    for words in entries:
        if len(words) <= column or (width is not None and len(words) != width):
            raise measure.MeasureError(f"{what} line {words} has {len(words)} fields")
        values[level_of(words[0], what)] = number(words[column], what)
    return every_level(values, what)


def switch_figures(entries):
    """Charges, leakage and the T1 to T2 lead of the switch run, by level."""
    names = ("switch_charge", "line_charge", "leakage", "plate_charge", "release_charge", "t2_lead")
    figures = {name: by_level(entries, f"switch {name}", index + 1, len(names) + 1) for index, name in enumerate(names)}
    lead = figures["t2_lead"]
    if any(abs(value) > 1e-6 for value in lead.values()):
        raise measure.MeasureError(f"T1 and T2 open {lead} s apart, more than a microsecond")
    return figures


def overlap_figures(entries):
    overlaps = {name: {} for name in SWITCHES}
    for words in entries:
        if len(words) != 3 or words[0] not in overlaps:
            raise measure.MeasureError(f"overlap line {words} is not 'switch level farads'")
        overlaps[words[0]][level_of(words[1], "overlap")] = number(words[2], "overlap")
    for name, values in overlaps.items():
        every_level(values, f"{name} overlap")
    return overlaps


def comparator_offsets(found):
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
    return tuple(offsets), gain["0"]


def characterise(log, temperature, nominal=None):
    """A column from the block figures of a log.

    A draw's log lacks the figures that only the nominal run measures (the hold's
    share, the approach and the noise estimates); nominal is then that run's column.
    """
    found = records(log, nominal is None)
    hold, output, gate, plate = capacitances(log)
    phase_one = by_level(found["phase_one"], "phase-one offset", width=2)
    both = by_level(found["both_on"], "both-phase offset", width=2)
    trim = {words[0]: number(words[1], f"trim {words[0]}") for words in found["trim"]}
    if sorted(trim) != sorted(TRIM_SETTINGS):
        raise measure.MeasureError(f"trim settings {sorted(trim)}, expected {sorted(TRIM_SETTINGS)}")
    offsets, gain = comparator_offsets(found)
    if nominal is None:
        time_constant = number(found["approach"][0][0], "phase-one approach")
        if time_constant <= 0:
            raise measure.MeasureError(f"phase-one approach time constant {time_constant} s")
        shared = {"hold_share": by_level(found["share"], "hold's share of INN", width=2),
                  "time_constant": time_constant,
                  "comparator_noise": number(found["comparator_noise"][0][0], "comparator noise") / abs(gain),
                  "buffer_noise": number(found["buffer_noise"][0][0], "buffer noise")}
    else:
        shared = {name: getattr(nominal, name) for name in
                  ("hold_share", "time_constant", "comparator_noise", "buffer_noise")}
    return model.Column(
        phase_one_error=phase_one,
        open_loop_gain=by_level(found["gain_one"], "loop gain at 1 kHz", width=2),
        offset_change={level: both[level] - phase_one[level] for level in LEVELS},
        **switch_figures(found["switch"]),
        overlaps=overlap_figures(found["overlap"]),
        hold_capacitance=hold, output_capacitance=output, gate_capacitance=gate, plate_capacitance=plate,
        trim_zero=trim["0"] - both[model.CALIBRATION_LEVEL],
        trim_weights=tuple(trim[f"b{bit}"] - trim["0"] for bit in range(model.BITS)),
        trim_half=trim["h"] - trim["0"],
        comparator_offset=offsets,
        temperature=temperature,
        **shared)


# the untrimmed transient

def simulated_residuals(table):
    time = measure.signal(table, "time")
    ph1 = measure.signal(table, "ph1")
    lines = measure.phases(time, ph1, measure.signal(table, "ph2"), float(ph1.max()))
    # the warm-up line starts with PH1 high, so it has no rising edge and no line
    if len(lines) != len(RUN_LEVELS):
        raise measure.MeasureError(f"{len(lines)} whole lines after the warm-up, expected {len(RUN_LEVELS)}")
    far = measure.signal(table, "far")
    level = measure.signal(table, "level")
    result = {}
    for line, (expected, _) in zip(lines, RUN_LEVELS):
        value = measure.at(time, level, line[3])
        if abs(value - expected) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"level {value} V in a line that should be at {expected} V")
        result[expected] = measure.signed_residual(time, far, value, line)
    return result


def predicted_residuals(column):
    """The model's untrimmed residual in each line of the transient run."""
    return {level: column.untrimmed(level, step) for level, step in RUN_LEVELS}


def residual_error(predicted, simulated):
    """Worst difference between the model's and the transistors' untrimmed residual (V)."""
    every_level(predicted, "predicted residual")
    every_level(simulated, "simulated residual")
    return max(abs(predicted[level] - simulated[level]) for level in LEVELS)


# the driver's blocks

def simulate_driver(folder, header, netlist):
    """Log and step waveform of the driver deck."""
    text = Path(netlist).read_text()
    log = run_deck(DRIVER_DECK, folder, "driver", header, netlist, "", {"R2_COPY": r2_netlist(text)})
    return log, measure.read_table(folder / "driver_steps.txt")


def driver_blocks(log, table):
    """Block figures of the driver deck, in ohms, amperes and seconds."""
    found = {}
    for kind, words in CHAR.findall(log):
        found.setdefault(kind, []).append(words.split())
    for kind, count in DRIVER_RECORDS.items():
        if len(found.get(kind, [])) != count:
            raise measure.MeasureError(f"{len(found.get(kind, []))} lines 'char {kind}' in the driver log, "
                                       f"expected {count}")

    def values(kind, width):
        words = found[kind][0]
        if len(words) != width:
            raise measure.MeasureError(f"driver line {kind} {words} has {len(words)} fields, expected {width}")
        return [number(word, kind) for word in words]

    master, source = values("bias", 2)
    column_active, buffers = values("active", 2)
    column_standby, master_off, source_off, buffers_off = values("standby", 4)
    blocks = {"column_phase_one": values("phase_one", 1)[0], "string": values("string", 1)[0],
              "r2": values("r2", 1)[0], "master": master, "source": source, "tap": values("tap", 1)[0],
              "path": by_level(found["path"], "decoder path", width=2),
              "column_standby_dc": values("standby_dc", 1)[0], "column_active": column_active,
              "buffers": buffers, "input": values("input", 1)[0], "column_standby": column_standby,
              "master_off": master_off, "source_off": source_off, "buffers_off": buffers_off}
    positive = ("column_phase_one", "string", "r2", "master", "source", "tap", "column_active", "buffers")
    for name in positive:
        if blocks[name] <= 0:
            raise measure.MeasureError(f"driver figure {name} is {blocks[name]:g}, not positive")
    if min(blocks["path"].values()) <= 0:
        raise measure.MeasureError(f"decoder path {blocks['path']} Ohm is not positive at every level")
    time, out = measure.signal(table, "time"), measure.signal(table, "out")
    blocks["responses"], settles = [], []
    for start, end, size in BUFFER_STEPS:
        settle = measure.settle_to_final(time, out, start, end, SETTLED_SHARE * abs(size))
        inside = (time >= start) & (time <= start + settle)
        if inside.sum() < 2:
            raise measure.MeasureError(f"no samples of the step at {start:g} s")
        blocks["responses"].append((time[inside] - start, out[inside]))
        settles.append(settle)
    blocks["settle"] = max(settles)
    return blocks


def tap_delays(column, blocks):
    """Time constant of the tap network and the buffer's delay in it at each level (s)."""
    found = {}
    for level in LEVELS:
        constant = model.tap_time_constant(column.hold_capacitance, column.plate_capacitance, blocks["r2"],
                                           blocks["path"][level], blocks["tap"], DRIVER_COLUMNS)
        delay = max(model.buffer_delay(times, outputs, constant) for times, outputs in blocks["responses"])
        found[level] = (constant, delay)
    return found


def tap_terms(column, blocks, steps):
    """Error that the shared tap adds at each level after the given steps (V)."""
    delays = tap_delays(column, blocks)
    terms = {}
    for level, step in steps.items():
        path = blocks["path"][level]
        terms[level] = (model.tap_settling_term(step, column.hold_capacitance, column.plate_capacitance, blocks["r2"],
                                                path, blocks["tap"], DRIVER_COLUMNS, delays[level][1])
                        + model.tap_deviation_term(blocks["input"], path, blocks["tap"], DRIVER_COLUMNS))
    return terms


def tap_figures(column, blocks):
    full = tap_terms(column, blocks, {level: FULL_STEP for level in LEVELS})
    deviation = [model.tap_deviation_term(blocks["input"], blocks["path"][level], blocks["tap"], DRIVER_COLUMNS)
                 for level in LEVELS]
    delays = tap_delays(column, blocks)
    figures = {"tap_term_mv": 1e3 * max(abs(value) for value in full.values()),
               "tap_deviation_uv": 1e6 * max(abs(value) for value in deviation),
               "tap_time_constant_us": 1e6 * max(constant for constant, _ in delays.values()),
               "buffer_delay_us": 1e6 * max(delay for _, delay in delays.values()),
               "buffer_settle_us": 1e6 * blocks["settle"],
               "tap_ohm": blocks["tap"],
               "string_ma": 1e3 * blocks["string"],
               "r2_kohm": 1e-3 * blocks["r2"]}
    figures |= {f"path_{tag}_kohm": 1e-3 * blocks["path"][level] for tag, level in zip(("low", "mid", "high"), LEVELS)}
    return figures


def driver_currents(blocks):
    """The driver's supply current over one update a second and always on, and its parts."""
    active = {"columns": DRIVER_COLUMNS * blocks["column_active"], "bias": DRIVER_COLUMNS * blocks["source"],
              "string": blocks["string"], "master": blocks["master"], "buffers": blocks["buffers"]}
    # the driver switches its references off in standby, so the string draws nothing
    standby = {"columns": DRIVER_COLUMNS * blocks["column_standby"], "bias": DRIVER_COLUMNS * blocks["source_off"],
               "master": blocks["master_off"], "buffers": blocks["buffers_off"]}
    busy = UPDATE_LINES * LINE_TIME
    on, rest = sum(active.values()), sum(standby.values())
    drifted = rest - standby["columns"] + DRIVER_COLUMNS * blocks["column_standby_dc"]
    figures = {"driver_update_ua": 1e6 * model.average_current(on, rest, busy, UPDATE_PERIOD),
               "driver_always_on_ua": 1e6 * on,
               "driver_standby_na": 1e9 * rest,
               "driver_update_dc_ua": 1e6 * model.average_current(on, drifted, busy, UPDATE_PERIOD),
               "column_active_ua": 1e6 * blocks["column_active"],
               "column_phase_one_ua": 1e6 * blocks["column_phase_one"],
               "column_standby_na": 1e9 * blocks["column_standby"],
               "column_standby_dc_ua": 1e6 * blocks["column_standby_dc"],
               "column_input_pa": 1e12 * blocks["input"]}
    figures |= {f"active_{name}_ua": 1e6 * value for name, value in active.items()}
    figures |= {f"standby_{name}_na": 1e9 * value for name, value in standby.items()}
    return figures


# the driver

def driver_figures(columns, folder, common=None):
    result = model.driver(columns, DRIVER_COLUMNS, DRIVER_SEED, common)
    with open(folder / "columns.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["column", "level_v", "untrimmed_mv", "trimmed_mv"])
        for index in range(DRIVER_COLUMNS):
            for place, level in enumerate(LEVELS):
                writer.writerow([index, level, f"{1e3 * result['untrimmed'][index, place]:.5f}",
                                 f"{1e3 * result['trimmed'][index, place]:.5f}"])
    sigma = {name: 1e3 * values.std(axis=0, ddof=1) for name, values in result.items()}
    quantisation = 1e3 * (result["trimmed"] - result["unquantised"]).std(axis=0, ddof=1)
    low, high = model.spread_interval(columns, DRIVER_COLUMNS, DRIVER_SEED, SPREAD_RESAMPLES)
    untrimmed = np.array([[column.untrimmed(level) for level in LEVELS] for column in columns])
    middle = LEVELS.index(model.CALIBRATION_LEVEL)
    return {"column_sigma_mv": float(sigma["trimmed"].max()),
            "column_sigma_low_mv": 1e3 * low,
            "column_sigma_high_mv": 1e3 * high,
            "column_sigma_untrimmed_mv": float(sigma["untrimmed"].max()),
            "column_sigma_unquantised_mv": float(sigma["unquantised"].max()),
            "quantisation_sigma_mv": float(quantisation.max()),
            "column_mean_trimmed_mv": float(1e3 * np.abs(result["trimmed"].mean(axis=0)).max()),
            "draws_untrimmed_sigma_mv": float(1e3 * untrimmed.std(axis=0, ddof=1).max()),
            "draws": len(columns),
            "driver_columns": DRIVER_COLUMNS,
            "column_sigma_untrimmed_mid_mv": float(sigma["untrimmed"][middle]),
            "column_sigma_static_mid_mv": float(sigma["static"][middle])}


def column_figures(column):
    level = model.CALIBRATION_LEVEL
    terms = {name: 1e3 * value for name, value in column.terms(level).items()}
    figures = {f"predicted_{tag}_mv": 1e3 * column.untrimmed(value) for tag, value in zip(("low", "mid", "high"), LEVELS)}
    figures["untrimmed_predicted_mv"] = max(abs(figures[f"predicted_{tag}_mv"]) for tag in ("low", "mid", "high"))
    figures |= {f"term_{name}_mv": value for name, value in terms.items()}
    figures |= {
        "gain_one_db": 20 * np.log10(min(column.open_loop_gain.values())),
        "hold_share": min(column.hold_share.values()),
        "hold_share_model": column.model_share(),
        "hold_pf": 1e12 * column.hold_capacitance,
        "output_ff": 1e15 * column.output_capacitance,
        "gate_ff": 1e15 * column.gate_capacitance,
        "plate_ff": 1e15 * column.plate_capacitance,
        "t1_charge_fc": 1e15 * column.switch_charge[level],
        "t1_charge_change_fc": 1e15 * (column.switch_charge[2.4] - column.switch_charge[1.3]),
        "line_charge_fc": 1e15 * column.line_charge[level],
        "t2_charge_fc": 1e15 * column.plate_charge[level],
        "t3_charge_fc": 1e15 * column.release_charge[level],
        "t2_lead_ns": 1e9 * min(column.t2_lead.values()),
        "leakage_pa": 1e12 * max(column.leakage.values(), key=abs),
        "t1_overlap_af": 1e18 * column.overlaps["t1"][level],
        "t2_overlap_af": 1e18 * column.overlaps["t2"][level],
        "t3_overlap_af": 1e18 * column.overlaps["t3"][level],
        "offset_mv": 1e3 * column.phase_one_error[level],
        "offset_change_uv": 1e6 * max(abs(value) for value in column.offset_change.values()),
        "approach_us": 1e6 * column.time_constant,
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


def plan(prediction, comparison, nominal):
    """(transient, draws): whether a run simulates the untrimmed levels and the driver's draws."""
    if prediction and comparison:
        raise measure.MeasureError("a run is either the prediction alone or the comparison")
    if prediction:
        return False, False
    if comparison:
        return True, False
    # no row reads the transient of a nominal run, so only a mismatch draw runs it
    return not nominal, nominal


def main():
    parser = argparse.ArgumentParser(description="column model against the transistors")
    parser.add_argument("--prediction", action="store_true",
                        help="the column's prediction from its block figures alone, with no transient and no draws")
    parser.add_argument("--comparison", action="store_true",
                        help="the prediction against the untrimmed transient in every run, with no draws")
    parser.add_argument("--draws", type=int, default=LEAST_DRAWS, help="mismatch draws for the driver in a nominal run")
    arguments = parser.parse_args()
    try:
        if arguments.draws < LEAST_DRAWS:
            raise measure.MeasureError(f"{arguments.draws} draws; the driver's spread needs at least {LEAST_DRAWS}")
        folder = Path(measure.environment("SIGNOFF_DIR"))
        header_path, netlist = measure.environment("SIGNOFF_HEADER"), measure.environment("SIGNOFF_NETLIST")
        temperature = number(measure.environment("SIGNOFF_TEMP"), "temperature")
        header = Path(header_path).read_text()
        transient, draws = plan(arguments.prediction, arguments.comparison, "_mismatch" not in header)
        column = characterise(simulate(folder, header_path, netlist, "model", transient=transient), temperature)
        figures = column_figures(column)
        if transient:
            simulated = simulated_residuals(measure.read_table(folder / "untrimmed.txt"))
            figures |= {f"simulated_{tag}_mv": 1e3 * simulated[level] for tag, level in zip(("low", "mid", "high"), LEVELS)}
            figures["residual_error_mv"] = 1e3 * residual_error(predicted_residuals(column), simulated)

        if draws:
            blocks = driver_blocks(*simulate_driver(folder, header_path, netlist))
            common = tap_terms(column, blocks, DRIVER_STEPS)
            figures |= tap_figures(column, blocks) | driver_currents(blocks)
            columns = []
            for seed in range(1, arguments.draws + 1):
                draw = folder / f"header_seed_{seed}.spice"
                draw.write_text(mismatch_header(header, seed))
                log = simulate(folder, draw, netlist, f"draw_{seed}", full=False)
                columns.append(characterise(log, temperature, column))
            figures |= driver_figures(columns, folder, common)
        measure.report(figures)
    except (measure.MeasureError, model.ModelError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
