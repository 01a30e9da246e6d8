"""The Type III network's nominal values, read from the amplifier's netlist."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "circuits" / "erramp.spice"

# res_high_po at w = 0.69 um and cap_mim_m3_1, as the kit simulates them at tt
KOHM_PER_UM = 0.47
HEAD_KOHM = 0.5
FF_PER_UM2 = 2.0


@dataclass(frozen=True)
class Network:
    r1: float
    r2: float
    r3: float
    c1: float
    c2: float
    c3: float


def parse_devices(text):
    """res_high_po and cap_mim_m3_1 instances as (nodes, value in ohm or farad)."""
    resistors, capacitors = [], []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model not in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"):
            continue
        size = dict(re.findall(r"(\w+)=(\S+)", line.split("$")[0]))
        try:
            width, length = float(size["w"]), float(size["l"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{words[0]}: no readable w and l") from error
        if model.endswith("res_high_po"):
            if abs(width - 0.69) > 1e-6:
                raise ValueError(f"{words[0]}: sheet figures hold for w = 0.69 only")
            resistors.append(((words[1], words[2]), (KOHM_PER_UM * length + HEAD_KOHM) * 1e3))
        else:
            capacitors.append((frozenset(words[1:3]), FF_PER_UM2 * width * length * 1e-15))
    return resistors, capacitors


def series_path(resistors, start, end):
    """Resistance of the shortest chain of resistors from start to end."""
    links = {}
    for (a, b), value in resistors:
        links.setdefault(a, []).append((b, value))
        links.setdefault(b, []).append((a, value))
    reached = {start: 0.0}
    frontier = [start]
    while frontier:
        following = []
        for node in frontier:
            for neighbour, value in links.get(node, []):
                if neighbour not in reached:
                    reached[neighbour] = reached[node] + value
                    following.append(neighbour)
        frontier = following
    if end not in reached:
        raise ValueError(f"no resistor path from {start} to {end}")
    return reached[end]


def between(capacitors, a, b):
    total = sum(value for nodes, value in capacitors if nodes == frozenset((a, b)))
    if total == 0:
        raise ValueError(f"no capacitor between {a} and {b}")
    return total


def network_from_netlist(text):
    """The network with dcm clear: R2 from sum to r2m and R3 from r3x to c3, the parts that stay in."""
    resistors, capacitors = parse_devices(text)
    return Network(r1=series_path(resistors, "fb", "sum"), r2=series_path(resistors, "sum", "r2m"),
                   r3=series_path(resistors, "r3x", "c3"), c1=between(capacitors, "c1", "comp"),
                   c2=between(capacitors, "sum", "comp"), c3=between(capacitors, "c3", "sum"))


def dcm_network(text):
    """The network with dcm set: R2's second segment (r2m to c1) and R3's (fb to r3x) in series."""
    resistors, _ = parse_devices(text)
    network = network_from_netlist(text)
    return replace(network, r2=network.r2 + series_path(resistors, "r2m", "c1"),
                   r3=network.r3 + series_path(resistors, "fb", "r3x"))
