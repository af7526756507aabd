"""Column model of ISABO: offset hold, trim search and the spread over a driver."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BITS = 5
TOP_CODE = (1 << BITS) - 1
MID_CODE = TOP_CODE / 2
LEVELS = (1.3, 1.85, 2.4)
CALIBRATION_LEVEL = 1.85
PHASE_TIME = 9.9e-6
# from T1 opening to the end of phase two
HOLD_TIME = 10.0e-6


class ModelError(Exception):
    pass


# offset hold
#
# After T1 opens, INN keeps its charge except for what the switches and their
# phase lines put on it. In phase two plate B of CH sits on OUT, so with
#   C_H   the hold capacitance between INN and plate B
#   C_O   the wiring between INN and OUT
#   C_G   everything else on INN (the input device's gate and the wiring to quiet nets)
#   C_T   = C_H + C_O + C_G, and A the buffer's open-loop gain,
# charge conservation on INN and the buffer's own offset e1 give the residual
#   e2 = [(C_O + C_T / A) e1 + C_T d_os - C_H e_s - q] / (C_H + C_O + C_T / A)
# with d_os the offset that phase two alone sees, e_s the settling error stored on CH
# and q the charge put on INN between T1 opening and the end of phase two.

def hold_denominator(hold, output, gate, gain):
    """C_H + C_O + C_T / A, the capacitance that the held charge sees."""
    if hold <= 0 or output < 0 or gate < 0:
        raise ModelError(f"capacitances {hold!r}, {output!r} and {gate!r} F")
    if gain <= 0:
        raise ModelError(f"open-loop gain {gain!r} is not positive")
    return hold + output + (hold + output + gate) / gain


def stored_offset_term(offset, hold, output, gate, gain):
    """Part of the phase-one offset that the hold does not cancel."""
    return (output + (hold + output + gate) / gain) * offset / hold_denominator(hold, output, gate, gain)


def offset_change_term(change, hold, output, gate, gain):
    """Offset seen in phase two only, divided by the hold's share of INN."""
    return (hold + output + gate) * change / hold_denominator(hold, output, gate, gain)


def settling_term(error, hold, output, gate, gain):
    """Error stored on CH when T1 opens before the line has settled."""
    return -hold * error / hold_denominator(hold, output, gate, gain)


def injection_term(charge, hold, output, gate, gain):
    """Output error from a charge put on INN after T1 opens."""
    return -charge / hold_denominator(hold, output, gate, gain)


def settling_error(step, time_constant, time):
    """Error left on CH from a level step, time after the step, single-pole approach."""
    if time_constant <= 0:
        raise ModelError(f"time constant {time_constant!r} s is not positive")
    return step * math.exp(-time / time_constant)


def early_plate_charge(charge, lead, hold, plate):
    """Charge that T2 leaves on INN's side when it opens before T1.

    With T1 still closed, T2's charge moves plate B by charge / (C_H + C_B), and T1
    then stores that move across CH. Opening after T1, T2 puts nothing on INN.
    """
    if lead >= 0:
        return 0.0
    return -charge * hold / (hold + plate)


def droop_charge(leakage, time):
    """Charge that leaks onto INN while it floats."""
    return leakage * time


# a gamma tap shared by the driver's columns
#
# In a uniform image every column changes level at once, so in phase one plate B
# relaxes towards VIN through R2, the column's decoder path and the tap's Thevenin
# impedance times the number of columns, with the time constant tau below. INN
# follows OUT and pushes plate B through CH, so a move of OUT at t leaves
# exp(-(T - t)/tau) of itself on CH at T1's opening T, and the buffer's step response
# acts as one step at its delay. The buffer follows VIN, which still carries the
# source's drop when T1 opens, so only R2's share of what is left is stored on CH.

def tap_time_constant(hold, plate, r2, path, tap, columns):
    """Time constant of plate B's relaxation through R2, the path and the shared tap (s)."""
    if hold <= 0 or plate < 0 or r2 <= 0 or path < 0 or tap < 0 or columns < 1:
        raise ModelError(f"tap network CH {hold!r} F, plate {plate!r} F, R2 {r2!r}, path {path!r}, "
                         f"tap {tap!r} Ohm, {columns!r} columns")
    return (r2 + path + columns * tap) * (hold + plate)


def buffer_delay(times, outputs, time_constant):
    """Delay of a step response as plate B's relaxation weighs it (s).

    times run from the level step, and outputs is OUT up to where it has settled. The
    delay is the time of the single step that leaves as much on CH.
    """
    times, outputs = np.asarray(times, dtype=float), np.asarray(outputs, dtype=float)
    if time_constant <= 0 or len(times) < 2 or len(times) != len(outputs) or np.any(np.diff(times) <= 0):
        raise ModelError(f"{len(times)} samples of a step response, time constant {time_constant!r} s")
    if outputs[-1] == outputs[0]:
        raise ModelError("the step response does not move")
    moves = np.diff(outputs)
    weighted = np.sum(np.exp((times[1:] + times[:-1]) / 2 / time_constant) * moves) / (outputs[-1] - outputs[0])
    if not np.isfinite(weighted) or weighted <= 0:
        raise ModelError(f"the step response weighs {weighted:g}, not a delay")
    return time_constant * math.log(weighted)


def tap_settling_term(step, hold, plate, r2, path, tap, columns, delay, phase=PHASE_TIME):
    """Output error when T1 opens `phase` after a level step that OUT follows after `delay`."""
    if not 0 <= delay <= phase:
        raise ModelError(f"buffer delay {delay!r} s lies outside the {phase!r} s phase")
    time_constant = tap_time_constant(hold, plate, r2, path, tap, columns)
    left = step * (math.exp(-phase / time_constant) - hold / (hold + plate) * math.exp(-(phase - delay) / time_constant))
    return -left * r2 / (r2 + path + columns * tap)


def tap_deviation_term(current, path, tap, columns):
    """Drop of VIN below the unloaded tap at the end of phase two, each column drawing `current`."""
    if path < 0 or tap < 0 or columns < 1:
        raise ModelError(f"path {path!r} Ohm, tap {tap!r} Ohm, {columns!r} columns")
    return -(path + columns * tap) * current


# supply current of a driver that updates once a period and rests in standby

def average_current(active, standby, busy, period=1.0):
    """Mean supply current (A) of a driver active for `busy` seconds of each period."""
    if active < 0 or standby < 0:
        raise ModelError(f"currents {active!r} and {standby!r} A must not be negative")
    if period <= 0 or not 0 <= busy <= period:
        raise ModelError(f"busy for {busy!r} s of a {period!r} s period")
    return (active * busy + standby * (period - busy)) / period


def kt_c_noise(capacitance, temperature_c):
    """rms voltage sampled on a capacitance when its switch opens."""
    if capacitance <= 0:
        raise ModelError(f"capacitance {capacitance!r} F is not positive")
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) / capacitance)


# trim DAC and comparator

def trim_shift(half_steps, step):
    """Output shift of the trim at a code given in half steps (2 * code + H)."""
    return step * (half_steps / 2 - MID_CODE)


def comparator_decision(residual, swapped, offset, noise=0.0):
    """COMP for a column whose output sits `residual` above VIN.

    The comparator sees VIN - OUT (inputs swapped: OUT - VIN) plus its own offset
    and noise, and its output is high when that difference is positive.
    """
    difference = -residual if not swapped else residual
    return difference + offset + noise > 0


def successive_approximation(residual, shift, offset, swapped, noise):
    """Result of one five-bit search of isabo_cal, and the codes that it tried.

    shift(code) is the trim's output shift at a trial code. Trials apply the code
    alone (no half step). The logic keeps the bit under test when COMP is high, or
    low in the swapped search.
    """
    if len(noise) != BITS:
        raise ModelError(f"{len(noise)} noise samples for a {BITS}-bit search")
    code, tried = 1 << (BITS - 1), []
    for position, sample in zip(reversed(range(BITS)), noise):
        tried.append(code)
        mask = 1 << position
        comp = comparator_decision(residual + shift(code), swapped, offset, sample)
        decided = code if comp != swapped else code & ~mask
        code = decided | (mask >> 1)
    return decided, tried


def search(residual, step, offset, swapped, noise=(0.0,) * BITS):
    """One search with an ideal DAC of the given step."""
    return successive_approximation(residual, lambda code: trim_shift(2 * code, step), offset, swapped, noise)


def calibrate(residual, step, offset, noise=(0.0,) * (2 * BITS)):
    """(first, second, half steps applied) of the two swapped searches."""
    if len(noise) != 2 * BITS:
        raise ModelError(f"{len(noise)} noise samples for two {BITS}-bit searches")
    first, _ = search(residual, step, offset, False, noise[:BITS])
    second, _ = search(residual, step, offset, True, noise[BITS:])
    return first, second, first + second + 1


def ideal_half_steps(residual, step):
    """Half-step code that cancels the residual, within the DAC's range (not rounded)."""
    if step <= 0:
        raise ModelError(f"trim step {step!r} V is not positive")
    return float(np.clip(2 * MID_CODE - 2 * residual / step, 1, 2 * TOP_CODE + 1))


def trimmed(residual, step, half_steps):
    return residual + trim_shift(half_steps, step)


# column parameters from the block figures

@dataclass
class Column:
    """One column's block figures, at one corner and for one mismatch draw."""

    phase_one_error: dict      # Vout - Vin in phase one, DC sweep, at each level (V)
    open_loop_gain: dict       # loop gain through T1 at 1 kHz, at each level
    hold_share: dict           # phase-two loop gain against phase one's from .ac, compared only
    offset_change: dict        # offset seen in phase two only, at each level (V)
    switch_charge: dict        # T1 opening with its phase lines, onto INN (C)
    line_charge: dict          # phase-two lines coupling onto INN (C)
    leakage: dict              # current onto INN with T1 open (A)
    plate_charge: dict         # T2 opening, onto plate B (C)
    release_charge: dict       # T3 opening at the end of phase two, onto plate B (C)
    t2_lead: dict              # T2 opens this long after T1 (s)
    overlaps: dict             # switch -> {level: gate overlap onto its held node (F)}
    hold_capacitance: float    # C_H, INN to plate B (F)
    output_capacitance: float  # C_O, INN to OUT wiring (F)
    gate_capacitance: float    # C_G, input device gate and INN wiring to quiet nets (F)
    plate_capacitance: float   # plate B and VINS to quiet nets (F)
    time_constant: float       # phase-one approach of the error across CH (s)
    trim_zero: float           # output shift at code 0 against the trim switched off (V)
    trim_weights: tuple        # shift of bits 0 to 4 (V)
    trim_half: float           # shift of the half-step element (V)
    comparator_offset: tuple   # preamplifier offset with SWAP low and high, at its own inputs (V)
    comparator_noise: float    # input noise, rms, estimate from .noise (V)
    buffer_noise: float        # far-end noise, rms, estimate from .noise (V)
    temperature: float         # C

    def capacitances(self):
        return self.hold_capacitance, self.output_capacitance, self.gate_capacitance

    def hold_charge(self, level):
        """Charge put on INN from T1 opening to the end of phase two (C), by source."""
        return {"t1": self.switch_charge[level],
                "lines": self.line_charge[level],
                "t2": early_plate_charge(self.plate_charge[level], self.t2_lead[level],
                                         self.hold_capacitance, self.plate_capacitance),
                "droop": droop_charge(self.leakage[level], HOLD_TIME)}

    def terms(self, level, step=0.0):
        """Each term of the untrimmed residual at a level (V), after a level step of `step`."""
        capacitances = (*self.capacitances(), self.open_loop_gain[level])
        terms = {"stored_offset": stored_offset_term(self.phase_one_error[level], *capacitances),
                 "offset_change": offset_change_term(self.offset_change[level], *capacitances),
                 "settling": settling_term(settling_error(step, self.time_constant, PHASE_TIME), *capacitances)}
        for source, charge in self.hold_charge(level).items():
            terms[source] = injection_term(charge, *capacitances)
        return terms

    def untrimmed(self, level, step=0.0):
        return sum(self.terms(level, step).values())

    def model_share(self):
        """Share of INN that follows OUT in phase two, (C_H + C_O) / C_T."""
        hold, output, gate = self.capacitances()
        return (hold + output) / (hold + output + gate)

    def trim(self, half_steps):
        """Output shift of the trim DAC at a code given in half steps."""
        code, half = divmod(int(half_steps), 2)
        if not 0 <= code <= TOP_CODE:
            raise ModelError(f"code {code} lies outside the DAC")
        bits = sum(weight for bit, weight in enumerate(self.trim_weights) if code >> bit & 1)
        return self.trim_zero + bits + half * self.trim_half

    @property
    def step(self):
        """Mean trim step over the whole range (V a code)."""
        return (self.trim(2 * TOP_CODE) - self.trim(0)) / TOP_CODE

    def kt_c(self):
        return kt_c_noise(self.hold_capacitance, self.temperature)


# trim search with the measured DAC

def column_search(column, residual, swapped, noise):
    offset = column.comparator_offset[1 if swapped else 0]
    return successive_approximation(residual, lambda code: column.trim(2 * code), offset, swapped, noise)[0]


def column_calibration(column, residual, noise):
    """Half-step code that the two searches apply for a column."""
    first = column_search(column, residual, False, noise[:BITS])
    second = column_search(column, residual, True, noise[BITS:])
    return first + second + 1


# a driver of many columns

def draw_columns(columns, count, rng):
    """Columns drawn from the mean and covariance of the characterised ones.

    Each draw is a vector of the figures that differ between columns: the untrimmed
    residual at each level, the trim's zero, bit and half weights, and both comparator
    offsets. Hold capacitance, gains and noise estimates are taken as the mean.
    """
    if len(columns) < 3:
        raise ModelError(f"{len(columns)} characterised columns; the spread needs at least 3")
    vectors = np.array([[column.untrimmed(level) for level in LEVELS] + [column.trim_zero] +
                        list(column.trim_weights) + [column.trim_half] + list(column.comparator_offset)
                        for column in columns])
    covariance = np.cov(vectors, rowvar=False)
    return rng.multivariate_normal(vectors.mean(axis=0), covariance, size=count, method="eigh")


def driver(columns, count=256, seed=1, common=None):
    """Untrimmed and trimmed residual of `count` columns at each level, in volts.

    Returns a dict of arrays (count x levels) for: untrimmed, trimmed, the trimmed
    residual with an ideal, unquantised trim (its difference from trimmed is the
    trim's quantisation), and static, the untrimmed residual without the noise of
    the line. kT/C, the buffer's noise and the comparator's noise enter as estimates
    drawn for every line and every decision. common maps a level to an error that
    every column shares in operation, such as the shared tap's; the calibration,
    made on a steady level, does not see it.
    """
    common = common or {}
    if set(common) - set(LEVELS):
        raise ModelError(f"common errors at {sorted(common)} V, which are not all levels of the model")
    shared = np.array([common.get(level, 0.0) for level in LEVELS])
    rng = np.random.default_rng(seed)
    reference = columns[0]
    draws = draw_columns(columns, count, rng)
    sampled = np.mean([column.kt_c() for column in columns])
    buffer_noise = np.mean([column.buffer_noise for column in columns])
    comparator_noise = np.mean([column.comparator_noise for column in columns])
    line_noise = math.hypot(sampled, buffer_noise)
    calibration = LEVELS.index(CALIBRATION_LEVEL)
    result = {name: np.zeros((count, len(LEVELS))) for name in ("untrimmed", "trimmed", "unquantised", "static")}
    for index, draw in enumerate(draws):
        untrimmed = draw[:len(LEVELS)]
        trim = Column(**{**reference.__dict__, "trim_zero": draw[3], "trim_weights": tuple(draw[4:9]),
                         "trim_half": draw[9], "comparator_offset": (draw[10], draw[11])})
        noise = rng.normal(0, 1, 2 * BITS) * math.hypot(comparator_noise, line_noise)
        half_steps = column_calibration(trim, untrimmed[calibration], noise)
        ideal = np.clip(-untrimmed[calibration], trim.trim(0), trim.trim(2 * TOP_CODE + 1))
        lines = rng.normal(0, line_noise, len(LEVELS))
        result["untrimmed"][index] = untrimmed + shared + lines
        result["trimmed"][index] = untrimmed + shared + trim.trim(half_steps) + lines
        result["unquantised"][index] = untrimmed + shared + ideal + lines
        result["static"][index] = untrimmed + shared
    return result


def spread_interval(columns, count=256, seed=1, resamples=100):
    """95% interval of the driver's trimmed sigma (V), from resampling the characterised draws.

    The interval is the spread's own sampling uncertainty: each resample draws as many
    columns as were characterised, with replacement, and builds a driver from them.
    """
    if resamples < 10:
        raise ModelError(f"{resamples} resamples cannot give a 95% interval")
    rng = np.random.default_rng(seed)
    sigmas = []
    for _ in range(resamples):
        picked = [columns[index] for index in rng.integers(0, len(columns), len(columns))]
        result = driver(picked, count, int(rng.integers(1 << 31)))
        sigmas.append(result["trimmed"].std(axis=0, ddof=1).max())
    low, high = np.percentile(sigmas, [2.5, 97.5])
    return float(low), float(high)

