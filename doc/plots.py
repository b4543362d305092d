"""Datasheet plots from the sign-off runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Import the project's readers from the repository root, because Python puts
# only doc/ on the path when it runs this file
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ortiva.bits import count_errors, threshold_crossings
from ortiva.cal import CODE_COLUMNS
from ortiva.prbs_figures import Run
from ortiva.schedule import BIT_PERIOD
from ortiva.waves import WaveError, read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
ZT_LIMIT = 66.0           # dBohm
ZT_RANGE2_LIMIT = 60.0    # dBohm, own row of the second range
SIZE = (6, 3.5)
DPI = 100


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise WaveError(f"{folder}: no such run folder (run the sign-off first)")
    return folder


def source_note(folder, label):
    """A caption naming the run file and the cells it simulated from their layouts."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise WaveError(f"{cells}: no such file, so the simulated cells are not known")
    extracted = sorted(line.split()[1].rstrip(",") for line in cells.read_text().splitlines()
                       if line.startswith("* ") and line.endswith("extracted by Magic"))
    what = "all cells from schematic"
    if extracted:
        what = f"{', '.join(extracted)} extracted, other cells from schematic"
    return f"ngspice transistor-level run {label} ({what})"


def finish(figure, note, path):
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    figure.text(0.01, 0.01, note, fontsize=6, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_transimpedance(runs, out, file="tia_ac.txt", limit=ZT_LIMIT, photodiode="2 pF",
                         name="plot_transimpedance.png"):
    corners = [corner for corner in CORNERS if (runs / "tia" / corner).is_dir()]
    if not corners:
        raise WaveError(f"{runs / 'tia'}: no corner folder among {', '.join(CORNERS)}")
    print(f"transimpedance from tia/{file} at {', '.join(corners)}")
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")

    # Draw one line a corner
    for corner in corners:
        waves = read_wrdata(runs / "tia" / corner / file, columns=["zt"], min_rows=3)
        if waves.scale_name != "frequency":
            raise WaveError(f"{waves.path}: the scale is '{waves.scale_name}', not frequency")
        axes.semilogx(waves.scale, 20 * np.log10(np.abs(waves["zt"])), label=corner)

    axes.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {limit:g} dBohm")
    axes.set_xlim(1e6, 10e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|zt| (dBohm)")
    axes.set_title(f"Transimpedance with the {photodiode} photodiode, extracted core (tia bench)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    note = source_note(runs / "tia" / corners[0], f"tia/CORNER/{file}")
    finish(figure, note, out / name)


def read_prbs(runs, corner):
    """The prbs run at a corner, its raw waves and its logic threshold (half the clock's high level)."""
    folder = run_folder(runs, "prbs", corner)
    path = folder / "prbs_tran.txt"
    waves = read_wrdata(path, columns=["v(clk)"])
    clock = waves["v(clk)"]
    threshold = float(np.median(clock[clock > np.max(clock) / 2])) / 2
    return folder, Run("prbs", path, threshold), waves


def fold(axes, time, voltage, origin, count, scale):
    """Overlay a waveform in windows of two bits from origin, over count bits."""
    offsets = np.linspace(0, 2 * BIT_PERIOD, 201)
    starts = origin + 2 * BIT_PERIOD * np.arange(count // 2)
    traces = np.interp(starts[:, None] + offsets[None, :], time, voltage)
    axes.plot(offsets * 1e9, traces.T * scale, color="C0", linewidth=0.5, alpha=0.25)
    for centre in (0.5, 1.5):
        axes.axvline(centre * BIT_PERIOD * 1e9, color="C3", linestyle="--", linewidth=1)
    axes.set_xlim(0, 2 * BIT_PERIOD * 1e9)
    axes.set_xlabel("time from the bit boundary (ns)")


def plot_eye(runs, corner, out):
    folder, run, waves = read_prbs(runs, corner)
    segment = run.plan.segments[0]
    time = run.time

    # Find the limiter columns, when the run saved them
    limiter = [next((name for name in waves.names if name.rstrip(")").endswith(f"limit_{side}")), None)
               for side in "pn"]
    panels = 2 if all(limiter) else 1
    figure, axes = plt.subplots(1, panels, figsize=SIZE, layout="constrained", squeeze=False)
    axes = axes[0]

    # Fold the limiter output on its own bit grid
    if panels == 2:
        difference = waves[limiter[0]] - waves[limiter[1]]
        figures = count_errors(time, difference, BIT_PERIOD, segment.start, segment.bits, 0.0)
        origin = segment.start + figures["latency_ns"] * 1e-9
        fold(axes[0], time, difference, origin, len(segment.bits), 1e3)
        axes[0].axhline(0, color="k", linestyle=":", linewidth=0.8)
        axes[0].set_ylabel("limit_p - limit_n (mV)")
        axes[0].set_title(f"limiter, latency {figures['latency_ns']:.2f} ns", fontsize=8)

    # Fold the data output on the bit grid that the bench samples
    figures = run.decode(0)
    origin = segment.start + figures["latency_ns"] * 1e-9
    fold(axes[-1], time, run.vectors["data"], origin, len(segment.bits), 1)
    axes[-1].axhline(run.threshold, color="k", linestyle=":", linewidth=0.8)
    axes[-1].set_ylabel("data (V)")
    axes[-1].set_title(f"data, latency {figures['latency_ns']:.2f} ns, "
                       f"{figures['errors']} errors in {figures['bits']} bits", fontsize=8)

    figure.suptitle(f"Eye of the {len(segment.bits)}-bit PRBS7 segment at {corner} (prbs bench), "
                    f"bit centres dashed", fontsize=9)
    finish(figure, source_note(folder, f"prbs/{corner}/prbs_tran.txt"), out / "plot_eye.png")


def plot_calibration(runs, out):
    folder, run, _ = read_prbs(runs, "tt")
    time, threshold = run.time, run.threshold

    # Find the first release and the rise of done after it
    figures = run.calibration(1)
    reset_times, reset_directions = threshold_crossings(time, run.vectors["rst_n"], threshold)
    release = float(reset_times[reset_directions > 0][0])
    done_times, done_directions = threshold_crossings(time, run.vectors["cal_done"], threshold)
    done = float(done_times[(done_directions > 0) & (done_times > release)][0])

    # Read the code bus as a number
    code = np.zeros(len(time), dtype=int)
    for name in CODE_COLUMNS:
        code = 2 * code + (run.vectors[name] > threshold)

    window = (time >= release - 100e-9) & (time <= done + 200e-9)
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True, layout="constrained",
                                gridspec_kw={"height_ratios": [2.2, 1, 1]})
    axes[0].step(time[window] * 1e9, code[window], where="post", color="C0")
    axes[0].set_ylim(-2, 65)
    axes[0].set_yticks([0, 16, 32, 48, 63])
    axes[0].set_ylabel("DAC code")
    axes[0].annotate(f"code {figures['code']} after {figures['cycles']} cycles",
                     (done * 1e9, figures["code"]), xytext=(8, 10), textcoords="offset points", fontsize=7)
    axes[1].plot(time[window] * 1e9, run.vectors["clk"][window], color="C1")
    axes[1].set_ylabel("clk (V)")
    axes[2].plot(time[window] * 1e9, run.vectors["cal_done"][window], color="C2")
    axes[2].set_ylabel("cal_done (V)")
    axes[2].set_xlabel("time (ns)")
    for row in axes:
        row.axvline(release * 1e9, color="k", linestyle="--", linewidth=0.8)
        row.grid(True, linewidth=0.3)
    axes[0].text(release * 1e9, 58, " rst_n released", fontsize=7)
    axes[0].set_title("First calibration after reset release at tt (prbs bench)", fontsize=9)
    finish(figure, source_note(folder, "prbs/tt/prbs_tran.txt"), out / "plot_calibration.png")


def plot_tracking(runs, out):
    """The tracked code and level against time in the track bench at every corner."""
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained",
                                gridspec_kw={"height_ratios": [1.6, 1]})
    folders = []
    for index, corner in enumerate(CORNERS):
        folder = run_folder(runs, "track", corner)
        folders.append(folder)
        waves = read_wrdata(folder / "prbs_tran.txt")
        time = waves.scale

        def bus(prefix, width):
            value = np.zeros(len(time), dtype=int)
            for bit in range(width - 1, -1, -1):
                value = 2 * value + (waves[f"v(xdut.{prefix}{bit})"] > 0.9)
            return value

        # Read both buses 40 ns after each rising clock edge, when their bits have settled
        code, level = bus("code", 6), bus("level", 5)
        clock_times, clock_directions = threshold_crossings(time, waves["v(clk)"], 0.9)
        reads = clock_times[clock_directions > 0] + 40e-9
        reads = reads[reads < time[-1]]
        indices = np.searchsorted(time, reads)
        done_times, done_directions = threshold_crossings(time, waves["v(cal_done)"], 0.9)
        done = float(done_times[done_directions > 0][0])
        start = int(code[np.searchsorted(time, done + 50e-9)])
        after = reads >= done
        axes[0].step(reads[after] * 1e6, code[indices][after] - start, where="post", color=f"C{index}",
                     label=corner)
        axes[1].step(reads[after] * 1e6, level[indices][after], where="post", color=f"C{index}", linewidth=0.6)
    axes[0].axvspan(1.2, 11.3, color="0.92", zorder=0)
    axes[0].axhline(2.0, color="k", linestyle=":", linewidth=0.8)
    axes[0].text(1.3, 2.1, "+1.0 uA dark step = 2 LSB", fontsize=7)
    axes[0].set_ylabel("code - power-up code")
    axes[0].set_ylim(-0.5, 3)
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].set_ylabel("level L")
    axes[1].set_xlabel("time (us); PRBS7 from 1.3 to 11.3 us, then dark")
    for row in axes:
        row.grid(True, linewidth=0.3)
    axes[0].set_title("Tracked code after the +1.0 uA dark step (track bench)", fontsize=9)
    finish(figure, source_note(folders[0], "track/CORNER/prbs_tran.txt"), out / "plot_tracking.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/ortiva/spec", help="sign-off spec folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--eye-corner", default="ss_hot", choices=CORNERS)
    arguments = parser.parse_args(argv)
    runs, out = Path(arguments.runs), Path(arguments.out)
    plt.rcParams.update({"font.size": 8})

    try:
        if not runs.is_dir():
            raise WaveError(f"{runs}: no such folder (run the sign-off first)")
        out.mkdir(parents=True, exist_ok=True)
        plot_transimpedance(runs, out)
        plot_transimpedance(runs, out, "tia_ac_range2.txt", ZT_RANGE2_LIMIT, "4 pF", "plot_transimpedance_range2.png")
        plot_eye(runs, arguments.eye_corner, out)
        plot_calibration(runs, out)
        plot_tracking(runs, out)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
