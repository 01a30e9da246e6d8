import argparse
import os
import pathlib
import sys

import numpy as np

from measure.cycles import cycle_means
from records.common import read_wave

COLUMN = "v(out)"
# fewer cycles leave the slope's standard error without residuals to rest on
LEAST_CYCLES = 4


def drift(means):
    """Least-squares slope of the cycle means per cycle, and its standard error from the residuals."""
    means = np.asarray(means, dtype=float)
    if means.size < LEAST_CYCLES:
        raise ValueError(f"{means.size} cycles: a drift needs at least {LEAST_CYCLES}")
    cycle = np.arange(means.size) - (means.size - 1) / 2
    slope = np.dot(cycle, means) / np.dot(cycle, cycle)
    residual = means - means.mean() - slope * cycle
    error = np.sqrt(np.dot(residual, residual) / (means.size - 2) / np.dot(cycle, cycle))
    return slope, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.drift")
    parser.add_argument("tables", nargs="+", help="FILE or LABEL=FILE, a wrdata table holding time and v(out)")
    parser.add_argument("--folder", default=None, help="folder of the tables (default $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=None, help="start of the window in seconds (default: the table's)")
    parser.add_argument("--stop", type=float, default=None, help="end of the window in seconds (default: the table's)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    for entry in arguments.tables:
        label, _, name = entry.rpartition("=")
        columns = read_wave(folder / name)
        if next(iter(columns)) != "time" or COLUMN not in columns:
            raise ValueError(f"{name}: no time and {COLUMN} columns")
        means = cycle_means(columns["time"], columns[COLUMN], start=arguments.start, stop=arguments.stop)
        slope, error = drift(means)
        tag = f"_{label}" if label else ""
        print(f"drift{tag}_mv_per_cycle = {slope * 1e3:.10g}")
        print(f"drift{tag}_error_mv_per_cycle = {error * 1e3:.10g}")
        print(f"drift{tag}_cycles = {means.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
