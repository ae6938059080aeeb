"""Shares of the output noise by block, from the noise densities that the noise bench writes.

The deck writes ngspice's noise1 plot as an ASCII raw file; each device's density at VOUT is integrated
over the band and summed into its block. The shares are printed as text, not as figures.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy

from .waveform import WaveformError

# first match wins; names are ngspice's, with the device letter and the subcircuit path
GROUPS = [
    ("ota input pair", r"\.xota\.xm[23]\."),
    ("ota sinks and mirror", r"\.xota\.xm[4589]\."),
    ("ota, other", r"\.xota\."),
    ("buffer", r"\.xbuf\."),
    ("pass device", r"\.xpass\."),
    ("drawn core, extracted", r"\.xcore\."),
    ("fb divider", r"\.xladder\.xr[fb]\["),
    ("threshold string", r"\.xladder\."),
    ("vref filter and source", r"\.xrota\.|rreference"),
    ("bias", r"\.xbias\."),
]


def read_raw(path):
    """Names and values (points by variables) of an ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no noise densities")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = numpy.array([float(word.split(",")[0]) for index, word in enumerate(values)
                             if index % (count + 1)], dtype=float).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise WaveformError(f"{path}: not an ASCII raw file of {error}") from None
    return names, table


def shares(names, table):
    """(total in uVrms, [(group, uVrms, percent)]) from the onoise densities of each device."""
    frequency = table[:, names.index("frequency")]
    power = lambda column: float(numpy.trapezoid(table[:, column] ** 2, frequency))
    if "onoise_spectrum" not in names:
        raise WaveformError("the noise plot has no onoise_spectrum")
    total = power(names.index("onoise_spectrum"))
    devices = {name[len("onoise_"):]: column for column, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    # a device's total, not each of its generators: drop names that extend another device's name
    leaves = [name for name in devices
              if not any("_".join(name.split("_")[:cut]) in devices for cut in range(1, name.count("_") + 1))]
    found = defaultdict(float)
    for name in leaves:
        group = next((label for label, pattern in GROUPS if re.search(pattern, name)), "other")
        found[group] += power(devices[name])
    counted = sum(found.values())
    if total <= 0 or abs(counted - total) > 0.02 * total:
        raise WaveformError(f"device noise adds to {counted ** 0.5 * 1e6:.1f} uVrms against a total of "
                            f"{total ** 0.5 * 1e6:.1f} uVrms")
    ranked = sorted(found.items(), key=lambda item: -item[1])
    return total ** 0.5 * 1e6, [(group, value ** 0.5 * 1e6, 100 * value / total) for group, value in ranked]


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        total, groups = shares(*read_raw(folder / "noise1.raw"))
    except WaveformError as error:
        print(f"error: noise shares: {error}", file=sys.stderr)
        return 1
    print(f"output noise {total:.1f} uVrms, 10 Hz to 100 kHz, by block:")
    for group, value, percent in groups:
        print(f"  {group:24s} {value:6.1f} uVrms {percent:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
