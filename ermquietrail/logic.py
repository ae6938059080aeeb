"""Seeded random and directed replay of the controller RTL in Icarus against Controller and closed forms
of the rule, printed as 'failures = N'."""

import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from .controller import CODE_IN_MAX, CODE_MAX, PARAMETERS, ROOT, RTL, Controller, ctrl_params

# pinned here, so that a changed RTL default is a failure rather than a new reference
PINNED = {"S0": 4, "SMAX": 16, "D": 8, "R": 11, "W": 1, "P": 5}

SEEDS = (11, 23, 37, 41)
CYCLES = 5000
SHOWN = 8

SOURCES = ["rtl/ldo_ctrl.sv", "rtl/ldo_ctrl_clock_gate.sv", "tests/ctrl/ldo_ctrl_replay_tb.sv"]
INCLUDE = "tests/ctrl"
TOP = "ldo_ctrl_replay_tb"

RESPONSE_LINE = re.compile(r"([0-9a-fxz]{2}) ([0-9a-fxz]{16}) ([01xz]) ([01xz]) (\d+)")
OUTPUTS = ("COUNT", "EN", "FLAG_LO", "FLAG_HI", "gated_clk")


class BenchError(Exception):
    pass


# stimulus

def forced_code(rng):
    return rng.choice([rng.randint(0, CODE_MAX), rng.randint(CODE_MAX + 1, CODE_IN_MAX),
                       rng.choice([0, 1, CODE_MAX - 1, CODE_MAX, CODE_MAX + 1, CODE_IN_MAX])])


def stimulus(seed, cycles):
    """Rows of (RST_N, FLAG_LO_IN, FLAG_HI_IN, OVERRIDE, CODE_IN), one a cycle, in runs as the
    comparators give them: long quiet stretches, short droops and overshoots, chatter at a threshold."""
    rng = random.Random(seed)
    rows = [(0, 0, 0, 0, 0)] * rng.randint(1, 4)
    kinds = ["quiet", "low", "high", "chatter", "both", "override", "reset"]
    weights = [30, 25, 15, 10, 2, 12, 4]

    while len(rows) < cycles:
        kind = rng.choices(kinds, weights)[0]
        stray = rng.randint(0, CODE_IN_MAX) if rng.random() < 0.3 else 0

        if kind == "quiet":
            length = rng.choice([rng.randint(1, 12), rng.randint(8, 80), rng.randint(100, 800)])
            rows += [(1, 0, 0, 0, stray)] * length
        elif kind == "low":
            rows += [(1, 1, 0, 0, stray)] * rng.randint(1, 14)
        elif kind == "high":
            rows += [(1, 0, 1, 0, stray)] * rng.choice([rng.randint(1, 8), rng.randint(10, 60)])
        elif kind == "chatter":
            for _ in range(rng.randint(2, 8)):
                flags = rng.choice([(1, 0), (0, 1), (0, 0)])
                rows += [(1, *flags, 0, stray)] * rng.randint(1, 3)
        elif kind == "both":
            rows += [(1, 1, 1, 0, stray)] * rng.randint(1, 3)
        elif kind == "override":
            code = forced_code(rng)
            moving = rng.random() < 0.4
            for _ in range(rng.randint(1, 40)):
                if moving:
                    code = forced_code(rng)
                rows.append((1, rng.random() < 0.2, rng.random() < 0.1, 1, code))
        else:
            for _ in range(rng.randint(1, 4)):
                rows.append((0, rng.random() < 0.3, rng.random() < 0.2, rng.random() < 0.2, stray))

    return [tuple(int(value) for value in row) for row in rows[:cycles]]


# directed sequences, each checked against closed forms of the rule

def unit_steps(start, count, pace):
    """Codes under a high flag after a hold: one unit at the first sample, then one every pace samples."""
    return [max(start - 1 - index // pace, 0) for index in range(count)]


def halvings(start, count, wait, waiting):
    """Codes under a high flag after step-ups: halved once the wait has run out, then every wait + 1
    samples; waiting is the part of the wait still left from the last step-up."""
    codes = []
    for index in range(count):
        done = 0 if index < waiting else (index - waiting) // (wait + 1) + 1
        codes.append(start >> done)
    return codes


def directed(params=PINNED):
    """[(name, rows, expected)], expected holding the rule's code for each row or None where unchecked."""
    s0, d, w, p = params["S0"], params["D"], params["W"], params["P"]
    quiet, low, high = (1, 0, 0, 0, 0), (1, 1, 0, 0, 0), (1, 0, 1, 0, 0)
    # two cycles of reset and two more while the synchroniser releases
    start = [(0, 0, 0, 0, 0)] * 2 + [quiet] * 2
    climbed = [s0, s0, 3 * s0, 3 * s0, 7 * s0]
    cases = []

    for code_in in (28, 7, 100):
        forced = min(code_in, CODE_MAX)
        count = forced * p + 10
        rows = start + [(1, 0, 0, 1, code_in)] * 100 + [high] * count + [quiet] * (d + 4)
        expected = [0] * 4 + [forced] * 100 + unit_steps(forced, count, p) + [0] * (d + 4)
        cases.append((f"override {code_in} held, released into the high flag", rows, expected))

    rows = start + [low] * 5 + [high] * 12
    expected = [0] * 4 + climbed + halvings(climbed[-1], 12, w, w)
    cases.append(("high flag right after step-ups", rows, expected))

    gap = d - 2
    rows = start + [low] * 5 + [quiet] * gap + [high] * 12
    expected = [0] * 4 + climbed + [climbed[-1]] * gap + halvings(climbed[-1], 12, w, 0)
    cases.append(("high flag within the hold after step-ups", rows, expected))

    top = climbed[-1]
    count = (top - 1) * p + 10
    rows = start + [low] * 5 + [quiet] * (d + 3) + [high] * count
    expected = [0] * 4 + climbed + [top] * d + [top - 1] * 3 + unit_steps(top - 1, count, p)
    cases.append(("high flag after the hold has run out", rows, expected))

    # a gap in the flag shorter than the pace keeps the steps P apart
    rows = start + [low] * 5 + [quiet] * (d + 1) + [high] + [quiet] * (p - 3) + [high] * (2 * p + 1)
    steps = unit_steps(top - 1, 3 * p - 1, p)
    expected = [0] * 4 + climbed + [top] * d + [top - 1] + steps
    cases.append(("a short gap in the high flag after the hold", rows, expected))

    # a step-up after the release has begun sets halving again
    rows = start + [low] + [quiet] * (d + 1) + [low] + [high] * 6
    expected = [0] * 4 + [s0] + [s0] * d + [s0 - 1] + [2 * s0 - 1] + halvings(2 * s0 - 1, 6, w, w)
    cases.append(("high flag after a step-up from a released code", rows, expected))

    for name, rows, expected in cases:
        if len(rows) != len(expected):
            raise BenchError(f"directed sequence '{name}': {len(rows)} rows for {len(expected)} codes")
    return cases


def rule_failures(name, expected, responses):
    """Rows whose COUNT departs from the rule's code, as (name, row, simulated, expected)."""
    return [(name, row, response[0], want) for row, (want, response) in enumerate(zip(expected, responses))
            if want is not None and response[0] != want]


def pinned_failures(path=RTL, pinned=PINNED):
    """Parameters whose RTL default departs from the pinned value, as (name, RTL, pinned)."""
    found = ctrl_params(path)
    return [(name, found[name], pinned[name]) for name in PARAMETERS if found[name] != pinned[name]]


def read_stimulus(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        rst_n, lo, hi, override, code = line.split()
        rows.append((int(rst_n), int(lo), int(hi), int(override), int(code, 16)))
    return rows


def write_stimulus(path, rows):
    path.write_text("".join(f"{rst_n} {lo} {hi} {override} {code:02x}\n"
                            for rst_n, lo, hi, override, code in rows))


# simulation

def run_tool(command, what, timeout=120):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result


def simulate(folder, stimulus_paths, root=ROOT):
    binary = folder / f"{TOP}.vvp"
    sources = [str(root / source) for source in SOURCES]
    run_tool(["iverilog", "-g2012", "-I", str(root / INCLUDE), "-s", TOP, "-o", str(binary), *sources], "iverilog")
    responses = []
    for path in stimulus_paths:
        response = path.with_suffix(".out")
        response.unlink(missing_ok=True)
        result = run_tool(["vvp", "-n", str(binary), f"+stimulus={path}", f"+response={response}"],
                          f"vvp {path.name}")
        if "replayed" not in result.stdout:
            raise BenchError(f"vvp {path.name} ended early:\n{result.stdout}{result.stderr}")
        responses.append(response)
    return responses


# comparison

def value(text):
    """An integer, or None for a field with X or Z bits."""
    return None if re.search("[xz]", text) else int(text, 16)


def read_response(path, cycles):
    """[(COUNT, EN, FLAG_LO, FLAG_HI, gated clock edges)] of a response file, None where unknown."""
    if not path.is_file():
        raise BenchError(f"{path}: no response file")
    lines = path.read_text().splitlines()
    if len(lines) != cycles:
        raise BenchError(f"{path}: {len(lines)} cycles for {cycles} of stimulus")
    rows = []
    for number, line in enumerate(lines, 1):
        match = RESPONSE_LINE.fullmatch(line.strip().lower())
        if not match:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}")
        rows.append(tuple(value(field) for field in match.groups()[:4]) + (int(match.group(5)),))
    return rows


def compare(rows, responses, controller):
    """Mismatches as (cycle, output, simulated, expected), and the cycles the gate must stay closed."""
    mismatches = []
    closed = 0
    stages = 0
    controller.reset()

    for cycle, ((rst_n, lo, hi, override, code_in), response) in enumerate(zip(rows, responses)):
        if not rst_n:
            controller.reset()
            stages = 0
        awake = bool(lo or hi or override) or not controller.settled
        closed += not awake

        # RST_N is released through two stages on the falling edge
        if rst_n:
            if stages == 2:
                controller.clock(lo, hi, override, code_in)
            stages = min(stages + 1, 2)

        expected = (controller.code, controller.en, int(controller.flag_lo), int(controller.flag_hi), int(awake))
        for output, got, want in zip(OUTPUTS, response, expected):
            if got != want:
                mismatches.append((cycle, output, got, want))

    return mismatches, closed


def shown(number, output):
    if number is None:
        return "x"
    return f"{number:016x}" if output == "EN" else str(number)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermquietrail.logic")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    args = parser.parse_args(argv)

    try:
        args.folder.mkdir(parents=True, exist_ok=True)
        sequences = {seed: stimulus(seed, args.cycles) for seed in args.seeds}
        cases = directed()
        sequences["directed"] = [row for _, rows, _ in cases for row in rows]
        paths = []
        for seed, rows in sequences.items():
            name = "logic_directed.stim" if seed == "directed" else f"logic_seed{seed}.stim"
            paths.append(args.folder / name)
            write_stimulus(paths[-1], rows)

        response_paths = simulate(args.folder, paths)

        failures, cycles, closed, responses = [], {}, 0, {}
        controller = Controller.from_params(PINNED)
        for (seed, rows), path in zip(sequences.items(), response_paths):
            responses[seed] = read_response(path, len(rows))
            mismatches, seed_closed = compare(rows, responses[seed], controller)
            failures += [f"seed {seed} cycle {cycle}: {output} {shown(got, output)}, model {shown(want, output)}"
                         for cycle, output, got, want in mismatches]
            cycles[seed] = len(rows)
            closed += seed_closed

        checked, first = 0, 0
        for name, rows, expected in cases:
            found = rule_failures(name, expected, responses["directed"][first:first + len(rows)])
            failures += [f"{name}, row {row}: COUNT {shown(got, 'COUNT')}, rule {want}" for name, row, got, want in found]
            checked += sum(want is not None for want in expected)
            first += len(rows)

        failures += [f"parameter {name}: RTL {value}, pinned {pinned}" for name, value, pinned in pinned_failures()]
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failures[:SHOWN]:
        print(line)
    print(f"logic_cycles = {sum(count for seed, count in cycles.items() if seed != 'directed')}")
    print(f"directed_cycles = {cycles['directed']}")
    print(f"directed_codes_checked = {checked}")
    print(f"gate_closed_cycles = {closed}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
