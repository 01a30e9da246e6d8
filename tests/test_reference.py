import numpy as np
import pytest

from measure import reference

ON = 5e-6
ENDS = [105e-6, 155e-6, 205e-6, 255e-6, 305e-6]
SUPPLIES = [3.6, 2.4, 3.0, 3.6, 4.2]
ARGUMENTS = ["--on", "5e-6", "--ends", ",".join(f"{end:g}" for end in ENDS)]
TABLE_ARGUMENTS = ["corner=levels.dat", "cold=cold.dat", "hot=hot.dat"]


def table(path, levels, started=35e-6, run_ua=20.0, off_ua=0.001, bias_ua=10.0):
    """Plateaus of vdda at SUPPLIES, vbg stepping to each level 20 us into its plateau, and zero until started."""
    time = np.linspace(0, ENDS[-1], 6101)
    starts = [0.0] + ENDS[:-1]
    vdda = np.select([time <= end for end in ENDS], SUPPLIES, SUPPLIES[-1])
    vbg = np.zeros_like(time)
    for begin, end, level in zip(starts, ENDS, levels):
        inside = (time > begin) & (time <= end)
        vbg[inside] = levels[max(0, starts.index(begin) - 1)]
        vbg[inside & (time > begin + 20e-6)] = level
    vbg[time < started] = 0.0
    supply_current = np.where(time < ON, -off_ua, -run_ua) * 1e-6
    lines = ["time v(vbg) v(vdda) i(vbat) i(vib)"]
    lines += [f"{t:.12e} {v:.12e} {s:.12e} {i:.12e} {bias_ua * 1e-6:.12e}"
              for t, v, s, i in zip(time, vbg, vdda, supply_current)]
    path.write_text("\n".join(lines) + "\n")
    return path.name


def written_tables(tmp_path):
    """The three tables that TABLE_ARGUMENTS names, each at a flat 1.0 V."""
    for argument in TABLE_ARGUMENTS:
        table(tmp_path / argument.partition("=")[2], [1.0] * 5)


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def run(tmp_path, capsys, corner, cold, hot, **options):
    names = [f"corner={table(tmp_path / 'levels.dat', corner, **options)}",
             f"cold={table(tmp_path / 'cold.dat', cold)}", f"hot={table(tmp_path / 'hot.dat', hot)}"]
    reference.main(["--folder", str(tmp_path)] + ARGUMENTS + names)
    return printed(capsys)


def test_known_levels(tmp_path, capsys):
    corner = [1.0010, 0.9980, 1.0000, 1.0012, 1.0030]
    figures = run(tmp_path, capsys, corner, [0.9995] * 5, [1.0004] * 5)
    assert figures["vbg_v"] == pytest.approx(1.0010, abs=1e-6)
    assert figures["vbg_mv"] == pytest.approx(1001.0, abs=1e-3)
    assert figures["vbg_2v4_v"] == pytest.approx(0.9980, abs=1e-6)
    assert figures["line_mv_per_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["vbg_cold_v"] == pytest.approx(0.9995, abs=1e-6)
    assert figures["vbg_hot_v"] == pytest.approx(1.0004, abs=1e-6)
    assert figures["iq_ua"] == pytest.approx(20.0, abs=1e-6)
    assert figures["iq_off_ua"] == pytest.approx(0.001, abs=1e-9)
    assert figures["ib10_ua"] == pytest.approx(10.0, abs=1e-6)


def test_start_time(tmp_path, capsys):
    figures = run(tmp_path, capsys, [1.0] * 5, [1.0] * 5, [1.0] * 5, started=45e-6)
    assert figures["start_us"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("low, high, expected", [(0.994, 1.004, 0.994), (0.996, 1.006, 1.006)])
def test_worst_in_either_direction(tmp_path, capsys, low, high, expected):
    figures = run(tmp_path, capsys, [1.001] * 5, [1.0, 1.0, low, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0, high])
    assert figures["vbg_worst_v"] == pytest.approx(expected, abs=1e-6)
    assert figures["worst_mv"] == pytest.approx(abs(expected - 1) * 1e3, abs=1e-3)


@pytest.mark.parametrize("low, high, expected", [(0.994, 1.004, 0.994), (0.996, 1.006, 1.006)])
def test_worst_swapped_tables(tmp_path, capsys, low, high, expected):
    figures = run(tmp_path, capsys, [1.001] * 5, [1.0, 1.0, 1.0, 1.0, high], [1.0, 1.0, low, 1.0, 1.0])
    assert figures["vbg_worst_v"] == pytest.approx(expected, abs=1e-6)


def test_missing_table_fails(tmp_path):
    table(tmp_path / "levels.dat", [1.0] * 5)
    table(tmp_path / "cold.dat", [1.0] * 5)
    with pytest.raises(ValueError, match="no hot table"):
        reference.main(["--folder", str(tmp_path)] + ARGUMENTS + ["corner=levels.dat", "cold=cold.dat"])


def test_missing_column_fails(tmp_path):
    written_tables(tmp_path)
    text = (tmp_path / "hot.dat").read_text().replace("i(vib)", "i(vother)")
    (tmp_path / "hot.dat").write_text(text)
    with pytest.raises(ValueError, match="hot table lacks i\\(vib\\)"):
        reference.main(["--folder", str(tmp_path)] + ARGUMENTS + TABLE_ARGUMENTS)


def test_garbled_value_fails(tmp_path):
    written_tables(tmp_path)
    lines = (tmp_path / "cold.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "cold.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        reference.main(["--folder", str(tmp_path)] + ARGUMENTS + TABLE_ARGUMENTS)


def test_plateau_beyond_table_fails(tmp_path):
    written_tables(tmp_path)
    with pytest.raises(ValueError, match="not inside the table"):
        reference.main(["--folder", str(tmp_path), "--on", "5e-6", "--ends", "105e-6,400e-6",
                        *TABLE_ARGUMENTS])


def test_missing_supply_fails(tmp_path):
    written_tables(tmp_path)
    with pytest.raises(ValueError, match="no plateau at 2.4 V"):
        reference.main(["--folder", str(tmp_path), "--on", "5e-6", "--ends", "105e-6,205e-6,255e-6,305e-6",
                        *TABLE_ARGUMENTS])
