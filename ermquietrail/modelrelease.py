"""Release of a held forced code in the model, under the high flag's halving and under its unit steps.

    python3 -m ermquietrail.modelrelease CORNER=PARAMETERS.json ...

The parameters are those that the model bench wrote at each corner. Prints one row for each corner,
forced code and rule.
"""

import sys

from .model import ModelError, Parameters, Regulator

LOAD = 1e-3
HOLD = 1.0e-6
STOP = HOLD + 7e-6
RECORD = 1e-9
FORCED_CODE = 28
# the other forced code is this many times the load's unit count
LOAD_RATIO = 1.5
RULES = {"halving": True, "unit steps": False}
PACES = [2, 3, 5, 8, 12, 20]


def load_units(parameters, load=LOAD, ratio=LOAD_RATIO):
    """ratio times the number of units that carry the load at 0.9 V, rounded."""
    unit = Regulator(parameters).unit(0.9)
    if not unit > 0:
        raise ModelError(f"unit current at 0.9 V must be positive, not {unit!r}")
    return round(ratio * load / unit)


def samples(trace, start, stop, period, offset):
    """Indices of the trace records one record after each rising clock edge between start and stop."""
    step = trace.time[1] - trace.time[0]
    first = int((start - offset) // period) + 1
    last = int((stop - offset) // period)
    instants = [offset + index * period + step for index in range(first, last + 1)]
    return [round(instant / step) for instant in instants if instant <= trace.time[-1]]


def figures(trace, hold, period, clock_delay, threshold_low):
    """The release's figures from a trace that holds a forced code until hold: VOUT at the end of
    the hold and its drift over the last 100 ns, the dip below the settled VOUT (the mean of the
    last 500 ns), low flags sampled after the hold, the margin to the low threshold, and the time
    from the release to code zero."""
    stop = trace.time[-1]
    if len(trace.time) < 2 or stop < hold + 600e-9:
        raise ModelError(f"the trace ends at {stop * 1e6:.3f} us, too soon after the release at {hold * 1e6:.3f} us")

    def window(start, end):
        return [v for t, v in zip(trace.time, trace.vout) if start <= t <= end]

    held, settled, released = window(hold - 100e-9, hold), window(stop - 500e-9, stop), window(hold, stop)
    codes = [(t, c) for t, c in zip(trace.time, trace.code) if t >= hold]
    if codes[-1][1] != 0:
        raise ModelError(f"the released code is {codes[-1][1]} at the end of the run, not zero")
    zero = next(t for t, c in codes if c == 0)
    reference = sum(settled) / len(settled)
    return {"held_v": held[-1], "held_drift_mv": (max(held) - min(held)) * 1e3,
            "dip_mv": (reference - min(released)) * 1e3,
            "low_flags": sum(bool(trace.flag_low[index]) for index in samples(trace, hold, stop, period, clock_delay)),
            "margin_mv": (min(released) - threshold_low) * 1e3,
            "zero_us": (zero - hold) * 1e6}


def release(parameters, code, halve_after_hold, hold=HOLD, stop=STOP, pace=None):
    """Force code at LOAD until hold, then release it under one rule of the high flag."""
    if pace is not None:
        parameters = Parameters(**{**vars(parameters), "controller": {**parameters.controller, "p": pace}})
    regulator = Regulator(parameters, halve_after_hold=halve_after_hold)
    trace = regulator.run(lambda t: LOAD, stop, record=RECORD, forced=lambda t: code if t < hold else None)
    return figures(trace, hold, parameters.period, parameters.clock_delay, parameters.threshold_low)


def main(arguments):
    if not arguments or any("=" not in argument for argument in arguments):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    rows, paces = [], []
    try:
        for argument in arguments:
            corner, path = argument.split("=", 1)
            parameters = Parameters.load(path)
            parameters.check()
            codes = (FORCED_CODE, load_units(parameters))
            for code in codes:
                for rule, halving in RULES.items():
                    rows.append((corner, code, rule, release(parameters, code, halving)))
            for code in codes:
                paces.append((corner, code, [release(parameters, code, False, pace=pace) for pace in PACES]))
    except ModelError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"release of a forced code held {HOLD * 1e6:g} us at {LOAD * 1e3:g} mA, model")
    print(f"{'corner':<10} {'code':>4} {'rule':<11} {'held V':>7} {'drift mV':>8} {'dip mV':>7} "
          f"{'low flags':>9} {'margin mV':>9} {'zero us':>7}")
    for corner, code, rule, figures in rows:
        print(f"{corner:<10} {code:>4} {rule:<11} {figures['held_v']:>7.3f} {figures['held_drift_mv']:>8.2f} "
              f"{figures['dip_mv']:>7.1f} {figures['low_flags']:>9} {figures['margin_mv']:>9.1f} "
              f"{figures['zero_us']:>7.2f}")
    print()
    print("unit steps at other paces P: dip in mV / low flags")
    print(f"{'corner':<10} {'code':>4} " + " ".join(f"{'P=' + str(pace):>10}" for pace in PACES))
    for corner, code, results in paces:
        cells = " ".join(f"{found['dip_mv']:>6.1f}/{found['low_flags']:<3}" for found in results)
        print(f"{corner:<10} {code:>4} {cells}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
