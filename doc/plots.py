"""Makes doc/waveforms.png from the typical-corner converter decks that signoff writes.

Run from the project's root after `make sim`: python3 doc/plots.py
"""

import pathlib
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTTED = " v(sw) i(vil) v(out) v(xtop.zc) v(xtop.ls_en)"


def read_raw(path):
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:start].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [header[first + k].split()[1] for k in range(count)]
    values = np.frombuffer(data[start:start + 8 * count * points], dtype=np.float64)
    values = values.reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def waveforms(bench, run):
    """Reruns one signoff run of a converter bench with the waveforms saved."""
    source = RUNS / f"dawnbuck.sim.{bench}" / "spec" / bench / run
    if not (source / "run.sp").exists():
        raise FileNotFoundError(f"{source}/run.sp: run `make sim` first")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        shutil.copy(source / "cells.spice", folder)
        shutil.copy(RUNS / f"dawnbuck.sim.{bench}" / "spice" / ".spiceinit", folder)
        deck = (source / "run.sp").read_text().splitlines()
        deck = [line + PLOTTED if line.startswith("save ") else line for line in deck]
        last = max(i for i, line in enumerate(deck) if line.startswith("tran "))
        deck.insert(last + 1, "write wave.raw")
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True)
        return read_raw(folder / "wave.raw")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # three cycles at the end of each run's main transient
    cases = [("buck", "tt_temp_27.0_vdd_3.6", 47e-6, "PWM mode, 80 mA, 3.6 V"),
             ("light", "tt", 5e-6, "light-load mode, 10 mA, 3.6 V")]
    figure, axes = plt.subplots(3, 2, figsize=(9, 6), sharex=True)
    for column, (bench, run, start, title) in enumerate(cases):
        wave = waveforms(bench, run)
        window = (wave["time"] >= start) & (wave["time"] <= start + 3e-6)
        time_us = (wave["time"][window] - start) * 1e6
        axes[0, column].plot(time_us, wave["v(sw)"][window], lw=0.8)
        axes[0, column].set_title(title, fontsize=10)
        axes[1, column].plot(time_us, wave["i(vil)"][window] * 1e3, lw=0.8)
        axes[2, column].plot(time_us, (wave["v(out)"][window] - 1.0) * 1e3, lw=0.8)
        axes[2, column].set_xlabel("time (us)")
    axes[0, 0].set_ylabel("sw (V)")
    axes[1, 0].set_ylabel("inductor (mA)")
    axes[2, 0].set_ylabel("out - 1 V (mV)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "waveforms.png", dpi=90)


if __name__ == "__main__":
    main()
