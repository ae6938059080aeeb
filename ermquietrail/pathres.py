"""Wire resistance of the load path in an extracted netlist with wire resistance (parasitics = "rc").

The load device is every MOS finger whose drain lies on the output net and whose source lies on the
supply net. The figure for a net is the drop from its port to the fingers' terminals per ampere, with
the current shared equally by the fingers, which is how the device sees it.

    python3 -m ermquietrail.pathres build/extracted/ldo_core.spice [--supply VIN] [--output VOUT]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PathError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise PathError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(text):
    """Resistors (a, b, ohms) and MOS fingers (drain, gate, source) of a flat netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PathError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    resistors, fingers = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "r":
            if len(words) < 4:
                raise PathError(f"resistor without a value: {line}")
            resistors.append((words[1], words[2], value(words[3])))
        elif kind == "x" and any(word.endswith(("_pmos", "_nmos")) for word in words):
            if len(words) < 6:
                raise PathError(f"transistor with too few terminals: {line}")
            fingers.append(tuple(words[1:4]))
    return resistors, fingers


def on(node, net):
    return node == net or node.startswith(net + "__")


def resistance(resistors, port, terminals):
    """Mean drop from port to terminals per ampere, the current shared equally by the terminals."""
    net = [r for r in resistors if on(r[0], port) and on(r[1], port)]
    if not net:
        raise PathError(f"no wire resistance on {port}: extract with parasitics = \"rc\"")
    nodes = sorted({r[0] for r in net} | {r[1] for r in net} | set(terminals) | {port})
    index = {node: n for n, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in net:
        if ohms <= 0:
            raise PathError(f"resistor of {ohms} Ohm between {a} and {b}")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    current = numpy.zeros(len(nodes))
    for node in terminals:
        current[index[node]] += 1 / len(terminals)

    # the port is the reference node
    keep = [n for n in range(len(nodes)) if n != index[port]]
    reduced = conductance[numpy.ix_(keep, keep)]
    if numpy.linalg.matrix_rank(reduced) < len(keep):
        raise PathError(f"a terminal on {port} has no resistive path to the port")
    voltage = numpy.zeros(len(nodes))
    voltage[keep] = numpy.linalg.solve(reduced, current[keep])
    return sum(voltage[index[node]] for node in terminals) / len(terminals)


def load_path(text, supply="VIN", output="VOUT"):
    resistors, fingers = read(text)
    load = [(d, s) for d, g, s in fingers if on(d, output) and on(s, supply)]
    load += [(s, d) for d, g, s in fingers if on(s, output) and on(d, supply)]
    if not load:
        raise PathError(f"no transistor between {supply} and {output}")
    return {
        supply: resistance(resistors, supply, [s for d, s in load]),
        output: resistance(resistors, output, [d for d, s in load]),
        "fingers": len(load),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--supply", default="VIN")
    parser.add_argument("--output", default="VOUT")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        if not path.is_file():
            raise PathError(f"{path}: no such netlist")
        figures = load_path(path.read_text(), args.supply, args.output)
    except PathError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"load path: {figures['fingers']} fingers")
    print(f"{args.supply.lower()}_path_ohm = {figures[args.supply]:.4g}")
    print(f"{args.output.lower()}_path_ohm = {figures[args.output]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
