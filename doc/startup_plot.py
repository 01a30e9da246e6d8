"""Makes doc/startup.png from the table that the startup bench writes.

Run from the project's root after a run of the bench:
python3 doc/startup_plot.py build/signoff/dawnbuck.sim.startup/spec/startup/tt/startup.dat --run "..."
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from records.common import read_wave  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/startup_plot.py")
    parser.add_argument("table", help="startup.dat of one run of the startup bench")
    parser.add_argument("--run", required=True, help="the run that wrote the table, named on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "startup.png"))
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wave(arguments.table)
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time, wave["v(en)"], label="en")
    axes[0].plot(time, wave["v(xtop.ss_done)"], label="ss_done")
    axes[0].set_ylabel("V")
    axes[1].plot(time, wave["v(xtop.vref_ss)"], label="vref_ss")
    axes[1].plot(time, wave["v(out)"], label="output")
    axes[1].set_ylabel("V")
    axes[2].plot(time, wave["i(vil)"] * 1e3, linewidth=0.5, label="inductor current")
    axes[2].set_ylabel("mA")
    axes[2].set_xlabel("time after en rises (us)")
    for axis in axes:
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    figure.suptitle(f"start-up at 80 mA, PWM mode, from 0 V ({arguments.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
