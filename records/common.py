import re
import subprocess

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
