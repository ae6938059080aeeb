"""Figures of the transient benches, printed as 'name = value' after each run.

Each bench's deck writes its waveforms with wrdata and its timing as 'mark NAME VALUE' lines in its log.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import measure
from .waveform import WaveformError, mean, read

COUNT_PINS = [f"v(count{bit})" for bit in range(7)]
GATES = [f"v(xdut.xanalog.xarray.x{unit}.g)" for unit in range(64)]


def marks(log):
    """{name: value} of the lines 'mark NAME VALUE' that a deck echoes."""
    path = Path(log)
    if not path.is_file():
        raise WaveformError(f"{path}: no run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "mark":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise WaveformError(f"{path}: mark {words[1]} is not a number: {words[2]!r}") from None
    return found


class Run:
    """One finished run: its waveform file, its marks and the corner's supply."""

    def __init__(self, folder, data):
        self.folder = Path(folder)
        self.wave = read(self.folder / data)
        self.marks = marks(self.folder / "run.log")
        self.supply = float(os.environ.get("SIGNOFF_VDD") or self.mark("vdd"))

    def mark(self, name):
        if name not in self.marks:
            raise WaveformError(f"{self.folder / 'run.log'}: the deck echoed no mark {name}")
        return self.marks[name]

    def clock_instants(self, start, stop):
        """Just before each rising clock edge, when the code registered at the falling edge has settled."""
        delay, period = self.mark("clock_delay"), self.mark("period")
        first = delay + period * max(0, numpy.ceil((start - delay) / period))
        return measure.sample_instants(first, stop, period, 0.9 * period)


# a window counts as settled when the code stays at zero and VOUT moves less than this across it
SETTLED_MV = 1.0

# the low and high thresholds, and how far inside them a registered flag counts as set in the band
LOW_THRESHOLD, HIGH_THRESHOLD, TRIP_TOLERANCE = 0.84, 0.96, 0.010

# the largest move of VOUT over the last 100 ns under a forced code that counts as settled; the
# mismatch samples start from the nominal frozen-code VOUT and keep up to 0.9 mV of it at the release
HELD_DRIFT_MV = 2.0

# share of the dip that VOUT must have recovered by the end of a release run
TAKEOVER_RECOVERY = 0.5


def unsettled(run, start, stop):
    """Why the regulator has not settled between start and stop (the array code off zero, or VOUT
    moving by more than SETTLED_MV), or ""."""
    codes = measure.codes(run.wave, COUNT_PINS, run.clock_instants(start, stop), run.supply)
    if codes.any():
        return f"the array code is {measure.distinct(codes)} between {start * 1e9:g} and {stop * 1e9:g} ns"
    drift = measure.change_mv(run.wave, "v(vout)", start, stop, run.mark("period"))
    if abs(drift) > SETTLED_MV:
        return f"VOUT moves {drift:+.2f} mV between {start * 1e9:g} and {stop * 1e9:g} ns"
    return ""


def settled(run, start, stop):
    if reason := unsettled(run, start, stop):
        raise WaveformError(f"{reason}, so the regulator has not settled there")


def note_unsettled(run, start, stop, what):
    """Prints why a step did not start from a settled state; its figures stand, since a low flag or a
    moving code in a specified step is itself what the rows judge."""
    if reason := unsettled(run, start, stop):
        print(f"{what} does not start from a settled state: {reason}")


def function(run):
    settle = run.mark("settle")
    ends = [run.mark("t_up"), run.mark("t_down"), run.mark("t_end")]
    for end in ends:
        settled(run, end - settle, end)
    codes = measure.codes(run.wave, COUNT_PINS, run.clock_instants(0, ends[-1]), run.supply)
    return {"settled_error_mv": [measure.settled_error_mv(run.wave, "v(vout)", end - settle, end) for end in ends],
            "array_steps": [measure.changes(codes)]}


def step_events(run, phases):
    """Droop and overshoot of each up step and the down step 100 ns after it, the lowest VOUT of them
    all, and the low flags registered from each up step until its down step has settled."""
    before, window = run.mark("before"), run.mark("window")
    droops, overshoots, lowest, low_flags = [], [], [], 0
    for phase in range(phases):
        up, down = run.mark(f"up{phase}"), run.mark(f"down{phase}")
        note_unsettled(run, up - before, up, f"up step {phase}")
        reference = mean(run.wave, "v(vout)", up - before, up)
        droops.append(measure.droop_mv(run.wave, "v(vout)", up, up + window, reference))
        overshoots.append(measure.overshoot_mv(run.wave, "v(vout)", down, down + window, reference))
        lowest.append(float(numpy.min(run.wave.between(up, down + window)["v(vout)"])))
        low_flags += measure.flags_set(run.wave, "v(flag_lo)", run.clock_instants(up, down + window), run.supply)
    return droops, overshoots, min(lowest), low_flags


def step(run):
    droops, overshoots, _, low_flags = step_events(run, 4)
    # the long dwell at 2 mA: recovery after its up step, overshoot of its settled down step
    before, window = run.mark("before"), run.mark("window")
    up, down, settle = run.mark("up_long"), run.mark("down_long"), run.mark("settle")
    note_unsettled(run, up - before, up, "the long up step")
    reference = mean(run.wave, "v(vout)", up - before, up)
    droops.append(measure.droop_mv(run.wave, "v(vout)", up, up + window, reference))
    note_unsettled(run, down - settle, down, "the down step from 2 mA")
    level = mean(run.wave, "v(vout)", down - settle, down)
    overshoots.append(measure.overshoot_mv(run.wave, "v(vout)", down, down + window, level))
    low_flags += measure.flags_set(run.wave, "v(flag_lo)", run.clock_instants(up, down + window), run.supply)
    recovery = measure.recovery_ns(run.wave, "v(vout)", up, down, level, 0.015)
    for phase, (droop, overshoot) in enumerate(zip(droops, overshoots)):
        print(f"event {phase}: droop {droop:.1f} mV, overshoot {overshoot:.1f} mV")
    return {"droop_mv": [measure.worst(droops, "max")], "overshoot_mv": [measure.worst(overshoots, "max")],
            "recovery_ns": [recovery], "low_flags": [low_flags]}


def step_short(run):
    droops, overshoots, lowest, low_flags = step_events(run, 2)
    for phase, (droop, overshoot) in enumerate(zip(droops, overshoots)):
        print(f"event {phase}: droop {droop:.1f} mV, overshoot {overshoot:.1f} mV")

    # this sample's own low trip level, from the slow ramp at the end of the run
    start, stop = run.mark("ramp"), run.mark("ramp_end")
    trip, bound = trip_level(run, "v(flag_lo)", start, stop)
    if bound:
        raise WaveformError(f"the low flag is {'already set' if bound == 'start' else 'still clear'} at the ramp's "
                            f"{bound}, VOUT {trip:.4f} V, so the sample's trip level was not found")
    print(f"lowest VOUT of the steps {lowest:.4f} V, low trip level {trip:.4f} V")
    return {"droop_mv": [measure.worst(droops, "max")], "overshoot_mv": [measure.worst(overshoots, "max")],
            "low_flags": [low_flags], "margin_mv": [(lowest - trip) * 1e3], "low_trip_v": [trip]}


def ripple(run):
    start, stop = run.mark("window_start"), run.mark("window_stop")
    codes = measure.codes(run.wave, COUNT_PINS, run.clock_instants(start, stop), run.supply)
    return {"ripple_mvpp": [measure.peak_to_peak_mv(run.wave, "v(vout)", start, stop)],
            "code_max": [int(codes.max())]}


CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.S | re.M | re.I)


def operating_point(folder, deck="run.sp", timeout=300):
    """{node: volts} of the run's own deck at its DC operating point, by a second ngspice run with the
    deck's control block replaced by an op; the netlist and its seed are unchanged, so it is the same
    mismatch sample. A transient's initial conditions do not apply to an op."""
    folder = Path(folder)
    if not (folder / deck).is_file():
        raise WaveformError(f"{folder / deck}: no deck to take the operating point of")
    text = (folder / deck).read_text(errors="replace")
    if len(CONTROL.findall(text)) != 1:
        raise WaveformError(f"{folder / deck}: needs exactly one control block")
    op = ".control\nop\nprint v(vout) v(xdut.xanalog.xarray.x0.g)\n.endc"
    (folder / "op.sp").write_text(CONTROL.sub(lambda match: op, text))
    try:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WaveformError(f"{folder / 'op.sp'}: ngspice did not run: {error}") from None
    (folder / "op.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"^(v\([\w.]+\))\s*=\s*(\S+)", done.stdout, re.M))
    if done.returncode or len(found) != 2 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
        raise WaveformError(f"{folder / 'op.log'}: the operating point failed")
    return {name: float(value) for name, value in found.items()}


def not_taken_over(wave, start, stop, settled):
    """Why VOUT has not passed below its settled value and come back up from its lowest point by
    TAKEOVER_RECOVERY of the dip between start and stop, or ""."""
    part = wave.between(start, stop)
    vout = part["v(vout)"]
    below = numpy.flatnonzero(vout < settled)
    if not len(below):
        return (f"VOUT stays at least {(vout.min() - settled) * 1e3:.2f} mV above the analog loop's settled value "
                f"until {stop * 1e9:g} ns")
    lowest = below[0] + int(numpy.argmin(vout[below[0]:]))
    dip, rise = settled - vout[lowest], vout[-1] - vout[lowest]
    if rise <= TAKEOVER_RECOVERY * dip:
        return (f"VOUT has come back {rise * 1e3:.2f} mV of its {dip * 1e3:.2f} mV dip at {part.time[lowest] * 1e9:g} ns "
                f"when the run ends at {stop * 1e9:g} ns")
    return ""


def release(run):
    release, stop, period = run.mark("release"), run.mark("t_end"), run.mark("period")
    # the analog loop's own settled VOUT at the load, every unit off
    point = operating_point(run.folder)
    if point["v(xdut.xanalog.xarray.x0.g)"] < 0.9 * run.supply:
        raise WaveformError("an array unit is on at the operating point, so it is not the analog loop's own")
    settled = point["v(vout)"]
    print(f"the analog loop alone holds VOUT at {settled:.5f} V at the load")
    drift = measure.change_mv(run.wave, "v(vout)", release - 100e-9, release, period)
    print(f"VOUT under the forced code moved {drift:+.3f} mV over the last 100 ns before the release")
    if abs(drift) > HELD_DRIFT_MV:
        raise WaveformError(f"VOUT moved {drift:+.2f} mV over the last 100 ns under the forced code, "
                            "so the release does not start from a settled state")

    # samples whose registering edge comes after the release, led by the last forced one
    instants = run.clock_instants(release - period / 2, stop)
    codes = measure.codes(run.wave, COUNT_PINS, [instants[0] - period, *instants], run.supply)
    low = measure.logic_levels(run.wave.at("v(flag_lo)", instants), run.supply)
    high = measure.logic_levels(run.wave.at("v(flag_hi)", instants), run.supply)
    errors, moves = measure.follow_rule(codes, low, high, measure.Rule.after_override())
    print(f"codes after the release: {measure.distinct(codes)}")
    print(f"count pins against the controller's rule: {errors} departures; moves {moves}")

    if reason := not_taken_over(run.wave, release, stop, settled):
        raise WaveformError(f"{reason}, so the run ends before the analog loop has taken over from the array")

    figures = {"dip_mv": [measure.dip_below_mv(run.wave, "v(vout)", release, stop, settled)],
               "low_flags": [int(low.sum())], "array_steps": [measure.changes(codes)], "held_drift_mv": [drift]}
    window = run.mark("zero_window")
    if window > 0:
        tail = measure.codes(run.wave, COUNT_PINS, run.clock_instants(stop - window, stop), run.supply)
        figures["code_max"] = [int(tail.max())]
    return figures


def startup(run):
    ready = measure.crossing(run.wave, "v(vin)", 0.9 * run.supply, 0, rising=True)
    stop = run.wave.time[-1]
    final = run.wave["v(xdut.xanalog.vbn)"][-1]
    # the last value stands for the final one only if the bias has stopped moving by then
    moved = abs(final - run.wave.at("v(xdut.xanalog.vbn)", [stop - 200e-9])[0])
    if moved > 0.01 * abs(final):
        raise WaveformError(f"the bias still moves {moved * 1e3:.2f} mV over the last 200 ns, so it has not started up "
                            f"within the run")
    bias = measure.recovery_ns(run.wave, "v(xdut.xanalog.vbn)", ready, stop, final, 0.05 * abs(final))
    vout = measure.recovery_ns(run.wave, "v(vout)", ready, stop, measure.VOUT_TARGET, 0.030)
    return {"startup_us": [max(bias, vout) * 1e-3]}


def readback(run):
    errors = 0
    for index in range(int(run.mark("forced"))):
        code, instant = int(run.mark(f"code{index}")), run.mark(f"check{index}")
        expected = measure.forced_code(code)
        pins = int(measure.codes(run.wave, COUNT_PINS, [instant], run.supply)[0])
        units = int(measure.units_on(run.wave, GATES, [instant], run.supply)[0])
        print(f"forced {code}: count pins {pins}, array units on {units}, expected {expected}")
        errors += pins != expected or units != expected
    errors += not release_is_bumpless(run)
    return {"code_errors": [errors]}


def release_is_bumpless(run):
    """After override falls, the forced code holds for the hold time and then falls one unit at a time."""
    forced, start, stop = int(run.mark("release_code")), run.mark("release"), run.mark("release_end")
    codes = measure.codes(run.wave, COUNT_PINS, run.clock_instants(start, stop), run.supply)
    steps = numpy.diff(codes)
    bumpless = codes[0] == forced and codes[-1] == 0 and set(steps.tolist()) <= {0, -1}
    print(f"released {forced}: read {codes[0]} first, {codes[-1]} last, steps {sorted(set(steps.tolist()))}")
    return bool(bumpless)


def trip_level(run, pin, start, stop):
    """VOUT at the clock edge that decided the first flag registered on a ramp from start to stop, and
    None; or VOUT at the ramp's 'start' or 'end' and that word, where the flag is already set at its
    start or still clear at its end, so that the trip lies beyond the ramp."""
    delay, period = run.mark("clock_delay"), run.mark("period")
    if float(run.wave.at(pin, [start])[0]) > run.supply / 2:
        return float(run.wave.at("v(vout)", [start])[0]), "start"
    try:
        flip = measure.crossing(run.wave, pin, run.supply / 2, start, rising=True)
    except WaveformError:
        flip = None
    # the flag that the ramp's last decision sets is registered half a period later
    if flip is None or flip > stop + period:
        return float(run.wave.at("v(vout)", [stop])[0]), "end"
    decided = measure.decision_instant(flip, delay, period)
    if decided < start:
        return float(run.wave.at("v(vout)", [start])[0]), "start"
    return float(run.wave.at("v(vout)", [decided])[0]), None


def flags(run):
    period, stop = run.mark("period"), run.mark("t_end")
    found = {}
    for name, pin, threshold, ramp in (("low_trip_error_mv", "v(flag_lo)", LOW_THRESHOLD, "low_ramp"),
                                       ("high_trip_error_mv", "v(flag_hi)", HIGH_THRESHOLD, "high_ramp")):
        trip, bound = trip_level(run, pin, run.mark(ramp), run.mark(f"{ramp}_end"))
        if bound:
            # a flag that flips outside its ramp gives VOUT at that end, 15 to 20 mV from the threshold, as its figure
            print(f"{pin} is {'already set' if bound == 'start' else 'still clear'} at the ramp's {bound}, "
                  f"VOUT {trip:.4f} V: the trip lies beyond it")
        found[name] = [(trip - threshold) * 1e3]

    # each registered flag against VOUT at the edge that decided it and at the two edges before
    instants = run.clock_instants(0, stop)
    low = measure.logic_levels(run.wave.at("v(flag_lo)", instants), run.supply)
    high = measure.logic_levels(run.wave.at("v(flag_hi)", instants), run.supply)
    inside = numpy.ones(len(instants), dtype=bool)
    for edges in range(3):
        vout = run.wave.at("v(vout)", numpy.clip(instants - (0.9 + edges) * period, 0, None))
        inside &= measure.inside_band(vout, LOW_THRESHOLD + TRIP_TOLERANCE, HIGH_THRESHOLD - TRIP_TOLERANCE)
    found["inband_flags"] = [int(numpy.count_nonzero((low | high) & inside))]

    # the count pins against the controller's rule from the reset on, and each of its moves shown
    codes = measure.codes(run.wave, COUNT_PINS, [instants[0] - period, *instants], run.supply)
    errors, moves = measure.follow_rule(codes, low, high, measure.Rule())
    print(f"codes: {measure.distinct(codes)}; departures from the rule {errors}; moves {moves}")
    unshown = sum(max(0, 2 - count) for count in moves.values())
    if unshown:
        print(f"{unshown} moves of the rule were not shown, and each counts as an error")
    found["step_errors"] = [errors + unshown]
    return found


# ngspice falls back to a transient operating point when gmin and source stepping fail, and says so
# only in this note; the latches then start wherever that transient left them
TRANSIENT_OP = "Transient op started"


def iq(run):
    """Mean supply current over whole clock periods at no load, with the code at zero and both flags
    clear, from an operating point that ngspice found as such."""
    if TRANSIENT_OP in (run.folder / "run.log").read_text(errors="replace"):
        raise WaveformError("the operating point failed and ngspice took a transient one, so the "
                            "latches do not start from a defined state")
    start, stop, period = run.mark("window_start"), run.mark("window_stop"), run.mark("period")
    periods = (stop - start) / period
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise WaveformError(f"the window spans {periods:g} clock periods, not a whole number of them")

    instants = run.clock_instants(start, stop)
    codes = measure.codes(run.wave, COUNT_PINS, instants, run.supply)
    if codes.any():
        raise WaveformError(f"the array code is {measure.distinct(codes)} in the window, so the regulator is not idle")
    for pin in ("v(flag_lo)", "v(flag_hi)"):
        if measure.flags_set(run.wave, pin, instants, run.supply):
            raise WaveformError(f"{pin} is set in the window, so the regulator is not idle")
    vout = mean(run.wave, "v(vout)", start, stop)
    if abs(vout - measure.VOUT_TARGET) > 0.030:
        raise WaveformError(f"VOUT averages {vout:.4f} V in the window, not within 30 mV of {measure.VOUT_TARGET} V")

    # the source delivers current out of its positive node, which ngspice reads as negative
    current = -mean(run.wave, "i(vsupply)", start, stop)
    if current <= 0:
        raise WaveformError(f"the supply takes in {-current * 1e6:.3g} uA instead of delivering it")
    return {"iq_ua": [current * 1e6]}


BENCHES = {"function": function, "step": step, "ripple": ripple, "startup": startup, "readback": readback,
           "flags": flags, "step_short": step_short, "release": release, "iq": iq}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m ermquietrail.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[name](Run(folder, f"{name}.data"))
    except WaveformError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, values in figures.items():
        for value in values:
            print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
