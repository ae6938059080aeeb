"""Icarus reset test of the controller on the RTL, the synthesised and the routed netlist, printed as
'unknown_outputs = N'."""

import argparse
import os
import re
import sys
from pathlib import Path

from .controller import ROOT
from .logic import INCLUDE, BenchError, run_tool

BENCH = "tests/ctrl/ldo_ctrl_reset_tb.sv"
TOP = "ldo_ctrl_reset_tb"
RTL = ["rtl/ldo_ctrl.sv", "rtl/ldo_ctrl_clock_gate.sv"]
NETLIST = "build/ctrl/ldo_ctrl_syn.v"
ROUTED = "build/flow/results/ihp-sg13g2/ldo_ctrl/base/6_final.v"
WINDOWS = 5

PORT = re.compile(r"\s*(input|output)\s+\\?(\w+)(?:\[(\d+)\])?\s*;")
SUMMARY = re.compile(r"^(\d+) windows, (\d+) unknown outputs$", re.M)


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model}: no cell model")
    return models


def gate_view(netlist, path):
    """Writes the netlist as ldo_ctrl_cells under an ldo_ctrl of vector ports, so the bench binds either view."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no gate-level netlist (make ctrl)")
    text = netlist.read_text()
    if not re.search(r"^module ldo_ctrl\(", text, re.M):
        raise BenchError(f"{netlist}: no module ldo_ctrl")

    ports = {}
    for line in text.splitlines():
        match = PORT.fullmatch(line)
        if match:
            direction, name, bit = match.groups()
            bits = ports.setdefault(name, (direction, set()))[1]
            if bit is not None:
                bits.add(int(bit))

    declarations, connections = [], []
    for name, (direction, bits) in ports.items():
        if bits:
            declarations.append(f"    {direction} logic [{max(bits)}:0] {name}")
            connections += [f"      .\\{name}[{bit}] ({name}[{bit}])" for bit in sorted(bits)]
        else:
            declarations.append(f"    {direction} logic {name}")
            connections.append(f"      .{name}({name})")

    wrapper = ("module ldo_ctrl (\n" + ",\n".join(declarations) + "\n);\n\n"
               "  ldo_ctrl_cells cells (\n" + ",\n".join(connections) + "\n  );\n\nendmodule\n")
    path.write_text(re.sub(r"^module ldo_ctrl\(", "module ldo_ctrl_cells(", text, flags=re.M) + "\n" + wrapper)
    return path


def routed_view(netlist, sources):
    """The flow's final netlist, which has the RTL's vector ports, if it is newer than every source."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no routed netlist (make flow)")
    stale = [source.name for source in sources if source.stat().st_mtime > netlist.stat().st_mtime]
    if stale:
        raise BenchError(f"{netlist}: older than {', '.join(stale)} (make flow)")
    if not re.search(r"^module ldo_ctrl\s*\(", netlist.read_text(), re.M):
        raise BenchError(f"{netlist}: no module ldo_ctrl")
    return netlist


def run_view(name, sources, folder, root=ROOT):
    binary = folder / f"{TOP}_{name}.vvp"
    sources = [*map(str, sources), str(root / BENCH)]
    run_tool(["iverilog", "-g2012", "-I", str(root / INCLUDE), "-s", TOP, "-o", str(binary), *sources],
             f"iverilog ({name})")
    result = run_tool(["vvp", "-n", str(binary)], f"vvp ({name})")
    (folder / f"reset_{name}.log").write_text(result.stdout)

    summary = SUMMARY.search(result.stdout)
    if not summary or int(summary.group(1)) != WINDOWS:
        raise BenchError(f"vvp ({name}) ended without its {WINDOWS} windows:\n{result.stdout}")
    for line in result.stdout.splitlines():
        if line.startswith("window "):
            print(f"{name} {line}")
    return int(summary.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermquietrail.reset")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    parser.add_argument("--netlist", type=Path, default=ROOT / NETLIST)
    parser.add_argument("--routed", type=Path, default=ROOT / ROUTED)
    args = parser.parse_args(argv)

    try:
        args.folder.mkdir(parents=True, exist_ok=True)
        sources = [ROOT / source for source in RTL]
        rtl = run_view("rtl", sources, args.folder)
        gate = run_view("gate", [gate_view(args.netlist, args.folder / "ldo_ctrl_gate.v"), *cell_models()],
                        args.folder)
        routed = run_view("routed", [routed_view(args.routed, sources), *cell_models()], args.folder)
    except (BenchError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gate = {gate}")
    print(f"unknown_outputs_routed = {routed}")
    print(f"unknown_outputs = {rtl + gate + routed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
