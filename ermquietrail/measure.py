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


def changes(sequence):
    """How often consecutive values differ."""
    sequence = numpy.asarray(sequence)
    return int(numpy.count_nonzero(sequence[1:] != sequence[:-1]))


def units_on(wave, gate_names, instants, supply):
    """How many array units have their gate pulled low at each instant."""
    return sum(1 - logic_levels(wave.at(name, instants), supply) for name in gate_names)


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
