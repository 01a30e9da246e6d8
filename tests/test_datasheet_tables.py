import importlib.util
from pathlib import Path

import docutils.core
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"
CONFIG = ROOT / "signoff" / "dawnbuck.toml"

loader = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(loader)
loader.loader.exec_module(tables)


def summaries_of(path):
    found = tables.summarise(tables.read_values(path), tables.read_config(CONFIG, ROOT))
    return {summary.spec.name: summary for summary in found}


def written_case(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def case_lines():
    return CASE.read_text().splitlines()


def test_known_min_typical_max():
    found = summaries_of(CASE)

    sigma = found["ea_offset_sigma"]
    assert (sigma.low, sigma.typical, sigma.high) == (0.58, 0.64, 0.71)
    assert sigma.conditions == "tt, ss_cold, ff_hot, sigma of 30 samples"

    # tt runs only at 3.0 and 4.2 V, so there is no typical
    output = found["vout_80ma"]
    assert (output.low, output.typical, output.high) == (0.9981, None, 1.0012)
    assert output.conditions == "supply 3.0 and 4.2 V, tt, ss_cold, ff_hot"

    reverse = found["irev_light"]
    assert (reverse.low, reverse.typical, reverse.high) == (1.2, 2.0, 2.7)
    assert reverse.typical_note == "median of 3 samples"

    low_start = found["light_1ma_low_start"]
    assert (low_start.low, low_start.typical, low_start.high) == (1.6, 2.1, 2.1)
    assert low_start.conditions == "load 1 mA, start offset -5 mV, tt, ff_hot"

    assert found["iq_full"].typical == 180.0
    assert found["loop_pm_low"].conditions == "no figure in this run"
    assert found["loop_pm_low"].low is None


def test_worst_in_both_orders(tmp_path):
    header, *lines = case_lines()
    reversed_case = written_case(tmp_path, [header] + lines[::-1])
    forward, backward = summaries_of(CASE), summaries_of(reversed_case)
    for name, summary in forward.items():
        other = backward[name]
        assert (summary.low, summary.typical, summary.high) == (other.low, other.typical, other.high), name

    # the worst sample first and last
    for order in (1, -1):
        samples = ["irev_light,ff_hot sample 1,2.9,mA,schematic", "irev_light,ff_hot sample 2,0.3,mA,schematic",
                   "irev_light,ff_hot sample 3,1.5,mA,schematic"][::order]
        found = summaries_of(written_case(tmp_path, [header] + samples))["irev_light"]
        assert (found.low, found.high) == (0.3, 2.9)


def test_typical_is_the_nominal_run(tmp_path):
    lines = [case_lines()[0],
             "irev_light,tt sample 1,2.0,mA,schematic", "irev_light,tt,1.5,mA,schematic",
             "irev_light,tt sample 2,2.2,mA,schematic",
             "vout_80ma,tt vdd=3.0,0.9990,V,schematic", "vout_80ma,tt vdd=3.6,0.9999,V,schematic",
             "vout_80ma,ff_hot vdd=3.6,1.0010,V,schematic"]
    found = summaries_of(written_case(tmp_path, lines))
    assert (found["irev_light"].typical, found["irev_light"].typical_note) == (1.5, "")
    assert found["vout_80ma"].typical == 0.9999


def test_source_of_each_row(tmp_path):
    found = summaries_of(CASE)
    assert found["loop_pm_full"].source == "model"
    assert found["loop_pm_low"].source == "model"
    assert found["ea_pm_full"].source == "schematic, erramp extracted"
    assert found["vout_80ma"].source == "schematic, erramp extracted"
    assert found["blanking_fast_cold"].source == "schematic"

    header, *lines = case_lines()
    extracted = [line.replace(",schematic", ",layout") for line in lines if line.startswith("ea_offset_sigma")]
    assert summaries_of(written_case(tmp_path, [header] + extracted))["ea_offset_sigma"].source == "extracted"


@pytest.mark.parametrize("column", tables.COLUMNS)
def test_a_missing_column_fails(tmp_path, column):
    kept = [position for position, name in enumerate(tables.COLUMNS) if name != column]
    lines = [",".join(tables.COLUMNS), "ea_pm_full,tt,63.5,deg,schematic"]
    cut = [",".join(line.split(",")[position] for position in kept) for line in lines]
    with pytest.raises(tables.DataError, match=column):
        tables.read_values(written_case(tmp_path, cut))


@pytest.mark.parametrize("line", [
    "ea_pm_full,tt,63.5x,deg,schematic",
    "ea_pm_full,tt,,deg,schematic",
    "ea_pm_full,tt,nan,deg,schematic",
    "ea_pm_full,tt,inf,deg,schematic",
    "ea_pm_full,tt,63.5",
    "ea_pm_full,tt volts,63.5,deg,schematic",
    "ea_pm_full,,63.5,deg,schematic",
    "ea_pm_full,tt,63.5,deg,drawn",
])
def test_an_unparsable_line_fails(tmp_path, line):
    with pytest.raises(tables.DataError):
        tables.read_values(written_case(tmp_path, [case_lines()[0], line]))


@pytest.mark.parametrize("line", [
    "ea_pm_wide,tt,63.5,deg,schematic",
    "ea_pm_full,tt,63.5,rad,schematic",
])
def test_a_row_unlike_the_configuration_fails(tmp_path, line):
    with pytest.raises(tables.DataError):
        summaries_of(written_case(tmp_path, [case_lines()[0], line]))


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(tables.DataError):
        tables.read_values(written_case(tmp_path, [case_lines()[0]]))


def test_pending_needs_a_reason(tmp_path):
    path = written_case(tmp_path, ["dawnbuck:spec:loop_pm_full   no figure yet", "", "model"], "pending")
    with pytest.raises(tables.DataError, match="model"):
        tables.read_pending(path)


def test_written_tables(tmp_path):
    pending = written_case(tmp_path, ["dawnbuck:spec:loop_pm_full\tthe bench_ is *not* built",
                                      "light_load_sweep            not built"], "pending")
    status = tables.main([str(CASE), "--run", "the CI run of commit 0000000", "--root", str(ROOT),
                          "--pending", str(pending), "--out", str(tmp_path / "doc")])
    assert status == 0

    characteristics = (tmp_path / "doc" / "characteristics.rst").read_text()
    first = characteristics.splitlines()[0]
    assert first.startswith(".. Generated by doc/datasheet_tables.py") and "Do not edit" in first
    assert "CI run of commit 0000000" in first and "the the" not in characteristics
    assert characteristics.count("\n   * - ") == 1 + len(tables.read_config(CONFIG, ROOT).specs)

    listed = (tmp_path / "doc" / "pending.rst").read_text()
    assert listed.splitlines()[0].startswith(".. Generated by doc/datasheet_tables.py")
    assert "bench\\_ is \\*not\\* built" in listed

    # any message, such as a line with too few cells, stops the parse
    for text in (characteristics, listed):
        docutils.core.publish_doctree(text, settings_overrides={"halt_level": 1, "report_level": 5})


def test_bad_values_leave_no_tables(tmp_path):
    bad = written_case(tmp_path, [case_lines()[0], "ea_pm_full,tt,63.5x,deg,schematic"])
    assert tables.main([str(bad), "--run", "CI run of commit 0000000", "--root", str(ROOT),
                        "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc").exists()
