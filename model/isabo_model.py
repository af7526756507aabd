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


class ModelError(Exception):
    pass


# offset hold

def hold_divider(hold_capacitance, inverting_capacitance):
    """Share of an output change that reaches INN through CH in phase two."""
    if hold_capacitance <= 0 or inverting_capacitance < 0:
        raise ModelError(f"capacitances {hold_capacitance!r} F and {inverting_capacitance!r} F")
    return hold_capacitance / (hold_capacitance + inverting_capacitance)


def injection_error(charge, capacitance):
    """Voltage that a charge leaves on the hold capacitance."""
    if capacitance <= 0:
        raise ModelError(f"capacitance {capacitance!r} F is not positive")
    return charge / capacitance


def kt_c_noise(capacitance, temperature_c):
    """rms voltage sampled on a capacitance when its switch opens."""
    if capacitance <= 0:
        raise ModelError(f"capacitance {capacitance!r} F is not positive")
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) / capacitance)


def hold_residual(phase_one_error, gain_two, hold_error, offset_change):
    """Vout - Vin at the end of phase two, before trim.

    CH stores phase_one_error (Vout - Vin with T1 closed) and then moves by
    hold_error (charge and feedthrough of T1, the error left when T1 opens, droop).
    In phase two CH sits in series with INN, so the stored error returns divided by
    the phase-two loop gain, and the hold's own error passes at the closed-loop gain.
    offset_change is the offset that only phase two sees.
    """
    share = gain_two / (1 + gain_two)
    return phase_one_error / (1 + gain_two) - share * hold_error + share * offset_change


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


# column parameters from the characterisation

@dataclass
class Column:
    """One column's measured parameters, at one corner and for one mismatch draw."""

    phase_one_error: dict      # Vout - Vin with T1 closed, at each level (V)
    gain_one: dict             # loop gain in phase one, at each level
    offset_change: dict        # offset seen in phase two only, at each level (V)
    hold_error: dict           # change of the voltage across CH through the hold, at each level (V)
    settle_error: dict         # error on CH where T1 opens after the run's level change (V)
    hold_capacitance: float    # CH (F)
    inverting_capacitance: float   # INN to everything but CH (F)
    trim_zero: float           # output shift at code 0 against the trim switched off (V)
    trim_weights: tuple        # shift of bits 0 to 4 (V)
    trim_half: float           # shift of the half-step element (V)
    comparator_offset: tuple   # preamplifier offset with SWAP low and high, at its own inputs (V)
    comparator_noise: float    # input noise, rms, estimate from .noise (V)
    buffer_noise: float        # far-end noise, rms, estimate from .noise (V)
    temperature: float         # C

    def gain_two(self, level):
        return self.gain_one[level] * hold_divider(self.hold_capacitance, self.inverting_capacitance)

    def injected_charge(self, level):
        """Charge that the hold step moves across CH, settling error left out (C)."""
        return self.hold_error[level] * self.hold_capacitance

    def untrimmed(self, level):
        error = injection_error(self.injected_charge(level), self.hold_capacitance) + self.settle_error[level]
        return hold_residual(self.phase_one_error[level], self.gain_two(level), error, self.offset_change[level])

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


def driver(columns, count=256, seed=1):
    """Untrimmed and trimmed residual of `count` columns at each level, in volts.

    Returns a dict of arrays (count x levels) for: untrimmed, trimmed, and the
    trimmed residual with an ideal, unquantised trim (its difference from trimmed
    is the trim's quantisation). kT/C, the buffer's noise and the comparator's noise
    enter as estimates drawn for every line and every decision.
    """
    rng = np.random.default_rng(seed)
    reference = columns[0]
    draws = draw_columns(columns, count, rng)
    sampled = np.mean([column.kt_c() for column in columns])
    buffer_noise = np.mean([column.buffer_noise for column in columns])
    comparator_noise = np.mean([column.comparator_noise for column in columns])
    line_noise = math.hypot(sampled, buffer_noise)
    calibration = LEVELS.index(CALIBRATION_LEVEL)
    result = {name: np.zeros((count, len(LEVELS))) for name in ("untrimmed", "trimmed", "unquantised")}
    for index, draw in enumerate(draws):
        untrimmed = draw[:len(LEVELS)]
        trim = Column(**{**reference.__dict__, "trim_zero": draw[3], "trim_weights": tuple(draw[4:9]),
                         "trim_half": draw[9], "comparator_offset": (draw[10], draw[11])})
        noise = rng.normal(0, 1, 2 * BITS) * math.hypot(comparator_noise, line_noise)
        half_steps = column_calibration(trim, untrimmed[calibration], noise)
        ideal = np.clip(-untrimmed[calibration], trim.trim(0), trim.trim(2 * TOP_CODE + 1))
        lines = rng.normal(0, line_noise, len(LEVELS))
        result["untrimmed"][index] = untrimmed + lines
        result["trimmed"][index] = untrimmed + trim.trim(half_steps) + lines
        result["unquantised"][index] = untrimmed + ideal + lines
    return result
