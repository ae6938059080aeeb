"""Supply current of the regulator by block, from the sign-off deck of the iq bench.

Each block's VIN is fed through a zero-volt source of its own, found by the block's cell or by the
devices' roles in the core and the comparators, and the parts must add back to the supply's current.
"""

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import SimulationError, run_ngspice
from .post import TRANSIENT_OP
from .waveform import WaveformError, mean, read

MOS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
TERMINALS = {"pmos": 4, "nmos": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}
TWO_TERMINALS = "rcvil"
TOLERANCE = 0.01

# the window of the iq bench, which the budget deck averages over as the bench does
MARKS = ["clock_delay", "period", "window_start", "window_stop"]


class BudgetError(ValueError):
    """A netlist that cannot be split as the budget needs, or a split that does not add up."""


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    line: int

    @property
    def kind(self):
        return MOS.get(self.model, self.model)

    @property
    def channel(self):
        if self.kind in ("pmos", "nmos"):
            return {self.nodes[0], self.nodes[2]}
        return set(self.nodes[:2])

    @property
    def gate(self):
        return self.nodes[1] if self.kind in ("pmos", "nmos") else None


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    end: int = 0


def logical_lines(text):
    """Lines with their continuations joined, each with the index of its first physical line."""
    joined = []
    for number, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise BudgetError(f"line {number + 1}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def parse(text):
    """{name: Subcircuit} with every element of each subcircuit."""
    cells, current = {}, None
    for number, line in logical_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None or len(words) < 3:
                raise BudgetError(f"line {number + 1}: a .subckt inside another or without ports")
            current = cells[words[1]] = Subcircuit(words[1], words[2:])
        elif words[0] == ".ends":
            if current is None:
                raise BudgetError(f"line {number + 1}: .ends with no .subckt")
            current.end, current = number, None
        elif current is not None and not words[0].startswith("."):
            current.devices.append(element(words, number))
    if current is not None:
        raise BudgetError(f"subcircuit {current.name} has no .ends")
    return cells


def element(words, number):
    name = words[0]
    if name[0] == "x":
        count = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if count < 3 or any("=" not in word for word in words[count:]):
            raise BudgetError(f"line {number + 1}: cannot read instance {' '.join(words)[:60]!r}")
        return Device(name, words[count - 1], words[1:count - 1], number)
    if name[0] == "m" and len(words) >= 6:
        return Device(name, words[5], words[1:5], number)
    if name[0] in TWO_TERMINALS and len(words) >= 3:
        return Device(name, name[0], words[1:3], number)
    raise BudgetError(f"line {number + 1}: cannot read element {' '.join(words)[:60]!r}")


def check_terminals(cells):
    for cell in cells.values():
        for device in cell.devices:
            if device.name[0] != "x":
                continue
            expected = len(cells[device.model].ports) if device.model in cells else TERMINALS.get(device.kind)
            if expected is None:
                raise BudgetError(f"{cell.name}: {device.name} is an instance of {device.model}, "
                                  "which is neither in the deck nor a known device")
            if len(device.nodes) != expected:
                raise BudgetError(f"{cell.name}: {device.name} has {len(device.nodes)} terminals, "
                                  f"{device.model} takes {expected}")


def port(cell, name):
    if name not in cell.ports:
        raise BudgetError(f"{cell.name} has no port {name.upper()}")
    return name


def powered(cell, supply):
    """Devices with a current path from the supply, leaving out dummies that sit wholly on it."""
    return [device for device in cell.devices
            if supply in device.channel and device.kind in ("pmos", "nmos", "rppd", "rhigh", "rsil")
            and device.channel != {supply}]


def sharing(devices, first, second):
    """Channel nets that a device gated by first and one gated by second have in common."""
    return ({net for device in devices if device.gate == first for net in device.channel}
            & {net for device in devices if device.gate == second for net in device.channel})


def core_roles(cell):
    """{role: devices} of the drawn core (OTA, buffer and pass device as one flat cell)."""
    vin, vss, vout = port(cell, "vin"), port(cell, "vss"), port(cell, "vout")
    ref, fb, vbp = port(cell, "ref"), port(cell, "fb"), port(cell, "vbp")
    mos = [device for device in cell.devices if device.kind in ("pmos", "nmos")]
    fed = powered(cell, vin)
    roles = {}

    roles["pass device"] = [device for device in fed if vout in device.channel]
    gates = {device.gate for device in roles["pass device"]}
    if len(gates) != 1:
        raise BudgetError(f"{cell.name}: the pass device has gates {sorted(gates)}, not one")
    gate = gates.pop()

    # ota: tail at the input pair's common source, cascodes above the fold, and the branches'
    # sources on the fold nodes (through a resistor too) and on the cascodes' drains
    tail = sharing(mos, ref, fb)
    pair = [device for device in mos if device.gate in (ref, fb)]
    fold = {net for device in pair for net in device.channel} - tail
    cascodes = [device for device in mos if device.channel & fold and not device.channel & (tail | {vss, vin})]
    resistors = [device for device in cell.devices if device.kind in ("rppd", "rhigh", "rsil")]
    # an extracted resistor comes in segments, so follow the chain to its far end
    beyond = set(fold)
    while True:
        grown = beyond | {net for device in resistors if device.channel & beyond for net in device.channel}
        if grown == beyond:
            break
        beyond = grown
    branches = ({net for device in cascodes for net in device.channel} | fold | beyond) - tail
    cascode_gates = {device.gate for device in cascodes}
    roles["OTA tail"] = [device for device in fed if device.channel & tail]
    roles["OTA cascode bias"] = [device for device in fed if device.channel & cascode_gates]
    roles["OTA folded branches"] = [device for device in fed if device.channel & branches]

    # buffer: standing current and shunt loop on the pass gate, clamp as an nmos follower from VIN
    roles["buffer standing current"] = [device for device in fed if gate in device.channel and device.gate == vbp]
    followers = [device for device in fed if device.kind == "nmos"]
    roles["buffer clamp"] = followers + [device for device in fed
                                         if device.channel & {follower.gate for follower in followers}]
    taken = {device.name for devices in roles.values() for device in devices}
    on_gate = [device for device in mos if gate in device.channel and device.name not in taken]
    roles["buffer diode and shunt loop"] = [
        device for device in fed if device.name not in taken
        and (gate in device.channel or device.gate == gate or device.channel & {other.gate for other in on_gate})]
    return roles


def comparator_roles(cell):
    """{role: devices} of a comparator: static preamplifier, clock inverter, and the latch with the rest."""
    vin, inp, inn, clock = port(cell, "vin"), port(cell, "inp"), port(cell, "inn"), port(cell, "clk")
    fed = powered(cell, vin)
    tail = sharing(cell.devices, inp, inn)
    roles = {"comparator preamplifiers": [device for device in fed if device.channel & tail],
             "comparator clock inverters": [device for device in fed if device.gate == clock]}
    taken = {device.name for devices in roles.values() for device in devices}
    roles["comparator latches"] = [device for device in fed if device.name not in taken]
    return roles


# blocks fed as a whole: (cell, its port, row); the rows from VOUT are within the pass device's current
WHOLE = [("bias", "vin", "bias"), ("clk_buf", "vin", "clk_buf"), ("array_bias", "vin", "array_bias from VIN"),
         ("pmos_array", "vin", "array units"), ("ldo_ctrl", "vin", "controller"),
         ("ladder", "vout", "ladder from VOUT"), ("array_bias", "vout", "array_bias from VOUT")]
ROLES = {"ldo_core": core_roles, "cmp_sa": comparator_roles}
FROM_VOUT = {"ladder from VOUT", "array_bias from VOUT"}

# rows in the order of the table
ROWS = ["bias", "OTA tail", "OTA folded branches", "OTA cascode bias", "buffer standing current",
        "buffer clamp", "buffer diode and shunt loop", "pass device", "ladder from VOUT",
        "array_bias from VOUT", "array_bias from VIN", "array units", "comparator preamplifiers",
        "comparator latches", "comparator clock inverters", "clk_buf", "controller"]


def slug(row):
    return re.sub(r"\W+", "_", row.lower()).strip("_")


def instance_paths(cells, text):
    """{cell: [instance paths]} from the top level of the deck down."""
    top = []
    inside = False
    for number, line in logical_lines(text):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside and words[0].startswith("x"):
            top.append(element(words, number))
    paths = {}

    def walk(devices, prefix):
        for device in devices:
            if device.model in cells:
                path = prefix + device.name
                paths.setdefault(device.model, []).append(path)
                walk(cells[device.model].devices, path + ".")
    walk(top, "")
    return paths


def split(text):
    """The deck with a zero-volt source in each block's supply, and {row: [current vectors]}."""
    cells = parse(text)
    check_terminals(cells)
    paths = instance_paths(cells, text)
    edits, inserts, probes = {}, {}, {}

    def feed(cell, device, index, row):
        """Moves terminal index of the device onto the row's own node, fed from the net it left."""
        nodes = edits.get(device.line, (device, list(device.nodes)))[1]
        net, node = nodes[index], f"{nodes[index]}_budget_{slug(row)}"
        nodes[index] = node
        edits[device.line] = (device, nodes)
        source = f"vbudget_{slug(row)} {net} {node} 0"
        if source not in inserts.setdefault(cell.end, []):
            inserts[cell.end].append(source)
            if not paths.get(cell.name):
                raise BudgetError(f"{cell.name} is not instantiated in the deck")
            probes.setdefault(row, []).extend(f"i(v.{path}.vbudget_{slug(row)})" for path in paths[cell.name])

    for name, make in ROLES.items():
        if name not in cells:
            raise BudgetError(f"the deck holds no subcircuit {name}")
        cell = cells[name]
        roles = make(cell)
        seen = {}
        for row, devices in roles.items():
            for device in devices:
                if seen.setdefault(device.name, row) != row:
                    raise BudgetError(f"{name}: {device.name} fits both the {seen[device.name]} and the {row}")
        for row, devices in roles.items():
            if not devices:
                raise BudgetError(f"{name}: no device found for the {row}")
            for device in devices:
                for index, net in enumerate(device.nodes):
                    if net == "vin":
                        feed(cell, device, index, row)
        taken = {device.name for devices in roles.values() for device in devices}
        left = [device.name for device in powered(cell, "vin") if device.name not in taken]
        if left:
            raise BudgetError(f"{name}: no role found for {', '.join(left)}, which draw from VIN")

    for name, supply, row in WHOLE:
        if name not in cells:
            raise BudgetError(f"the deck holds no subcircuit {name}")
        index = cells[name].ports.index(port(cells[name], supply))
        for cell in cells.values():
            for device in cell.devices:
                if device.model == name:
                    feed(cell, device, index, row)
        if not probes.get(row):
            raise BudgetError(f"the deck holds no instance of {name}")

    out = []
    for number, line in logical_lines(text):
        out += inserts.get(number, [])
        if number in edits:
            device, nodes = edits[number]
            words = line.split()
            line = " ".join([words[0], *nodes, *words[len(device.nodes) + 1:]])
        out.append(line)
    return "\n".join(out) + "\n", probes


CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.S | re.M | re.I)
NOOPITER = re.compile(r"(?<=\s)noopiter\b", re.I)
INCLUDE_CELLS = re.compile(r"^\.include\s+['\"]?cells\.spice['\"]?\s*$", re.M | re.I)


def operating_point(log):
    """{node: volts} of the initial transient solution that ngspice printed in a run's log."""
    lines = Path(log).read_text(errors="replace").splitlines() if Path(log).is_file() else []
    if "Initial Transient Solution" not in [line.strip() for line in lines]:
        raise BudgetError(f"{log}: no initial transient solution")
    start = [line.strip() for line in lines].index("Initial Transient Solution")
    found = {}
    for line in lines[start + 5:]:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            try:
                found[words[0].lower()] = float(words[1])
            except ValueError:
                raise BudgetError(f"{log}: not a voltage in {line.strip()!r}") from None
    if "vin" not in found:
        raise BudgetError(f"{log}: the initial transient solution has no node vin")
    return found


def budget_deck(run_folder):
    """The sign-off deck of one iq run with its cells written in, split by block."""
    deck, cells = run_folder / "run.sp", run_folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise BudgetError(f"{path}: missing, so there is no sign-off deck to split")
    text = deck.read_text(errors="replace")
    if len(INCLUDE_CELLS.findall(text)) != 1 or len(CONTROL.findall(text)) != 1:
        raise BudgetError(f"{deck}: needs one include of cells.spice and one control block")
    text = INCLUDE_CELLS.sub(lambda match: cells.read_text(errors="replace"), text)
    text, probes = split(text)

    # with its sources in place the deck found no operating point of its own at tt (gmin and source
    # stepping failed), so it starts from the iq run's, which only the first Newton attempt uses
    point = operating_point(run_folder / "run.log")
    text = NOOPITER.sub("", text)
    nodesets = [f".nodeset v({node})={volts:.9g}" for node, volts in point.items()]
    vectors = ["i(vsupply)"] + [vector for row in ROWS for vector in probes.get(row, [])]
    control = "\n".join([".control", "run", *(f"echo mark {name} $&{name}" for name in MARKS),
                         "set wr_singlescale", "set wr_vecnames", f"wrdata budget.data {' '.join(vectors)}", ".endc"])
    return CONTROL.sub(lambda match: "\n".join(nodesets) + "\n" + control, text), probes


def spiceinit(run_folder):
    for folder in run_folder.parents:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice" / ".spiceinit"
    raise BudgetError(f"{run_folder}: no spice/.spiceinit above it, which loads the kit's OSDI models")


def currents(folder, probes):
    """{row: (operating point, mean over the window)} in amperes, and the supply's own pair."""
    from .post import marks
    log = folder / "budget.log"
    if TRANSIENT_OP in log.read_text(errors="replace"):
        raise BudgetError(f"{log}: the operating point failed and ngspice took a transient one")
    found = marks(log)
    missing = [name for name in MARKS if name not in found]
    if missing:
        raise BudgetError(f"{log}: no mark {', '.join(missing)}")
    wave = read(folder / "budget.data")
    start, stop = found["window_start"], found["window_stop"]

    def pair(vectors):
        return (sum(float(wave[vector][0]) for vector in vectors),
                sum(mean(wave, vector, start, stop) for vector in vectors))
    supply = tuple(-value for value in pair(["i(vsupply)"]))
    return {row: pair(vectors) for row, vectors in probes.items()}, supply


def check_sum(parts, supply, corner):
    for index, state in enumerate(("at the operating point", "with the clock running")):
        for row, value in parts.items():
            if value[index] < -TOLERANCE * abs(supply[index]):
                raise BudgetError(f"{corner}: the {row} returns {-value[index] * 1e6:.2f} uA to its supply {state}")
        total = sum(value[index] for row, value in parts.items() if row not in FROM_VOUT)
        if supply[index] <= 0 or abs(total - supply[index]) > TOLERANCE * supply[index]:
            raise BudgetError(f"{corner}: the blocks draw {total * 1e6:.2f} uA {state}, but the supply delivers "
                              f"{supply[index] * 1e6:.2f} uA")


def check_run(supply, run_folder, corner):
    """The budget deck's mean supply current against the iq run's own, since both decks are one circuit."""
    from .post import marks
    found = marks(run_folder / "run.log")
    if "window_start" not in found or "window_stop" not in found:
        raise BudgetError(f"{run_folder / 'run.log'}: no window marks")
    figure = -mean(read(run_folder / "iq.data"), "i(vsupply)", found["window_start"], found["window_stop"])
    if abs(supply[1] - figure) > TOLERANCE * abs(figure):
        raise BudgetError(f"{corner}: the budget deck draws {supply[1] * 1e6:.2f} uA with the clock running, "
                          f"the iq run {figure * 1e6:.2f} uA")
    return figure


def measure_corner(run_folder, folder):
    text, probes = budget_deck(run_folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "budget.sp").write_text(text)
    shutil.copy(spiceinit(run_folder), folder / ".spiceinit")
    try:
        run_ngspice("budget.sp", folder, ["budget.data"], timeout=3600)
    except SimulationError as error:
        raise BudgetError(str(error)) from None
    parts, supply = currents(folder, probes)
    check_sum(parts, supply, run_folder.name)
    check_run(supply, run_folder, run_folder.name)
    return parts, supply


def table(results, index, title):
    """A list-table of the rows in uA, one column for each corner."""
    corners = list(results)
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Block"]
    lines += [f"     - {corner}" for corner in corners]
    for row in ROWS + ["sum of the blocks from VIN", "supply"]:
        values = []
        for corner in corners:
            parts, supply = results[corner]
            if row == "supply":
                values.append(supply[index])
            elif row.startswith("sum"):
                values.append(sum(value[index] for name, value in parts.items() if name not in FROM_VOUT))
            else:
                values.append(parts[row][index])
        lines.append(f"   * - {row}")
        lines += [f"     - {value * 1e6:.1f}" for value in values]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermquietrail.budget",
                                     description="supply current by block at each corner, from iq runs of signoff sim")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders of the iq bench, spec/iq/CORNER")
    parser.add_argument("-o", "--output", type=Path, required=True, help="reStructuredText tables")
    parser.add_argument("--work", type=Path, default=Path("build/budget"), help="folder for the budget decks")
    options = parser.parse_args(arguments)
    results = {}
    try:
        for run_folder in options.runs:
            corner = run_folder.name
            results[corner] = measure_corner(run_folder, options.work / corner)
            parts, supply = results[corner]
            print(f"{corner}: supply {supply[1] * 1e6:.1f} uA with the clock running, "
                  f"{supply[0] * 1e6:.1f} uA at the operating point")
    except (BudgetError, WaveformError) as error:
        print(f"error: budget: {error}", file=sys.stderr)
        return 1
    text = (table(results, 1, "Supply current by block with the clock running, no load (uA)") + "\n"
            + table(results, 0, "Supply current by block at the operating point, clock stopped, reset held (uA)"))
    options.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
