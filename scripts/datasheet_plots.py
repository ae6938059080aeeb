"""Datasheet curves of the regulator, drawn from one sign-off run folder."""

# the PNGs in doc/plots are drawn by this script from the folder of one whole sign-off run of the
# regulator (signoff run signoff/hybrid_ldo.toml), and never from runs of different commits

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ermquietrail import noise, post, waveform
from ermquietrail.waveform import WaveformError

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:orange", "fast_hot": "tab:red"}
LOADS = {"0.2m": "0.2 mA", "2m": "2 mA"}
DPI = 90
SIZE = (600 / DPI, 400 / DPI)


# benches whose corner runs carry a parameter in their name draw one value of it
RUN_NAMES = {"release": "{corner}_code_28"}


def corner_runs(root, bench):
    """[(corner, folder)] of a bench's corner runs, in corner order, mismatch samples left out."""
    folder = root / "spec" / bench
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no runs of the {bench} bench")
    if bench in RUN_NAMES:
        runs = [(corner, folder / RUN_NAMES[bench].format(corner=corner)) for corner in CORNERS
                if (folder / RUN_NAMES[bench].format(corner=corner)).is_dir()]
    else:
        runs = [(corner, run) for corner in CORNERS for run in sorted(folder.glob(f"{corner}*"))
                if run.name == corner or run.name.startswith(f"{corner}_vdd_")]
    if not runs:
        raise WaveformError(f"{folder}: no run at {', '.join(CORNERS)}")
    return runs


def label(run):
    corner, _, vdd = run.name.partition("_vdd_")
    return f"{corner}, VIN {vdd} V" if vdd else corner


def marks(run, *names):
    found = post.marks(run / "run.log")
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{run / 'run.log'}: the deck echoed no mark {', '.join(missing)}")
    return [found[name] for name in names]


def figure(rows=1, columns=1, **options):
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(fig, path, root, runs):
    """Writes the figure with a footer that names the run folder and its corner runs."""
    bench = runs[0][1].parent.name
    fig.text(0.01, 0.01, f"{root}, spec/{bench}: {', '.join(run.name for _, run in runs)}",
             fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    return path


def step(root, runs, out):
    curves = []
    for corner, run in runs:
        wave = waveform.read(run / "step.data")
        before, settle, up, down = marks(run, "before", "settle", "up_long", "down_long")
        # the run ends 100 ns after the settled down step, where its overshoot is decided
        curves.append((corner, run, [(edge, wave.between(edge - before, min(edge + settle, wave.time[-1])))
                                     for edge in (up, down)]))

    fig, axes = figure(1, 2, sharey=True)
    for corner, run, parts in curves:
        for axis, (edge, part) in zip(axes, parts):
            axis.plot((part.time - edge) * 1e9, part["v(vout)"], color=COLOURS[corner], label=label(run))
    axes[0].set_title("0.2 to 2 mA, 1 ns edge", fontsize=10)
    axes[1].set_title("2 to 0.2 mA, settled", fontsize=10)
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time from the step (ns)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    fig.suptitle("Load step response, array running")
    return [save(fig, out / "step.png", root, runs)]


def ripple(root, runs, out):
    curves = []
    for corner, run in runs:
        wave = waveform.read(run / "ripple.data")
        start, stop, period = marks(run, "window_start", "window_stop", "period")
        level = waveform.mean(wave, "v(vout)", start, stop)
        window, tail = wave.between(start, stop), wave.between(stop - 5 * period, stop)
        curves.append((corner, run, level, (window.time - start) * 1e6, (window["v(vout)"] - level) * 1e6,
                       (tail.time - stop) * 1e9, (tail["v(vout)"] - level) * 1e6))

    # the whole window shows the envelope and the last five clock periods the shape of each cycle;
    # the corner with the largest settled ripple is drawn first, so that it hides no other
    curves.sort(key=lambda curve: -numpy.ptp(curve[-1]))
    fig, (window_axis, tail_axis) = figure(1, 2, sharey=True, width_ratios=(2, 1))
    for corner, run, level, window_time, window_uv, tail_time, tail_uv in curves:
        window_axis.plot(window_time, window_uv, color=COLOURS[corner], linewidth=0.6,
                         label=f"{label(run)}, mean {level:.4f} V")
        tail_axis.plot(tail_time, tail_uv, color=COLOURS[corner])
    peak = max(abs(curve[4]).max() for curve in curves)
    window_axis.set_ylim(-1.2 * peak, 2 * peak)
    window_axis.set_xlabel("time in the window (us)")
    tail_axis.set_xlabel("time to its end (ns)")
    window_axis.set_ylabel("VOUT minus its mean (uV)")
    for axis in (window_axis, tail_axis):
        axis.grid(alpha=0.3)
    window_axis.legend(fontsize=7, loc="upper left", ncol=2)
    fig.suptitle("Output ripple at 1 mA, array code settled")
    return [save(fig, out / "ripple.png", root, runs)]


def against_frequency(curves, quantity, title, path, root, runs, logarithmic=True):
    """One curve for each corner on a logarithmic frequency axis."""
    fig, axis = figure()
    for corner, run, frequency, values in curves:
        axis.plot(frequency, values, color=COLOURS[corner], label=label(run))
    axis.set_xscale("log")
    if logarithmic:
        axis.set_yscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(quantity)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title)
    return save(fig, path, root, runs)


def noise_density(root, runs, out):
    curves = []
    for corner, run in runs:
        names, table = noise.read_raw(run / "noise1.raw")
        for name in ("frequency", "onoise_spectrum"):
            if name not in names:
                raise WaveformError(f"{run / 'noise1.raw'}: no {name}")
        frequency, density = table[:, names.index("frequency")], table[:, names.index("onoise_spectrum")]
        curves.append((corner, run, frequency, density * 1e9))
    return [against_frequency(curves, "output noise (nV/\u221aHz)", "Output noise density, 1 mA, array code 0",
                              out / "noise.png", root, runs)]


def loop_gain(root, runs, out):
    """One PNG for each corner, since the two loads already fill both panels."""
    written = []
    for corner, run in runs:
        waves = [(load, waveform.read(run / f"loop_{load}.data", scale="frequency")) for load in LOADS]

        fig, (magnitude, phase) = figure(2, 1, sharex=True)
        for (load, wave), style in zip(waves, ("--", "-")):
            magnitude.semilogx(wave["frequency"], wave["loop_db"], style, color=COLOURS[corner], label=LOADS[load])
            phase.semilogx(wave["frequency"], wave["loop_phase"], style, color=COLOURS[corner], label=LOADS[load])
        magnitude.axhline(0, color="0.4", linewidth=0.8)
        # the phase is unwrapped from 10 kHz, so the margin is read against the nearer of +-180 deg
        for level in (-180, 180):
            phase.axhline(level, color="0.4", linewidth=0.8, linestyle=":")
        magnitude.set_ylabel("gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_yticks(range(-360, 361, 180))
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(which="both", alpha=0.3)
        magnitude.legend(fontsize=8)
        magnitude.set_title(f"Loop gain, array code 0, broken at fb ({label(run)})")
        written.append(save(fig, out / f"loop_gain_{run.name}.png", root, [(corner, run)]))
    return written


def psrr(root, runs, out):
    curves = []
    for corner, run in runs:
        wave = waveform.read(run / "psrr.data", scale="frequency")
        curves.append((corner, run, wave["frequency"], wave["psrr_curve_db"]))
    return [against_frequency(curves, "PSRR (dB)", "PSRR, 1 mA, array code 0", out / "psrr.png", root, runs,
                              logarithmic=False)]


def startup(root, runs, out):
    curves = [(corner, run, waveform.read(run / "startup.data")) for corner, run in runs]

    fig, (supply, output) = figure(2, 1, sharex=True, height_ratios=(1, 2))
    for corner, run, wave in curves:
        supply.plot(wave.time * 1e6, wave["v(vin)"], color=COLOURS[corner], label=label(run))
        output.plot(wave.time * 1e6, wave["v(vout)"], color=COLOURS[corner], label=label(run))
    supply.set_ylabel("VIN (V)")
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("time (us)")
    for axis in (supply, output):
        axis.grid(alpha=0.3)
    output.legend(fontsize=8, loc="lower right")
    supply.set_title("Start-up, VIN ramped from 0 V in 1 us, 4.5 kOhm load")
    return [save(fig, out / "startup.png", root, runs)]


def settled_vout(run):
    """The analog loop's own VOUT at the load, as the release post prints it."""
    path = run / "post.log"
    found = re.search(r"holds VOUT at ([0-9.]+) V", path.read_text()) if path.is_file() else None
    if not found:
        raise WaveformError(f"{path}: no settled VOUT printed")
    return float(found.group(1))


def release(root, runs, out):
    curves = []
    for corner, run in runs:
        wave = waveform.read(run / "release.data")
        start, stop = marks(run, "release", "t_end")
        part = wave.between(start - 100e-9, stop)
        pins = numpy.array([part[f"v(count{bit})"] for bit in range(7)])
        code = ((pins > 0.5 * pins.max()) * (1 << numpy.arange(7))[:, None]).sum(axis=0)
        curves.append((corner, run, (part.time - start) * 1e6, (part["v(vout)"] - settled_vout(run)) * 1e3, code))

    fig, (output, codes) = figure(2, 1, sharex=True, height_ratios=(2, 1))
    for corner, run, time, error, code in curves:
        output.plot(time, error, color=COLOURS[corner], label=corner)
        codes.step(time, code, color=COLOURS[corner], where="post")
    output.axhline(-25, color="0.4", linestyle="--", linewidth=0.8)
    output.set_ylim(-60, 120)
    output.set_ylabel("VOUT minus settled (mV)")
    codes.set_ylabel("code")
    codes.set_xlabel("time from the release (us)")
    for axis in (output, codes):
        axis.grid(alpha=0.3)
    output.legend(fontsize=8)
    output.set_title("Release of forced code 28 held at 1 mA (dashed: 25 mV dip)", fontsize=10)
    return [save(fig, out / "release.png", root, runs)]


PLOTS = {"step": step, "ripple": ripple, "noise": noise_density, "stability": loop_gain, "psrr": psrr,
         "startup": startup, "release": release}


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/hybrid_ldo",
                        help="run folder that holds spec/BENCH/CORNER (default: %(default)s)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), metavar="BENCH",
                        help=f"benches to draw, of {', '.join(PLOTS)}")
    options = parser.parse_args(arguments)
    root, out = Path(options.run), Path(options.out)
    if not (root / "spec").is_dir():
        print(f"error: {root}: not a sign-off run folder (no spec folder)", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # a bench whose files are missing or garbled draws nothing, and the others are still drawn
    failed = []
    for bench in options.only:
        try:
            for path in PLOTS[bench](root, corner_runs(root, bench), out):
                print(f"wrote {path}")
        except (WaveformError, OSError) as error:
            print(f"error: {bench}: {error}", file=sys.stderr)
            failed.append(bench)
        finally:
            pyplot.close("all")
    if failed:
        print(f"error: no plot of {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
