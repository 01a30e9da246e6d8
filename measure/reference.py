import argparse
import os
import pathlib
import sys

import numpy as np

from records.common import read_wave

COLUMNS = ("v(vbg)", "v(vdda)", "i(vbat)", "i(vib)")
TABLES = ("corner", "cold", "hot")
# a plateau is named by its mean supply; the 10 ohm feed drops well under a millivolt
SUPPLY_TOLERANCE = 0.05
# started once vbg stays within this share of its settled level
START_BAND = 0.01


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop, both inside the table."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us is not inside the table")
    joined = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(joined, time, values)
    return np.trapezoid(level, joined) / (stop - start)


def plateaus(columns, ends, hold):
    """Mean supply and vbg over the last hold seconds before each end."""
    time = columns["time"]
    return [(window_mean(time, columns["v(vdda)"], end - hold, end),
             window_mean(time, columns["v(vbg)"], end - hold, end)) for end in ends]


def at_supply(levels, supply):
    """vbg of the plateau whose supply is nearest the one named."""
    nearest = min(levels, key=lambda level: abs(level[0] - supply))
    if abs(nearest[0] - supply) > SUPPLY_TOLERANCE:
        raise ValueError(f"no plateau at {supply} V")
    return nearest


def start_time(columns, on, settled_end, final):
    """Time from en rising to vbg staying within START_BAND of its settled level."""
    time, vbg = columns["time"], columns["v(vbg)"]
    inside = (time >= on) & (time <= settled_end)
    outside = inside & (np.abs(vbg - final) > START_BAND * final)
    if not np.any(outside):
        raise ValueError("vbg never left its band after en rose, so the table does not hold a start")
    return time[np.flatnonzero(outside)[-1]] - on


def figures(tables, on, ends, hold):
    """Figures of the reference bench from its three tables (corner's temperature, -20 C, 85 C)."""
    for label in TABLES:
        if label not in tables:
            raise ValueError(f"no {label} table")
        missing = [name for name in ("time",) + COLUMNS if name not in tables[label]]
        if missing:
            raise ValueError(f"{label} table lacks {', '.join(missing)}")
    corner = tables["corner"]
    time = corner["time"]
    levels = {label: plateaus(tables[label], ends, hold) for label in TABLES}
    settled_end = ends[0]
    supply, vbg = levels["corner"][0]
    result = {
        "vbg_v": vbg,
        "vbg_mv": vbg * 1e3,
        "iq_ua": -window_mean(time, corner["i(vbat)"], settled_end - hold, settled_end) * 1e6,
        "ib10_ua": window_mean(time, corner["i(vib)"], settled_end - hold, settled_end) * 1e6,
        "iq_off_ua": -window_mean(time, corner["i(vbat)"], on / 2, on) * 1e6,
        "start_us": start_time(corner, on, settled_end - hold, vbg) * 1e6,
        "vbg_2v4_v": at_supply(levels["corner"], 2.4)[1],
    }
    low, high = at_supply(levels["corner"], 3.0), at_supply(levels["corner"], 4.2)
    result["line_mv_per_v"] = (high[1] - low[1]) / (high[0] - low[0]) * 1e3
    result["vbg_cold_v"] = levels["cold"][0][1]
    result["vbg_hot_v"] = levels["hot"][0][1]
    points = [level[1] for label in TABLES for level in levels[label]]
    worst = max(points, key=lambda value: abs(value - 1.0))
    result["worst_mv"] = abs(worst - 1.0) * 1e3
    result["vbg_worst_v"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.reference")
    parser.add_argument("tables", nargs="+", help="LABEL=FILE for corner, cold and hot, wrdata tables")
    parser.add_argument("--folder", default=None, help="folder of the tables (default $SIGNOFF_DIR)")
    parser.add_argument("--on", type=float, required=True, help="time en rises, seconds")
    parser.add_argument("--ends", required=True, help="end of each plateau in seconds, the corner's supply first")
    parser.add_argument("--hold", type=float, default=10e-6, help="averaging window before each end, seconds")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    tables = {}
    for entry in arguments.tables:
        label, separator, name = entry.partition("=")
        if not separator or label not in TABLES:
            raise ValueError(f"{entry}: give LABEL=FILE with a label of {', '.join(TABLES)}")
        tables[label] = read_wave(folder / name)
    ends = [float(word) for word in arguments.ends.split(",")]
    for name, value in figures(tables, arguments.on, ends, arguments.hold).items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
