import argparse
import os
import pathlib
import sys

import numpy as np

from measure.cycles import cycle_means
from measure.drift import drift
from model.board import FSW
from records.common import read_wave

BAND = (0.98, 1.02)
TARGET = 1.0
PREBIAS = 0.5
# the settled output is the mean of the run's last whole cycles
SETTLED_CYCLES = 10


def crossing(time, values, level, rising=True, after=None):
    """Time at which values first crosses level in the given direction, at or after after, interpolated."""
    above = values > level
    step = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        step = step[time[step + 1] >= after]
    if step.size == 0:
        raise ValueError(f"never crosses {level:g} {'rising' if rising else 'falling'}")
    i = step[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def done_time(columns):
    """ss_done rising through half of vdda."""
    half = 0.5 * columns["v(vdda)"]
    return crossing(columns["time"], columns["v(xtop.ss_done)"] - half, 0.0)


def entry_time(time, output, band=BAND):
    """Time at which the output enters the band and stays in it to the table's end."""
    low, high = band
    outside = (output < low) | (output > high)
    if outside[-1]:
        raise ValueError(f"the output ends at {output[-1]:.4f} V, outside {low} to {high} V")
    if not outside.any():
        return time[0]
    i = np.flatnonzero(outside)[-1]
    level = low if output[i] < low else high
    fraction = (level - output[i]) / (output[i + 1] - output[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def settled(time, output, cycles=SETTLED_CYCLES, period=1 / FSW):
    """Mean and drift per cycle of the output over the last whole cycles of the table."""
    stop = np.floor((time[-1] + 1e-12) / period) * period
    start = stop - cycles * period
    if start < time[0]:
        raise ValueError(f"the table is shorter than {cycles} cycles")
    means = cycle_means(time, output, period, start=start, stop=stop)
    slope, error = drift(means)
    return means.mean(), slope, error


def largest_fall(means):
    """Largest fall of a cycle mean below the highest mean before it."""
    means = np.asarray(means, dtype=float)
    if means.size == 0:
        raise ValueError("no cycles")
    return float(np.max(np.maximum.accumulate(means) - means))


def rising_means(time, output, period=1 / FSW):
    """Cycle means from the table's start up to the first cycle whose mean reaches the band's low edge."""
    stop = np.floor((time[-1] + 1e-12) / period) * period
    means = cycle_means(time, output, period, stop=stop)
    reached = np.flatnonzero(means >= BAND[0])
    if reached.size == 0:
        raise ValueError("the output's cycle mean never reaches the band")
    return means[:reached[0] + 1]


def changes(time, values, threshold, before):
    """Number of crossings of threshold before a time."""
    kept = time < before
    level = values[kept] > threshold[kept]
    return int(np.count_nonzero(level[1:] != level[:-1]))


def lead(columns, level=0.5, period=1 / FSW):
    """fb less vref_ss, each a mean over the whole cycle in which vref_ss crosses level."""
    time = columns["time"]
    at = crossing(time, columns["v(xtop.vref_ss)"], level)
    start = np.floor(at / period) * period
    fb = cycle_means(time, columns["v(fb)"], period, start=start, stop=start + period)
    reference = cycle_means(time, columns["v(xtop.vref_ss)"], period, start=start, stop=start + period)
    return fb[0] - reference[0]


def startup(columns):
    time, output = columns["time"], columns["v(out)"]
    done = done_time(columns)
    mean, slope, error = settled(time, output)
    return {
        "ss_done_us": done * 1e6,
        "time_us": entry_time(time, output) * 1e6,
        "il_peak_ma": columns["i(vil)"].max() * 1e3,
        "overshoot_mv": (output.max() - mean) * 1e3,
        "fall_mv": largest_fall(rising_means(time, output)) * 1e3,
        "dcm_changes": changes(time, columns["v(xtop.dcm)"], 0.5 * columns["v(vdda)"], done),
        "lead_mv": lead(columns) * 1e3,
        "settled_v": mean,
        "drift_mv_per_cycle": slope * 1e3,
        "drift_error_mv_per_cycle": error * 1e3,
    }


def prebias(columns):
    time, output, current = columns["time"], columns["v(out)"], columns["i(vil)"]
    done = done_time(columns)
    before = time <= done
    return {
        "ss_done_us": done * 1e6,
        "droop_mv": (PREBIAS - output[before].min()) * 1e3,
        "irev_ma": max(0.0, -current[before].min()) * 1e3,
        "overshoot_mv": (output[~before].max() - TARGET) * 1e3,
        "undershoot_mv": (TARGET - output[~before].min()) * 1e3,
        "end_v": output[-1],
    }


# no gate of a 5 V device switches below this supply, so hs is judged only from here
LIVE_SUPPLY = 1.0


def first_edge(time, supply, hs, live=LIVE_SUPPLY):
    """First time hs is above half of vdda while vdda is above live: at vdda's crossing of live if hs is already
    high there, otherwise hs's next rising crossing."""
    start = crossing(time, supply, live)
    level = hs - 0.5 * supply
    if np.interp(start, time, level) > 0:
        return start
    return crossing(time, level, 0.0, after=start)


def powerup(columns):
    time, output = columns["time"], columns["v(out)"]
    supply = columns["v(vdda)"]
    first = first_edge(time, supply, columns["v(xtop.hs)"])
    mean, slope, error = settled(time, output)
    return {
        "ss_done_us": done_time(columns) * 1e6,
        "first_edge_us": first * 1e6,
        "uvlo_v": float(np.interp(first, time, supply)),
        "overshoot_mv": (output.max() - mean) * 1e3,
        "settled_v": mean,
        "drift_mv_per_cycle": slope * 1e3,
        "drift_error_mv_per_cycle": error * 1e3,
    }


def powerup_fast(columns):
    time, output, current = columns["time"], columns["v(out)"], columns["i(vil)"]
    supply = columns["v(vdda)"]
    enable = first_edge(time, supply, columns["v(xtop.en_int)"])
    before = time < enable
    if np.count_nonzero(before) < 2:
        raise ValueError("en_int is high from the table's start")
    return {
        "en_int_us": enable * 1e6,
        "vdda_en_int_v": float(np.interp(enable, time, supply)),
        "il_off_ma": np.abs(current[before]).max() * 1e3,
        "out_peak_mv": (output[before].max() - output[0]) * 1e3,
        "il_peak_ma": np.abs(current).max() * 1e3,
    }


def restart(columns, enable_off):
    time, output, current = columns["time"], columns["v(out)"], columns["i(vil)"]
    enable_on = crossing(time, columns["v(en)"], 0.9, after=enable_off)
    after = time >= enable_on
    mean, slope, error = settled(time, output)
    return {
        "ss_done_us": done_time(columns) * 1e6,
        "irev_ma": max(0.0, -current[time >= enable_off].min()) * 1e3,
        "overshoot_mv": (output[after].max() - mean) * 1e3,
        "settled_v": mean,
        "drift_mv_per_cycle": slope * 1e3,
        "drift_error_mv_per_cycle": error * 1e3,
    }


KINDS = {"startup": startup, "prebias": prebias, "powerup": powerup, "powerup_fast": powerup_fast, "restart": restart}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("table", help="wrdata table with time and the run's columns")
    parser.add_argument("--folder", default=None, help="folder of the table (default $SIGNOFF_DIR)")
    parser.add_argument("--en-off", type=float, default=None, help="time at which en falls, for restart")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    columns = read_wave(folder / arguments.table)
    if next(iter(columns)) != "time":
        raise ValueError(f"{arguments.table}: no time column")
    if arguments.kind == "restart":
        if arguments.en_off is None:
            raise ValueError("restart needs --en-off")
        figures = restart(columns, arguments.en_off)
    else:
        figures = KINDS[arguments.kind](columns)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
