"""Discrete-time model of the regulator's two loops.

The analog loop is integrated with a fixed step: the OTA drives its output node x, whose R-C branch
and own capacitance set the mid-band gain, the buffer and pass device turn x into drain current along
their static curve through a first-order lag, and the output bank integrates the difference between
pass, array, ladder and load currents. The clocked loop samples VOUT against both thresholds at each
rising clock edge and runs the controller's rules at each falling edge.
"""

import math
import random
import json
from collections import deque
from dataclasses import asdict, dataclass, field

from .controller import PARAMETERS, Controller


class ModelError(ValueError):
    """Parameters that the model cannot run with."""


class Table:
    """y(x) on a uniform grid, linear between points and held at both ends."""

    def __init__(self, xs, ys):
        if len(xs) < 2 or len(xs) != len(ys):
            raise ModelError("a table needs two or more points of x and y")
        if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
            raise ModelError("a table's x must rise")
        self.start, self.stop = xs[0], xs[-1]
        self.points = 512
        self.step = (self.stop - self.start) / (self.points - 1)
        self.values = [_interpolate(xs, ys, self.start + index * self.step) for index in range(self.points)]

    def __call__(self, x):
        position = (x - self.start) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.points - 1:
            return self.values[-1]
        index = int(position)
        fraction = position - index
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])


def _interpolate(xs, ys, x):
    low, high = 0, len(xs) - 1
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    fraction = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + fraction * (ys[high] - ys[low])


@dataclass
class Parameters:
    """One corner's figures, as the block simulations give them (SI units)."""

    reference: float            # OTA and comparator reference
    gm: float                   # OTA transconductance
    cx: float                   # OTA output node capacitance
    r1: float                   # R-C branch resistor
    c1: float                   # R-C branch capacitor
    ota_delay: float            # excess phase of the folded cascode, as a delay
    ota_x: list                 # static curve: OTA output ...
    ota_error: list             # ... against the input error that holds it
    pass_x: list                # pass current against OTA output, at two VOUT levels
    pass_current_high: list
    pass_current_low: list
    pass_vout_high: float
    pass_vout_low: float
    buffer_current: list        # buffer and pass device lag against pass current
    buffer_tau: list
    feedback: list              # each ladder tap against VOUT: dc ratio, high-frequency ratio, pole
    tap_low: list
    tap_high: list
    ladder_conductance: float
    comparator_noise: float     # rms at VOUT
    comparator_delay: float
    comparator_tau: float       # preamplifier lag
    c_out: float
    unit_vout: list             # array unit current against VOUT
    unit_current: list
    unit_delay: float
    period: float = 10e-9
    clock_delay: float = 2e-9
    controller: dict = field(default_factory=dict)

    def check(self):
        for name in ("gm", "cx", "r1", "c1", "c_out", "period"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"parameter {name} must be a positive number, not {value!r}")
        for name in ("feedback", "tap_low", "tap_high"):
            tap = getattr(self, name)
            if len(tap) != 3 or not all(math.isfinite(value) and value > 0 for value in tap):
                raise ModelError(f"parameter {name} must be three positive numbers, not {tap!r}")
        if not self.threshold_low < self.threshold_high:
            raise ModelError("the low threshold must lie below the high threshold")
        for name in PARAMETERS:
            if name.lower() not in self.controller:
                raise ModelError(f"controller parameter {name.lower()} is missing")

    def save(self, path):
        with open(path, "w") as stream:
            json.dump(asdict(self), stream, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as stream:
                return cls(**json.load(stream))
        except (OSError, ValueError, TypeError) as failure:
            raise ModelError(f"{path}: not a set of model parameters ({failure})") from None

    @property
    def threshold_low(self):
        """Settled VOUT at which the low comparator flips."""
        return self.reference / self.tap_low[0]

    @property
    def threshold_high(self):
        return self.reference / self.tap_high[0]


@dataclass
class Offsets:
    """Shifts that mismatch gives each sample: OTA input and each comparator, referred to VOUT."""

    ota: float = 0.0
    low: float = 0.0
    high: float = 0.0


@dataclass
class Trace:
    time: list = field(default_factory=list)
    vout: list = field(default_factory=list)
    code: list = field(default_factory=list)
    flag_low: list = field(default_factory=list)
    flag_high: list = field(default_factory=list)
    ota: list = field(default_factory=list)
    drain: list = field(default_factory=list)

    def droop(self, start, stop, reference):
        return reference - min(v for t, v in zip(self.time, self.vout) if start <= t <= stop)

    def peak(self, start, stop, reference):
        return max(v for t, v in zip(self.time, self.vout) if start <= t <= stop) - reference


class Divider:
    """A ladder tap: ratio hf at once, settling to ratio dc through one pole."""

    def __init__(self, tap, step):
        self.dc, self.hf, pole = tap
        self.lag = 1.0 - math.exp(-step * pole)
        self.slow = 0.0

    def settle(self, vout):
        self.slow = (self.dc - self.hf) * vout

    def __call__(self, vout):
        return self.hf * vout + self.slow

    def advance(self, vout):
        self.slow += self.lag * ((self.dc - self.hf) * vout - self.slow)


class Regulator:
    """The hybrid regulator at one corner; load(t) gives the load current in amperes."""

    def __init__(self, parameters, offsets=None, seed=1, step=0.1e-9, array=True, release=None,
                 halve_after_hold=False):
        parameters.check()
        self.p = parameters
        self.offsets = offsets or Offsets()
        self.random = random.Random(seed)
        self.step = step
        self.array = array
        rules = dict(parameters.controller)
        if release is not None:
            rules["r"] = release
        self.controller = Controller.from_params({name: rules[name.lower()] for name in PARAMETERS},
                                                 halve_after_hold=halve_after_hold)
        self.ota_error = Table(parameters.ota_x, parameters.ota_error)
        self.pass_high = Table(parameters.pass_x, parameters.pass_current_high)
        self.pass_low = Table(parameters.pass_x, parameters.pass_current_low)
        self.unit = Table(parameters.unit_vout, parameters.unit_current)
        self.buffer_lag = Table(parameters.buffer_current,
                                [1.0 - math.exp(-step / tau) for tau in parameters.buffer_tau])
        self.x_low, self.x_high = parameters.ota_x[0], parameters.ota_x[-1]

    def pass_current(self, x, vout):
        """Static pass current, linear in VOUT between the two curves."""
        p = self.p
        share = (vout - p.pass_vout_low) / (p.pass_vout_high - p.pass_vout_low)
        return self.pass_low(x) + share * (self.pass_high(x) - self.pass_low(x))

    def settle(self, load):
        """Dc state at a load with the array off: VOUT, x and pass current."""
        p = self.p
        ratio = p.feedback[0]
        vout = p.reference / ratio
        x = 0.5 * (self.x_low + self.x_high)
        for _ in range(60):
            x = self._x_for(load + vout * p.ladder_conductance, vout)
            vout = (p.reference - self.ota_error(x)) / ratio + self.offsets.ota
        return vout, x, self.pass_current(x, vout)

    def _x_for(self, current, vout):
        low, high = self.x_low, self.x_high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.pass_current(middle, vout) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def run(self, load, stop, record=1e-9, forced=None):
        """Integrate from the settled state at load(0) until stop; a sample every record seconds.
        forced(t), where given, returns the code that OVERRIDE forces, or None while it is low."""
        p, dt = self.p, self.step
        vout, x, drain = self.settle(load(0.0))
        branch = x
        branch_lag = dt / (p.r1 * p.c1)
        feedback = Divider(p.feedback, dt)
        tap_low = Divider(p.tap_low, dt)
        tap_high = Divider(p.tap_high, dt)
        for divider in (feedback, tap_low, tap_high):
            divider.settle(vout)
        sensed_low, sensed_high = tap_low(vout), tap_high(vout)
        sense_lag = 1.0 - math.exp(-dt / p.comparator_tau)

        # offsets and noise are referred to VOUT, so each moves its own tap's reference
        reference = p.reference + self.offsets.ota * p.feedback[0]
        reference_low = p.reference + self.offsets.low * p.tap_low[0]
        reference_high = p.reference + self.offsets.high * p.tap_high[0]
        noise_low = p.comparator_noise * p.tap_low[0]
        noise_high = p.comparator_noise * p.tap_high[0]

        self.controller.reset()
        code = applied = 0
        flag_low = flag_high = False
        rising = p.clock_delay
        falling = rising + 0.5 * p.period
        switch_at = None
        trace = Trace()
        next_record = 0.0

        # the loop below runs a few million times in a map, so it works on local names
        gm, cx, r1, c_out, load_conductance = p.gm, p.cx, p.r1, p.c_out, p.ladder_conductance
        ota_error, pass_current, unit, buffer_lag = self.ota_error, self.pass_current, self.unit, self.buffer_lag
        x_low, x_high, period, gauss = self.x_low, self.x_high, p.period, self.random.gauss
        dividers = (feedback, tap_low, tap_high)
        delayed = deque([reference - feedback(vout)] * max(1, int(round(p.ota_delay / dt))))

        for index in range(int(round(stop / dt)) + 1):
            t = index * dt

            # clocked loop
            if t >= rising:
                flag_low = sensed_low < reference_low + gauss(0.0, noise_low)
                flag_high = sensed_high > reference_high + gauss(0.0, noise_high)
                rising += period
            if t >= falling:
                held = forced(t) if forced else None
                if self.array:
                    code = self.controller.clock(flag_low, flag_high, held is not None, held or 0)
                switch_at = falling + p.unit_delay
                falling += period
            if switch_at is not None and t >= switch_at:
                applied, switch_at = code, None

            # analog loop
            delayed.append(reference - feedback(vout))
            ota = gm * (delayed.popleft() - ota_error(x))
            x += dt / cx * (ota - (x - branch) / r1)
            x = min(max(x, x_low), x_high)
            branch += branch_lag * (x - branch)
            drain += buffer_lag(drain) * (pass_current(x, vout) - drain)
            array = applied * unit(vout) if applied else 0.0
            vout += dt / c_out * (drain + array - load(t) - vout * load_conductance)
            for divider in dividers:
                divider.advance(vout)
            sensed_low += sense_lag * (tap_low(vout) - sensed_low)
            sensed_high += sense_lag * (tap_high(vout) - sensed_high)

            if t >= next_record:
                trace.time.append(t)
                trace.vout.append(vout)
                trace.code.append(applied)
                trace.flag_low.append(flag_low)
                trace.flag_high.append(flag_high)
                trace.ota.append(x)
                trace.drain.append(drain)
                next_record += record
        return trace


def step_load(low, high, at, edge=1e-9):
    """A load step from low to high at time at, with a linear edge."""

    def load(t):
        if t <= at:
            return low
        if t >= at + edge:
            return high
        return low + (high - low) * (t - at) / edge

    return load
