import argparse
import os
import pathlib
import sys

import numpy as np

from measure.cycles import whole_cycles
from model.board import CAPACITANCE, FSW, INDUCTANCE
from records.common import read_wave

# pins that draw energy, as voltage and current columns of the deck's table
INPUTS = (("v(pvin)", "i(vpin)"), ("v(vdda)", "i(vdin)"), ("v(ibias)", "i(vib)"))
OUTPUT = ("v(out)", "i(vload)")
CAPACITOR = "vcap"
INDUCTOR = "i(vil)"
COLUMNS = [name for pair in (*INPUTS, OUTPUT) for name in pair] + [CAPACITOR, INDUCTOR]


def read_waveforms(path):
    """The deck's table of the measured window, with every column that the balance needs."""
    columns = read_wave(path)
    if next(iter(columns)) != "time":
        raise ValueError(f"{path}: the first column is not time")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise ValueError(f"{path}: a value is not finite")
    return columns


def stored_energy(vcap, current):
    return 0.5 * CAPACITANCE * vcap ** 2 + 0.5 * INDUCTANCE * current ** 2


def balance(columns, period=1 / FSW):
    """Energy in, energy out and the change of stored energy over the table's span, which must be whole cycles."""
    first, cycles = whole_cycles(columns["time"], period)
    columns = {name: values[first:] for name, values in columns.items()}
    time = columns["time"]
    energy_in = sum(np.trapezoid(columns[volts] * columns[amps], time) for volts, amps in INPUTS)
    energy_out = np.trapezoid(columns[OUTPUT[0]] * columns[OUTPUT[1]], time)
    stored = stored_energy(columns[CAPACITOR], columns[INDUCTOR])
    change = stored[-1] - stored[0]
    if energy_in <= 0:
        raise ValueError("no input energy")
    return {"cycles": cycles, "energy_in": energy_in, "energy_out": energy_out, "stored": change,
            "efficiency": (energy_out + change) / energy_in}


def figures(result, label=""):
    tag = f"_{label}" if label else ""
    span = result["cycles"] / FSW
    return {f"efficiency{tag}_pct": 100 * result["efficiency"], f"dstore{tag}_nj": result["stored"] * 1e9,
            f"pin{tag}_uw": result["energy_in"] / span * 1e6, f"pout{tag}_uw": result["energy_out"] / span * 1e6,
            f"window{tag}_cycles": result["cycles"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.balance")
    parser.add_argument("tables", nargs="+", help="FILE or LABEL=FILE, a wrdata table of the measured window")
    parser.add_argument("--folder", default=None, help="folder of the tables (default $SIGNOFF_DIR)")
    parser.add_argument("--gain", default=None, help="A,B: print efficiency_gain_pts, A's efficiency less B's")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ".")
    efficiency = {}
    for entry in arguments.tables:
        label, _, name = entry.rpartition("=")
        result = balance(read_waveforms(folder / name))
        efficiency[label] = 100 * result["efficiency"]
        for key, value in figures(result, label).items():
            print(f"{key} = {value:.10g}")
    if arguments.gain:
        first, second = arguments.gain.split(",")
        if first not in efficiency or second not in efficiency:
            parser.error(f"--gain {arguments.gain}: no table of that label")
        print(f"efficiency_gain_pts = {efficiency[first] - efficiency[second]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
