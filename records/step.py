import argparse
import csv
import pathlib
import sys

import numpy as np

from records.common import commit, read_figures, read_wave

ROOT = pathlib.Path(__file__).resolve().parent.parent

PERIOD = 1e-6
SETTLED_CYCLES = 10
BAND = 2e-3
DECIMATION = 10e-9

COLUMNS = ["edge", "mean_before_v", "undershoot_mv", "overshoot_mv", "mean_after_v", "recovery_us",
           "drift_after_mv_per_cycle"]


def window_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def edge_figures(time, vout, edge, end, period=PERIOD, cycles=SETTLED_CYCLES, band=BAND):
    """Figures of one load edge that starts at edge and is held until end.

    The settled means are taken over the last whole cycles before the edge and before end. Undershoot and overshoot
    are the output's extremes after the edge from the mean before it. The recovery time runs from the start of the
    edge to the last sample outside the band around the mean after it. It is None when that sample falls in the
    settled window itself, because the output has then not settled.
    """
    settled = cycles * period
    before = window_mean(time, vout, edge - settled, edge)
    after = window_mean(time, vout, end - settled, end)
    held = (time >= edge) & (time <= end)
    undershoot = (before - vout[held].min()) * 1e3
    overshoot = (vout[held].max() - before) * 1e3
    outside = held & (np.abs(vout - after) > band)
    if not outside.any():
        recovery = 0.0
    else:
        last = time[outside][-1]
        recovery = None if last >= end - settled else (last - edge) * 1e6
    half = settled / 2
    drift = (window_mean(time, vout, end - half, end) - window_mean(time, vout, end - settled, end - half)) * 1e3
    return {
        "mean_before_v": before,
        "undershoot_mv": undershoot,
        "overshoot_mv": overshoot,
        "mean_after_v": after,
        "recovery_us": recovery,
        "drift_after_mv_per_cycle": drift / (cycles / 2),
    }


def decimate(wave, step=DECIMATION):
    """The waveform on a uniform grid, for the committed plot and the kept waveform."""
    time = wave["time"]
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return {name: (grid if name == "time" else np.interp(grid, time, values)) for name, values in wave.items()}


def format_row(edge, figures):
    row = {"edge": edge}
    for name in COLUMNS[1:]:
        value = figures[name]
        if value is None:
            row[name] = "not settled"
        elif name.endswith("_v"):
            row[name] = f"{value:.5f}"
        else:
            row[name] = f"{value:.3f}"
    return row


def plot(path, wave, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = wave["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(time_us, (wave["v(out)"] - 1.0) * 1e3, lw=0.5)
    axes[0].set_ylabel("out - 1 V (mV)")
    axes[1].plot(time_us, wave["i(vil)"] * 1e3, lw=0.5, label="inductor")
    axes[1].plot(time_us, wave["i(vload)"] * 1e3, lw=1.0, label="load")
    axes[1].set_ylabel("current (mA)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8, loc="upper right")
    axes[0].set_title(f"load step 10 to 80 mA, PWM mode, tt, 3.6 V, transistors with erramp extracted, commit {revision}",
                      fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="out folder of the signoff sim of the step bench")
    parser.add_argument("--command", required=True, help="the signoff command that made the runs")
    parser.add_argument("--table", default=str(ROOT / "doc" / "records" / "step.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "records" / "step.png"))
    parser.add_argument("--wave", default=str(ROOT / "build" / "records" / "step_wave.csv"))
    args = parser.parse_args(argv)

    folders = sorted(pathlib.Path(args.runs).glob("spec/step/*/run.sp"))
    if len(folders) != 1:
        raise SystemExit(f"{args.runs}: expected one run of the step bench, found {len(folders)}")
    folder = folders[0].parent
    printed = read_figures((folder / "run.log").read_text(errors="replace"))
    missing = [name for name in ("rise_us", "fall_us", "end_us") if name not in printed]
    if missing:
        raise SystemExit(f"{folder}/run.log: {' '.join(missing)} not printed")
    rise, fall, end = (printed[name] * 1e-6 for name in ("rise_us", "fall_us", "end_us"))
    wave = read_wave(folder / "step_wave.txt")
    revision = commit(ROOT)

    rows = [format_row("10 to 80 mA", edge_figures(wave["time"], wave["v(out)"], rise, fall)),
            format_row("80 to 10 mA", edge_figures(wave["time"], wave["v(out)"], fall, end))]
    with open(args.table, "w", newline="") as handle:
        handle.write("# load step on transistors, PWM mode, tt, 3.6 V, 27 C, erramp extracted and the other blocks "
                     "schematic, 70 mA current load with 1 us edges on a 100 ohm resistor\n")
        handle.write(f"# made by records/step.py from the run of commit {revision}: {args.command}\n")
        handle.write(f"# start: il0_ma {printed.get('il0_ma', 'not printed')}, comp0_v "
                     f"{printed.get('comp0_v', 'not printed')}, drift before the step "
                     f"{printed.get('drift_before_mv_per_cycle', 'not printed')} mV a cycle\n")
        handle.write(f"# recovery is from the start of the edge to the last sample more than {BAND * 1e3:g} mV from "
                     "the mean after it\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    kept = decimate(wave)
    pathlib.Path(args.wave).parent.mkdir(parents=True, exist_ok=True)
    names = list(kept)
    np.savetxt(args.wave, np.column_stack([kept[name] for name in names]), delimiter=",", header=",".join(names),
               comments="", fmt="%.9g")
    plot(args.plot, kept, revision)

    for row in rows:
        print(", ".join(f"{name} {row[name]}" for name in COLUMNS))
    return 1 if any(row["recovery_us"] == "not settled" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
