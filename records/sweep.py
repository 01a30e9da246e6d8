import argparse
import csv
import pathlib
import re
import sys

from records.common import commit, read_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

# same bound as the drift rows of the sign-off configuration
DRIFT_LIMIT = 0.02

COLUMNS = ["mode", "load_ma", "status", "efficiency_pct", "drift_mv_per_cycle", "vout_mean_v", "vout_pp_mv",
           "irev_peak_ma", "pulses", "window_cycles", "settle_cycles", "dstore_nj", "iq_ua", "il_mean_ma"]
NEEDED = COLUMNS[3:]


def run_folders(runs):
    """Run folders of one signoff sim of the sweep bench, by load in amperes."""
    folders = {}
    for log in sorted(pathlib.Path(runs).glob("spec/sweep/*/run.sp")):
        match = re.search(r"(?:^|_)iload_([0-9.eE+-]+?)(?:_|$)", log.parent.name)
        if match:
            folders[float(match.group(1))] = log.parent
    return folders


def point(mode, load, folder):
    """One row of the table. A run that is missing or printed no figure is kept as failed."""
    row = {"mode": mode, "load_ma": f"{load * 1e3:g}"}
    log = folder / "run.log" if folder else None
    if log is None or not log.exists():
        row["status"] = "failed: not run"
        return row
    figures = read_figures(log.read_text(errors="replace"))
    # the energy balance runs after the deck and prints into its own log
    balance = folder / "post.log"
    if balance.exists():
        figures |= read_figures(balance.read_text(errors="replace"))
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        row["status"] = "failed: " + " ".join(missing) + " not printed"
    elif abs(figures["drift_mv_per_cycle"]) > DRIFT_LIMIT:
        row["status"] = "unsettled"
    else:
        row["status"] = "settled"
    for name in NEEDED:
        if name in figures:
            row[name] = f"{figures[name]:.6g}"
    return row


def table(modes, loads):
    rows = []
    for mode, runs, _ in modes:
        folders = run_folders(runs)
        for load in loads:
            folder = next((path for value, path in folders.items() if abs(value - load) <= 1e-9 * load), None)
            rows.append(point(mode, load, folder))
    return rows


def write_table(path, rows, modes, revision):
    with open(path, "w", newline="") as handle:
        handle.write("# efficiency against load on transistors, tt, 3.6 V, 27 C, erramp extracted and the other blocks "
                     "schematic\n")
        handle.write(f"# made by records/sweep.py from the runs of commit {revision}\n")
        for mode, _, command in modes:
            handle.write(f"# {mode}: {command}\n")
        handle.write(f"# a point is settled when its drift is within {DRIFT_LIMIT} mV a cycle\n")
        writer = csv.DictWriter(handle, COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def plot(path, rows, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for mode, marker in (("light", "o"), ("pwm", "s")):
        points = [row for row in rows if row["mode"] == mode and "efficiency_pct" in row]
        if not points:
            continue
        load = [float(row["load_ma"]) for row in points]
        efficiency = [float(row["efficiency_pct"]) for row in points]
        line, = axis.plot(load, efficiency, marker=marker, label="light-load mode" if mode == "light" else "PWM mode")
        unsettled = [(x, y) for x, y, row in zip(load, efficiency, points) if row["status"] != "settled"]
        if unsettled:
            axis.plot(*zip(*unsettled), linestyle="none", marker=marker, markersize=11, markerfacecolor="none",
                      color=line.get_color())
    axis.set_xscale("log")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_title(f"tt, 3.6 V, transistors with erramp extracted, commit {revision}", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loads", required=True, help="loads in amperes, with commas between them")
    parser.add_argument("--mode", nargs=3, action="append", required=True, metavar=("NAME", "RUNS", "COMMAND"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "records" / "light_sweep.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "records" / "light_sweep.png"))
    args = parser.parse_args(argv)

    loads = [float(value) for value in args.loads.split(",")]
    revision = commit(ROOT)
    rows = table(args.mode, loads)
    write_table(args.table, rows, args.mode, revision)
    plot(args.plot, rows, revision)

    for row in rows:
        print(", ".join(f"{name} {row.get(name, '')}" for name in COLUMNS[:10]))
    failed = [row for row in rows if row["status"].startswith("failed")]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
