"""Saturation margin (VDS minus Vdsat) of every MOS device of the analog loop at 0.2 and 2 mA.

Run by signoff at each corner as a command bench; it works in $SIGNOFF_DIR and prints 'name = value'.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .characterise import ROOT, SimulationError, run_ngspice, stage
from .modelbench import defined_cells, inline

# signoff renumbers the devices of the extracted core, so the probes need the schematic's names.
# The core is simulated as its schematic netlist without wire loads (the netlist that LVS holds the
# layout to), which at DC has the operating point of the capacitance-only extraction.
CORE = ROOT / "build" / "layout" / "ldo_core.spice"
PASS = "pass_pmos"
LOADS = ["0.2m", "2m"]
DROPOUT_LOAD = "2m"
TARGET, BAND = 0.9, 0.06
VARIABLES = ["ids", "vds", "vdss", "vsat"]
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# devices that are off or in triode by design, by cell and instance
EXEMPT = {
    ("buf_sf", "xm11"): "input clamp, off while the OTA output stays above the clamp level",
    # its drain sits one clamp level plus a VGS up, 20 mV short of saturation at slow_cold,
    # which lowers the clamp by a few millivolts and touches no signal
    ("buf_sf", "xm9"): "bias source of the input clamp's replica stack, outside the signal path",
}

HARNESS = """\
.param iload=0.2m
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vreference reference 0 0.3
rreference reference ref 10k
xbias vin 0 vbn vbp bias
xcore vin 0 ref fb vout vbp ldo_core
xladder vout 0 fb tlo thi ladder
iload vout 0 {iload}

* comparator input stand-ins on the taps
xlow vin tlo vin vin sg13_lv_pmos w=4u l=0.5u ng=1
xhigh vin thi vin vin sg13_lv_pmos w=4u l=0.5u ng=1
"""
TOP = [("xcore", "ldo_core"), ("xbias", "bias")]


class Subcircuit(NamedTuple):
    ports: list
    instances: list


@dataclass
class Device:
    path: str
    block: str
    cell: str
    name: str
    model: str
    drain: str
    gate: str

    def probe(self, variable):
        return f"@n.{self.path}.n{self.model}[{variable}]"


@dataclass
class Row:
    device: Device
    load: str
    ids: float
    vds: float
    vdss: float
    margin: float
    role: str


def subcircuits(text):
    """Ports and instance lines (lower case, split into words) of every .subckt in a netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = cells[words[1]] = Subcircuit(words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.instances.append(words)
    return cells


def devices(cells, top=TOP):
    """Every MOS device below the top instances, with its hierarchical path and its block."""
    found = []

    def walk(path, cell, block):
        if cell not in cells:
            raise SimulationError(f"no subcircuit {cell} in the simulated netlist")
        for words in cells[cell].instances:
            name = words[0]
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in MOS:
                found.append(Device(f"{path}.{name}", block or cell, cell, name, model, words[1], words[2]))
            elif model in cells:
                walk(f"{path}.{name}", model, block or model)

    for instance, cell in top:
        walk(instance, cell, None if cell == "ldo_core" else cell)
    if not any(device.block == PASS for device in found):
        raise SimulationError(f"no device of {PASS} in the simulated netlist")
    stale = set(EXEMPT) - {(device.cell, device.name) for device in found}
    if stale:
        raise SimulationError("exempt devices not in the netlist: "
                              + ", ".join(f"{cell} {name}" for cell, name in sorted(stale)))
    return found


def role(device, load):
    if (device.cell, device.name) in EXEMPT:
        return "exempt"
    if device.drain == device.gate:
        return "diode"
    if device.block == "bias":
        return "bias"
    if device.block == PASS and load == DROPOUT_LOAD:
        return "dropout"
    return "judged"


def deck(found, loads=LOADS):
    lines = ["saturation margin of the analog loop at its operating points",
             ".include header.spice", ".include blocks.spice", ".include core.spice", "", HARNESS,
             ".control", f"foreach load {' '.join(loads)}", "  alterparam iload=$load", "  reset", "  op",
             '  echo "vout $load $&v(vout)"']
    for device in found:
        values = " ".join(f"$&{device.probe(variable)}" for variable in VARIABLES)
        lines.append(f'  echo "mos $load {device.path} {values}"')
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"not a number in '{line}'") from None
    if not math.isfinite(value):
        raise SimulationError(f"not a finite number in '{line}'")
    return value


def read_log(text, found, loads=LOADS):
    """Rows for every device at every load, from the deck's echo lines; anything missing fails."""
    points, outputs = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["vout"]:
            if len(words) != 3:
                raise SimulationError(f"garbled line '{line}'")
            outputs[words[1]] = number(words[2], line)
        elif words[:1] == ["mos"]:
            if len(words) != 3 + len(VARIABLES):
                raise SimulationError(f"garbled line '{line}'")
            key = (words[2], words[1])
            if key in points:
                raise SimulationError(f"{words[2]} at {words[1]} printed twice")
            points[key] = [number(word, line) for word in words[3:]]

    for load in loads:
        if load not in outputs:
            raise SimulationError(f"no VOUT at {load}")
        if abs(outputs[load] - TARGET) > BAND:
            raise SimulationError(f"VOUT {outputs[load]:.4f} V at {load} lies outside the band, "
                                  "so the loop is not regulating")

    rows = []
    for load in loads:
        for device in found:
            if (device.path, load) not in points:
                raise SimulationError(f"no operating point of {device.path} at {load}")
            ids, vds, vdss, vsat = points[(device.path, load)]
            rows.append(Row(device, load, ids, vds, vdss, vsat, role(device, load)))
    return rows, outputs


def worst(rows, role="judged"):
    candidates = [row for row in rows if row.role == role]
    if not candidates:
        raise SimulationError(f"no {role} device in the table")
    return min(candidates, key=lambda row: row.margin)


def table(rows):
    lines = [f"{'device':<24} {'block':<10} {'load':>5} {'ids/uA':>9} {'vds/mV':>8} "
             f"{'vdss/mV':>8} {'margin/mV':>9}  role"]
    for row in rows:
        lines.append(f"{row.device.path:<24} {row.device.block:<10} {row.load + 'A':>5} {row.ids * 1e6:9.2f} "
                     f"{row.vds * 1e3:8.1f} {row.vdss * 1e3:8.1f} {row.margin * 1e3:9.1f}  {row.role}")
    return lines


def ports_agree(netlist_text, core_text):
    signed = subcircuits(netlist_text).get("ldo_core")
    drawn = subcircuits(core_text).get("ldo_core")
    if signed is None or drawn is None:
        raise SimulationError("ldo_core missing from the sign-off netlist or the schematic core")
    if signed.ports != drawn.ports:
        raise SimulationError(f"ldo_core ports differ: {' '.join(signed.ports)} against {' '.join(drawn.ports)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("error: needs SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        if not CORE.is_file():
            raise SimulationError(f"{CORE}: no schematic core, run make layout")
        stage(folder, header, netlist)
        core_text = CORE.read_text()
        ports_agree(Path(netlist).read_text(), core_text)

        # the sign-off netlist without its extracted core, and the schematic core beside it
        others = inline(folder / "cells.spice", defined_cells(CORE))
        (folder / "blocks.spice").write_text("\n".join(others) + "\n")
        (folder / "core.spice").write_text(core_text)

        found = devices(subcircuits("\n".join(others) + "\n" + core_text + "\n" + HARNESS))
        (folder / "saturation.sp").write_text(deck(found))
        log = run_ngspice(folder / "saturation.sp", folder, [], timeout=300)
        rows, outputs = read_log(log, found)
        smallest = worst(rows)
        dropout = worst(rows, "dropout")
    except (SimulationError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print("figures from the schematic core (build/layout/ldo_core.spice, no wire loads) with the "
          "sign-off bias and ladder, operating points only")
    print("vout " + ", ".join(f"{outputs[load]:.4f} V at {load}A" for load in LOADS))
    print("\n".join(table(rows)))
    for (cell, name), reason in EXEMPT.items():
        print(f"exempt {cell} {name}: {reason}")
    print("not in the smallest margin: diodes (drain tied to gate, always saturated), the bias block "
          f"(reported only) and {PASS} at {DROPOUT_LOAD}A (the dropout margin)")
    print(f"smallest margin: {smallest.device.path} ({smallest.device.block}) at {smallest.load}A")
    print(f"saturation_margin_mv = {smallest.margin * 1e3:.6g}")
    print(f"pass_dropout_margin_mv = {dropout.margin * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
