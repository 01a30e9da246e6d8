"""Electrical characteristics and the open items of the datasheet, from signoff's values of one run.

Run from the project's root: python3 doc/datasheet_tables.py VALUES --run "CI run of commit abc1234"
"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "doc/datasheet_tables.py"
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = {"schematic": "schematic", "layout": "extracted"}
TYPICAL_CORNER = "tt"
MODEL_BENCH = "model"

# at-values in the conditions column: label, unit, scale, format
CONDITIONS = {
    "vdd": ("supply", "V", 1.0, ".1f"),
    "temp": ("temperature", "C", 1.0, "g"),
    "iload": ("load", "mA", 1e3, "g"),
    "dvout": ("start offset", "mV", 1e3, "g"),
}


class DataError(ValueError):
    pass


@dataclass
class Value:
    row: str
    corner: str
    at: dict
    sample: int | None
    statistic: str
    value: float
    unit: str
    netlist: str


@dataclass
class Spec:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


@dataclass
class Config:
    corners: dict
    specs: list
    benches: dict
    drawn: list
    schematic: str
    root: Path


@dataclass
class Summary:
    spec: Spec
    conditions: str = ""
    low: float | None = None
    typical: float | None = None
    typical_note: str = ""
    high: float | None = None
    source: str = ""


# values of a run

def parse_number(text, what):
    try:
        number = float(text)
    except ValueError:
        raise DataError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(number):
        raise DataError(f"{what}: '{text}' is not a finite number")
    return number


def parse_where(text):
    head, _, statistic = text.partition(",")
    tokens = head.split()
    if not tokens:
        raise DataError(f"place '{text}' names no corner")
    corner, at, sample = tokens[0], {}, None
    position = 1
    while position < len(tokens):
        token = tokens[position]
        if "=" in token:
            key, _, setting = token.partition("=")
            if not key or not setting:
                raise DataError(f"place '{text}': '{token}' is not key=value")
            at[key] = setting
        elif token == "sample" and position + 1 < len(tokens) and tokens[position + 1].isdigit():
            sample = int(tokens[position + 1])
            position += 1
        else:
            raise DataError(f"place '{text}': '{token}' is not understood")
        position += 1
    return corner, at, sample, statistic.strip()


def read_values(path):
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DataError(f"{path}: no column {', '.join(missing)}")
        values = []
        for line, record in enumerate(reader, start=2):
            where = f"{path}, line {line}"
            if any(record[name] is None for name in COLUMNS):
                raise DataError(f"{where}: too few fields")
            corner, at, sample, statistic = parse_where(record["where"])
            netlist = record["netlist"].strip()
            if netlist not in NETLISTS:
                raise DataError(f"{where}: netlist '{netlist}' is not known")
            values.append(Value(record["row"].strip(), corner, at, sample, statistic,
                                parse_number(record["value"].strip(), where), record["unit"].strip(), netlist))
    if not values:
        raise DataError(f"{path}: no values")
    return values


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    own = load_toml(path)
    includes = own.get("include", [])
    parts = [load_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(own)

    corners, specs, benches, drawn, schematic = {}, [], {}, [], ""
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for entry in part.get("spec", []):
            low, high = entry.get("min"), entry.get("max")
            specs.append(Spec(entry["name"], entry.get("about", entry["name"]), entry["figure"].split(".")[0],
                              entry.get("unit", ""), low, high, bool(entry.get("stretch", False))))
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        drawn += [cell["name"] for cell in part.get("cell", []) if "layout" in cell]
        schematic = part.get("library", {}).get("schematic", schematic)
    if not specs:
        raise DataError(f"{path}: no rows")
    return Config(corners, specs, benches, drawn, schematic, root)


def included_files(deck, root):
    """Every file that a deck reaches through .include, itself first."""
    seen, waiting = [], [deck]
    while waiting:
        path = waiting.pop()
        if path in seen or not path.is_file():
            continue
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
            if match:
                name = match.group(1)
                nearby = path.parent / name
                waiting.append(nearby.resolve() if nearby.is_file() else (root / name).resolve())
    return seen


def drawn_cells_in(bench, config):
    entry = config.benches.get(bench)
    if entry is None or not config.drawn:
        return []
    if "cell" in entry:
        cells = entry["cell"]
        return [cell for cell in config.drawn if cell in ([cells] if isinstance(cells, str) else cells)]
    if "deck" not in entry or not config.schematic:
        return []
    reached = included_files((config.root / entry["deck"]).resolve(), config.root)
    return [cell for cell in config.drawn
            if (config.root / config.schematic.format(cell=cell)).resolve() in reached]


def source_of(spec, values, config):
    if spec.bench == MODEL_BENCH:
        return "model"
    kinds = sorted({NETLISTS[value.netlist] for value in values})
    if kinds == ["schematic"]:
        # signoff names the run's netlist schematic even where a drawn cell is simulated extracted
        drawn = drawn_cells_in(spec.bench, config)
        if drawn:
            return f"schematic, {' and '.join(drawn)} extracted"
    return ", ".join(kinds)


# summary of a row

def setting(value, key, config):
    return value.at.get(key, config.corners.get(value.corner, {}).get(key))


def same_setting(first, second):
    try:
        return float(first) == float(second)
    except (TypeError, ValueError):
        return first == second


def typical_of(values, config):
    """The typical corner's value at its own supply and temperature, where the row runs there."""
    places = [value for value in values if value.corner == TYPICAL_CORNER]
    if not places:
        return None, ""
    nominal = config.corners.get(TYPICAL_CORNER, {})
    for key in ("vdd", "temp"):
        if key in nominal:
            matching = [value for value in places if same_setting(setting(value, key, config), nominal[key])]
            places = matching or places
    plain = [value for value in places if value.sample is None]
    places = plain or places

    if any(place.at != places[0].at for place in places):
        return None, ""
    if len(places) == 1:
        return places[0].value, ""
    return statistics.median(place.value for place in places), f"median of {len(places)} samples"


def format_setting(key, settings):
    label, unit, scale, style = CONDITIONS.get(key, (key, "", 1.0, "g"))
    try:
        numbers = sorted({float(text) * scale for text in settings})
        shown = [format(number, style) for number in numbers]
    except ValueError:
        shown = sorted(set(settings))
    listed = shown[0] if len(shown) == 1 else ", ".join(shown[:-1]) + " and " + shown[-1]
    return f"{label} {listed} {unit}".strip()


def conditions_of(values, config):
    known = list(CONDITIONS)
    keys = sorted({key for value in values for key in value.at},
                  key=lambda key: (known.index(key) if key in known else len(known), key))
    parts = [format_setting(key, [value.at[key] for value in values if key in value.at]) for key in keys]

    order = list(config.corners)
    corners = sorted({value.corner for value in values},
                     key=lambda name: (order.index(name) if name in order else len(order), name))
    parts.append(", ".join(corners))

    samples = {value.sample for value in values if value.sample is not None}
    if samples:
        parts.append(f"{len(samples)} samples")
    parts += sorted({value.statistic for value in values if value.statistic})
    return ", ".join(parts)


def summarise(values, config):
    known = {spec.name: spec for spec in config.specs}
    for value in values:
        if value.row not in known:
            raise DataError(f"row '{value.row}' is not in the configuration")
        if known[value.row].unit and value.unit != known[value.row].unit:
            raise DataError(f"row '{value.row}' is in {value.unit}, and the configuration gives {known[value.row].unit}")

    summaries = []
    for spec in config.specs:
        mine = [value for value in values if value.row == spec.name]
        summary = Summary(spec)
        if mine:
            figures = [value.value for value in mine]
            summary.low, summary.high = min(figures), max(figures)
            summary.typical, summary.typical_note = typical_of(mine, config)
            summary.conditions = conditions_of(mine, config)
            summary.source = source_of(spec, mine, config)
        else:
            summary.conditions = "no figure in this run"
            summary.source = "model" if spec.bench == MODEL_BENCH else ""
        summaries.append(summary)
    return summaries


# restructured text

def escape(text):
    text = text.replace("\\", "\\\\")
    text = re.sub(r"([*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)

    # a cell of punctuation alone, such as the unit %, would read as a section underline
    return "\\" + text if text and not any(character.isalnum() for character in text) else text


def number(figure):
    return "\u2013" if figure is None else f"{figure:.5g}"


def limit_of(spec):
    if spec.low is not None and spec.high is not None:
        text = f"{spec.low:g} to {spec.high:g}"
    elif spec.low is not None:
        text = f"at least {spec.low:g}"
    elif spec.high is not None:
        text = f"at most {spec.high:g}"
    else:
        text = "none"
    return text + ", stretch" if spec.stretch else text


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        if len(cells) != len(header):
            raise DataError(f"table line has {len(cells)} cells, and the header {len(header)}")
        for position, cell in enumerate(cells):
            marker = "   * -" if position == 0 else "     -"
            lines.append(f"{marker} {cell}".rstrip())
    return lines


def characteristics_text(summaries, run):
    header = ["Parameter", "Conditions", "Min", "Typical", "Max", "Limit", "Unit", "Source"]
    rows = []
    for summary in summaries:
        typical = number(summary.typical)
        if summary.typical_note:
            typical += f" ({summary.typical_note})"
        rows.append([escape(summary.spec.about), escape(summary.conditions), number(summary.low), typical,
                     number(summary.high), escape(limit_of(summary.spec)), escape(summary.spec.unit), escape(summary.source)])
    lines = [f".. Generated by {SCRIPT} from the {run}. Do not edit.", "",
             f"Figures from the {escape(run)}.", ""]
    lines += list_table(header, rows, [26, 22, 8, 10, 8, 10, 6, 10])
    return "\n".join(lines) + "\n"


def read_pending(path):
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not reason:
            raise DataError(f"{path}: '{key}' has no reason")
        items.append((key, reason[0].strip()))
    return items


def pending_text(items, source):
    lines = [f".. Generated by {SCRIPT} from {source}. Do not edit.", ""]
    lines += list_table(["Key", "Reason"], [[f"``{key}``", escape(reason)] for key, reason in items], [28, 72])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of a full CI run")
    parser.add_argument("--run", required=True, help='the run it came from, for example "CI run of commit abc1234"')
    parser.add_argument("--config", default="signoff/dawnbuck.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    run = re.sub(r"^the\s+", "", arguments.run.strip(), flags=re.IGNORECASE)
    if not run:
        parser.error("--run must name the run")

    root = Path(arguments.root)
    try:
        config = read_config(root / arguments.config, root)
        summaries = summarise(read_values(arguments.values), config)
        characteristics = characteristics_text(summaries, run)
        pending = pending_text(read_pending(root / arguments.pending), arguments.pending)
    except (DataError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "characteristics.rst").write_text(characteristics)
    (out / "pending.rst").write_text(pending)
    print(f"wrote {out / 'characteristics.rst'} ({len(summaries)} rows) and {out / 'pending.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
