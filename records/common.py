import pathlib
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# paths whose changes alter a simulated figure
SOURCES = ["circuits", "benches", "layout", "signoff", "records/records.toml"]


def read_figures(text):
    """Figures that a deck printed as `name = number`, echo lines only.

    A meas line carries more after its value and is skipped. A value that is not a number raises ValueError.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value}: not a number") from None
    return figures


def commit(root):
    """Short commit id of the tree, marked when the simulated sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=root, check=True,
                             capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise ValueError(f"{path}: {len(names)} columns named, rows do not match")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: values[:, k] for k, name in enumerate(names)}
