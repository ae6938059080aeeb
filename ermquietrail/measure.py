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


def step_errors(low_codes, high_codes, first_step=4, largest_step=16, units=64):
    """Departures from the controller's rules in the codes sampled while a flag is held.

    While the low flag holds, the code rises by a step that starts at first_step and doubles up to
    largest_step, clamped at units; while the high flag holds, each new code is half the last. Fewer than
    two moves in either window count as errors too, since the rule was then not shown.
    """
    errors = 0
    low = distinct(low_codes)
    code, step, expected = low[0], first_step, []
    while code < units:
        code, step = min(code + step, units), min(2 * step, largest_step)
        expected.append(code)
    moves = low[1:]
    errors += sum(got != want for got, want in zip(moves, expected)) + max(0, 2 - len(moves))
    high = distinct(high_codes)
    errors += sum(new != old // 2 for old, new in zip(high, high[1:])) + max(0, 2 - (len(high) - 1))
    return errors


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
