"""Figures of the regulator's transient benches, from waveforms."""

import numpy

from .waveform import WaveformError, mean

VOUT_TARGET = 0.9


def settled_error_mv(wave, name, start, stop):
    return (mean(wave, name, start, stop) - VOUT_TARGET) * 1e3


def droop_mv(wave, name, start, stop, reference):
    """How far the node falls below reference inside the window."""
    return (reference - float(numpy.min(wave.between(start, stop)[name]))) * 1e3


def overshoot_mv(wave, name, start, stop, reference):
    """How far the node rises above reference inside the window."""
    return (float(numpy.max(wave.between(start, stop)[name])) - reference) * 1e3


def dip_below_mv(wave, name, start, stop, reference):
    """How far the node falls below reference inside the window."""
    return (reference - float(numpy.min(wave.between(start, stop)[name]))) * 1e3


def change_mv(wave, name, start, stop, span):
    """How far the node moves from start to stop, each end averaged over span."""
    return (mean(wave, name, stop - span, stop) - mean(wave, name, start, start + span)) * 1e3


def peak_to_peak_mv(wave, name, start, stop):
    values = wave.between(start, stop)[name]
    return float(numpy.max(values) - numpy.min(values)) * 1e3


def recovery_ns(wave, name, start, stop, settled, band):
    """Time from start until the node stays within settled +- band for the rest of the window."""
    part = wave.between(start, stop)
    outside = numpy.abs(part[name] - settled) > band
    if outside[-1]:
        raise WaveformError(f"{name} is still {abs(part[name][-1] - settled) * 1e3:.1f} mV from its settled value "
                            f"at the end of the window, {stop * 1e9:g} ns")
    if not outside.any():
        return 0.0
    last = numpy.flatnonzero(outside)[-1]
    # interpolate the moment of the last entry into the band
    low, high = part.time[last], part.time[last + 1]
    error = numpy.abs(part[name][last:last + 2] - settled) - band
    entry = low + (high - low) * error[0] / (error[0] - error[1])
    return (entry - start) * 1e9


def crossing(wave, name, level, start, rising):
    """The first time after start at which the node crosses level in the given sense."""
    part = wave.between(start, wave.time[-1])
    values = part[name] - level
    if rising:
        found = numpy.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        found = numpy.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if not len(found):
        raise WaveformError(f"{name} never {'rises' if rising else 'falls'} through {level:g} after {start:g} s")
    index = found[0]
    low, high = part.time[index], part.time[index + 1]
    return float(low + (high - low) * values[index] / (values[index] - values[index + 1]))


def logic_levels(values, supply):
    """0 or 1 for each sample; a sample between 20% and 80% of the supply is no logic level."""
    values = numpy.asarray(values, dtype=float)
    unknown = (values > 0.2 * supply) & (values < 0.8 * supply)
    if unknown.any():
        raise WaveformError(f"a logic node sits at {values[unknown][0]:.3f} V, between levels of a {supply:g} V supply")
    return (values >= 0.8 * supply).astype(int)


def codes(wave, bit_names, instants, supply):
    """The binary code on bit_names (least significant first) at each instant."""
    total = numpy.zeros(len(instants), dtype=int)
    for weight, name in enumerate(bit_names):
        total += logic_levels(wave.at(name, instants), supply) << weight
    return total


def flags_set(wave, name, instants, supply):
    """At how many of the instants a flag pin is high."""
    return int(logic_levels(wave.at(name, instants), supply).sum())


def changes(sequence):
    """How often consecutive values differ."""
    sequence = numpy.asarray(sequence)
    return int(numpy.count_nonzero(sequence[1:] != sequence[:-1]))


def units_on(wave, gate_names, instants, supply):
    """How many array units have their gate pulled low at each instant.

    An on gate sits at the drivers' replica-biased low level, which reaches about 40% of the supply at
    fast_hot, so a gate counts as on below 60% and as off above 90% of the supply.
    """
    total = 0
    for name in gate_names:
        values = numpy.asarray(wave.at(name, instants), dtype=float)
        between = (values >= 0.6 * supply) & (values <= 0.9 * supply)
        if between.any():
            raise WaveformError(f"array gate {name} sits at {values[between][0]:.3f} V, neither on nor off")
        total = total + (values < 0.6 * supply).astype(int)
    return total


def distinct(sequence):
    """The sequence with repeats of consecutive values dropped."""
    sequence = [int(value) for value in sequence]
    return [value for index, value in enumerate(sequence) if index == 0 or value != sequence[index - 1]]


# the controller's rule with its parameters S0, SMAX, D, R, W and P, pinned here rather than read from the rtl
FIRST_STEP, LARGEST_STEP, HOLD, RELEASE, WAIT, PACE = 4, 16, 8, 11, 1, 5
UNITS = 64


class Rule:
    """The array code that the controller's rule gives at each clock sample, from the flags registered
    at that sample.

    While the low flag is set the code rises by FIRST_STEP, doubling each step up to LARGEST_STEP. While
    the high flag is set after step-ups the code is halved. A high flag that follows a hold (a forced
    code released from OVERRIDE, or a code whose hold has run out and whose release has begun) steps the
    code down one unit every PACE samples instead, the first at the flag's first sample. Every step and
    halving is followed by WAIT samples without one. With both flags clear the code is held HOLD samples
    and then released one unit every RELEASE samples down to zero.
    """

    def __init__(self, held=False, timer=0):
        self.held, self.timer = held, timer
        self.shift = self.wait = self.pace = 0

    @classmethod
    def after_override(cls):
        return cls(held=True, timer=HOLD)

    def next(self, code, flag_lo, flag_hi):
        waiting = self.wait > 0
        self.wait = max(self.wait - 1, 0)
        timer = HOLD
        if flag_lo:
            if not waiting:
                code = min(code + (FIRST_STEP << self.shift), UNITS)
                self.shift = min(self.shift + 1, (LARGEST_STEP // FIRST_STEP).bit_length() - 1)
                self.wait, self.held = WAIT, False
        elif flag_hi:
            self.shift = 0
            if self.held:
                if self.pace == 0:
                    code, self.pace = max(code - 1, 0), PACE - 1
                else:
                    self.pace -= 1
            elif not waiting:
                code, self.wait = code // 2, WAIT
        else:
            self.shift = 0
            if code == 0:
                timer = 0
            elif self.timer > 0:
                timer = self.timer - 1
            else:
                code, self.held = code - 1, True
                timer = RELEASE - 1 if code > 0 else 0
        if not flag_hi:
            self.pace = 0
        self.timer = timer
        return code


def follow_rule(codes, flag_lo, flag_hi, rule):
    """Samples at which the code departs from the rule, each predicted from the code sampled before it,
    and how often each branch of the rule moved the code ({'step', 'halve', 'pace', 'release'}).

    codes[0] is the code before the first flags; flag_lo[k] and flag_hi[k] are registered at the same
    clock edge as codes[k + 1], since a flag and the step that it causes share that edge.
    """
    codes = [int(code) for code in codes]
    if len(codes) != len(flag_lo) + 1 or len(flag_lo) != len(flag_hi):
        raise WaveformError(f"{len(codes)} codes against {len(flag_lo)} and {len(flag_hi)} flag samples")
    errors, moves = 0, dict.fromkeys(("step", "halve", "pace", "release"), 0)
    for before, after, low, high in zip(codes, codes[1:], flag_lo, flag_hi):
        held = rule.held
        errors += rule.next(before, bool(low), bool(high)) != after
        if after != before:
            moves["step" if low else ("pace" if held else "halve") if high else "release"] += 1
    return errors, moves


def decision_instant(flip, delay, period):
    """The rising clock edge at which the comparator decided a flag that the controller registered at
    the next falling edge, from the moment the registered flag moved."""
    return delay + period * numpy.floor((flip - delay - period / 2) / period)


def inside_band(values, low, high):
    values = numpy.asarray(values, dtype=float)
    return (values > low) & (values < high)


def forced_code(code):
    """What the count pins read back for a forced code: the array holds 64 units."""
    if not 0 <= code <= 127:
        raise ValueError(f"a forced code is 7 bits, not {code}")
    return min(code, 64)


def worst(values, sense):
    """The worst of several figures: the largest for sense 'max', the smallest for 'min'."""
    values = [float(value) for value in values]
    if not values:
        raise WaveformError("no figure to choose the worst of")
    return {"max": max, "min": min}[sense](values)


def sample_instants(start, stop, period, offset):
    """One instant each clock period, offset into the period."""
    count = int(numpy.floor((stop - start - offset) / period)) + 1
    return start + offset + period * numpy.arange(count)
