"""Block simulations at one corner and the model parameters fitted to them."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from .controller import PARAMETERS, ctrl_params
from .model import Parameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LOADS = ["0.05m", "0.2m", "0.5m", "1m", "2m", "3m"]
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


class SimulationError(RuntimeError):
    """A simulation that failed or left no usable output."""


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, outputs, timeout=600):
    """Run one deck in folder with one thread; every name in outputs must then exist."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    errors = folder / (Path(deck).stem + ".err")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=stream,
                                stderr=error_stream, env=environment, timeout=timeout)
    text = log.read_text(errors="replace")
    failed = [line for line in (text + errors.read_text(errors="replace")).splitlines()
              if re.search(r"\berror\b|aborted|too small|singular matrix|unable to open", line, re.I)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise SimulationError(f"{log}: {detail}")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise SimulationError(f"{log}: the deck wrote no {name}")
    return text


def stage(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    spiceinit(folder)


def columns(path, count):
    """The numeric rows of a wrdata file, count columns each."""
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as failure:
        raise SimulationError(f"{path}: unreadable ({failure})") from None
    if data.shape[0] < 3 or data.shape[1] < count or not numpy.all(numpy.isfinite(data[:, :count])):
        raise SimulationError(f"{path}: expected rows of {count} finite numbers")
    return data[:, :count]


def branch_capacitors(netlist, node="nz"):
    """The kit capacitors of the OTA's R-C branch, as instance lines of the extracted core."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3] == "cap_cmim" and node in words[1:3]:
            sizes = " ".join(word for word in words[4:] if word.split("=")[0] in ("w", "l"))
            lines.append(sizes)
    if not lines:
        raise SimulationError(f"{netlist}: no cap_cmim on node {node}")
    return lines


def branch_deck(sizes):
    body = ["model characterisation: the capacitor of the OTA's R-C branch",
            ".include header.spice", "vbranch branch 0 dc 0.45 ac 1"]
    body += [f"xbranch{index} branch 0 cap_cmim {size}" for index, size in enumerate(sizes)]
    body += [".control", "set wr_singlescale", "set wr_vecnames", "ac lin 1 1meg 1meg",
             "let capacitance = -imag(i(vbranch))/(2*pi*frequency)", "wrdata branch.data capacitance",
             ".endc", ".end"]
    return "\n".join(body) + "\n"


def fit_ota(frequency, response, c1):
    """Gm, output conductance, node capacitance, branch resistor and delay of
    -Gm exp(-s delay) / (G0 + sCx + sC1/(1 + sR1C1)), weighted towards the loop's crossover band."""
    s = 2j * math.pi * frequency
    low = abs(response[0])
    slope = numpy.argmin(abs(numpy.abs(response) - low / 10))
    gm = abs(response[slope]) * 2 * math.pi * frequency[slope] * c1
    middle = (frequency > 1e6) & (frequency < 50e6)
    plateau = numpy.min(numpy.abs(response[middle]))
    weight = numpy.where((frequency > 2e6) & (frequency < 80e6), 3.0, 1.0)

    def model(logs):
        gm, g0, cx, r1, delay = numpy.exp(logs)
        return -gm * numpy.exp(-s * delay) / (g0 + s * cx + s * c1 / (1 + s * r1 * c1))

    def residual(logs):
        ratio = model(logs) / response
        return numpy.concatenate([weight * numpy.log(numpy.abs(ratio)), weight * numpy.angle(ratio)])

    logs = numpy.log([gm, gm / low, 0.03 * c1, plateau / gm, 0.3e-9])
    for _ in range(60):
        base = residual(logs)
        jacobian = numpy.empty((base.size, logs.size))
        for index in range(logs.size):
            moved = logs.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - base) / 1e-6
        update, *_ = numpy.linalg.lstsq(jacobian, -base, rcond=None)
        logs = logs + numpy.clip(update, -1, 1)
        if numpy.max(numpy.abs(update)) < 1e-7:
            break
    error = float(numpy.sqrt(numpy.mean(residual(logs) ** 2)))
    gm, g0, cx, r1, delay = (float(value) for value in numpy.exp(logs))
    return {"gm": gm, "g0": g0, "cx": cx, "r1": r1, "delay": delay, "fit_error": error}


def fit_lag(frequency, response):
    """Low-frequency gain and first-order time constant from the phase between 10 and 200 MHz."""
    gain = float(abs(response[0]))
    band = (frequency >= 10e6) & (frequency <= 200e6)
    omega = 2 * math.pi * frequency[band]
    lag = numpy.tan(-numpy.angle(response[band]))
    tau = float(numpy.sum(omega * lag) / numpy.sum(omega ** 2))
    if not tau > 0:
        raise SimulationError("the buffer's phase gives no positive time constant")
    return gain, tau


def fit_divider(frequency, response):
    """Dc ratio, ratio at 30 MHz and the pole between them of a ladder tap against VOUT."""
    magnitude = numpy.abs(response)
    dc, hf = float(magnitude[0]), float(numpy.interp(30e6, frequency, magnitude))
    share = (magnitude - dc) / (hf - dc)
    between = (share > 0.1) & (share < 0.9) & (frequency < 30e6)
    if not numpy.any(between) or abs(hf - dc) < 1e-4 * dc:
        return dc, dc, 1e12
    omega = 2 * math.pi * frequency[between]
    poles = omega * numpy.sqrt((magnitude[between] ** 2 - hf ** 2) / (dc ** 2 - magnitude[between] ** 2))
    return dc, hf, float(numpy.median(poles))


def crossing(time, values, level, after=0.0, rising=True):
    """First time after 'after' at which values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            return float(time[index - 1] + (time[index] - time[index - 1]) * before / (before - now))
    raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def characterise(folder, header, netlist, supply):
    """Run the block decks in folder and return the corner's Parameters and a summary of figures."""
    folder = Path(folder)
    stage(folder, header, netlist)
    for deck in ("blocks.sp", "switching.sp"):
        shutil.copyfile(DECKS / deck, folder / deck)
    (folder / "branch.sp").write_text(branch_deck(branch_capacitors(netlist)))

    log = run_ngspice(folder / "blocks.sp", folder,
                      [f"ac_{load}" for load in LOADS] + ["static_0.9", "static_0.84", "ladder.data",
                                                          "unit_dc.data", "noise.data"])
    run_ngspice(folder / "switching.sp", folder, ["switching.data"])
    run_ngspice(folder / "branch.sp", folder, ["branch.data"])
    c1 = float(numpy.loadtxt(folder / "branch.data", skiprows=1, ndmin=2)[0, 1])
    if not c1 > 0:
        raise SimulationError(f"{folder / 'branch.data'}: no capacitance")

    # operating points of the loop harness
    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "op" and words[1] in LOADS:
            points[words[1]] = [float(word) for word in words[2:]]
    if sorted(points) != sorted(LOADS):
        raise SimulationError(f"{folder / 'blocks.log'}: operating points missing for "
                              f"{', '.join(sorted(set(LOADS) - set(points)))}")

    # ota and buffer at each load
    fits = {}
    for load in LOADS:
        data = columns(folder / f"ac_{load}", 5)
        frequency = data[:, 0]
        ota = data[:, 1] + 1j * data[:, 2]
        buffer = data[:, 3] + 1j * data[:, 4]
        usable = frequency <= 300e6
        fit = fit_ota(frequency[usable], ota[usable], c1)
        fit["buffer_gain"], fit["buffer_tau"] = fit_lag(frequency, buffer)
        fit["pass"] = points[load][2]
        fits[load] = fit

    # static curves
    high = columns(folder / "static_0.9", 3)
    low = columns(folder / "static_0.84", 3)
    order = numpy.argsort(high[:, 1])
    ota_x, ota_error = high[order, 1], 0.3 - high[order, 0]
    keep = numpy.concatenate([[True], numpy.diff(ota_x) > 1e-6])
    ota_x, ota_error = ota_x[keep], ota_error[keep]
    start = max(high[:, 1].min(), low[:, 1].min())
    stop = min(high[:, 1].max(), low[:, 1].max())
    pass_x = numpy.linspace(start, stop, 200)
    pass_high = numpy.interp(pass_x, *zip(*sorted(zip(high[:, 1], high[:, 2]))))
    pass_low = numpy.interp(pass_x, *zip(*sorted(zip(low[:, 1], low[:, 2]))))

    # ladder, thresholds and output bank
    ladder = columns(folder / "ladder.data", 6)
    frequency = ladder[:, 0]
    feedback = fit_divider(frequency, ladder[:, 1] + 1j * ladder[:, 2])
    tap_low = fit_divider(frequency, ladder[:, 3])
    tap_high = fit_divider(frequency, ladder[:, 4])
    low_ratio = tap_low[0]
    c_out = float(numpy.interp(1e6, frequency, ladder[:, 5]))
    vout, _, drain, _ = points["0.2m"]
    ladder_conductance = (drain - 0.2e-3) / vout

    # array unit
    unit = columns(folder / "unit_dc.data", 2)
    switching = columns(folder / "switching.data", 5)
    time = switching[:, 0]
    enable_at = crossing(time, switching[:, 1], supply / 2, 0.5e-9)
    current = switching[:, 2]
    on_current = float(numpy.interp(enable_at + 8e-9, time, current))
    unit_delay = crossing(time, current, on_current / 2, enable_at) - enable_at
    clock_at = crossing(time, switching[:, 3], supply / 2, 40e-9)
    comparator_delay = crossing(time, switching[:, 4], supply / 2, clock_at) - clock_at

    # comparator noise: the preamplifier's output noise referred to its input by its low-frequency gain
    noise = columns(folder / "noise.data", 3)
    response = numpy.sqrt(noise[:, 1] / noise[:, 2])
    gain = float(response[0])
    comparator_tau = 1 / (2 * math.pi * crossing(noise[:, 0], -response, -gain / math.sqrt(2)))
    totals = re.search(r"^noise (\S+) (\S+)$", log, re.M)
    if not totals:
        raise SimulationError(f"{folder / 'blocks.log'}: no noise totals")
    comparator_noise = float(totals.group(2)) / gain / low_ratio

    used = [fits[load] for load in ("0.2m", "0.5m", "1m", "2m")]
    rules = ctrl_params()
    parameters = Parameters(
        reference=0.3,
        gm=float(numpy.mean([fit["gm"] for fit in used])),
        cx=float(numpy.mean([fit["cx"] for fit in used])),
        r1=float(numpy.mean([fit["r1"] for fit in used])),
        ota_delay=float(numpy.mean([fit["delay"] for fit in used])),
        c1=c1,
        ota_x=[float(value) for value in ota_x],
        ota_error=[float(value) for value in ota_error],
        pass_x=[float(value) for value in pass_x],
        pass_current_high=[float(value) for value in pass_high],
        pass_current_low=[float(value) for value in pass_low],
        pass_vout_high=0.9,
        pass_vout_low=0.84,
        buffer_current=[fits[load]["pass"] for load in LOADS],
        buffer_tau=[fits[load]["buffer_tau"] for load in LOADS],
        feedback=list(feedback),
        tap_low=list(tap_low),
        tap_high=list(tap_high),
        ladder_conductance=ladder_conductance,
        comparator_noise=comparator_noise,
        comparator_delay=comparator_delay,
        comparator_tau=comparator_tau,
        c_out=c_out,
        unit_vout=[float(value) for value in unit[:, 0]],
        unit_current=[float(value) for value in unit[:, 1]],
        unit_delay=unit_delay,
        controller={name.lower(): value for name, value in rules.items() if name in PARAMETERS},
    )
    parameters.check()
    return parameters, fits
