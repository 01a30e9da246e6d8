import numpy as np
import pytest
from scipy import stats

from measure import cycles, drift

PERIOD = 1e-6


def wave(path, slope_mv=0.01, count=10, start=20e-6, points=200, names=("time", "v(out)"), noise=None):
    """v(out) rising slope_mv each cycle under a 2 mV ripple that cancels over whole cycles."""
    time = start + np.linspace(0, count * PERIOD, count * points + 1)
    phase = (time - start) / PERIOD
    value = 1.0 + slope_mv * 1e-3 * phase + 2e-3 * np.sin(2 * np.pi * phase)
    if noise is not None:
        value = value + np.append(np.repeat(noise, points), noise[-1])
    lines = [" ".join(names)] + [f"{t:.15e} {v:.15e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_cycle_means_of_a_pulse():
    step = 1e-6
    time = np.array([0, 0.25, 0.25 + step, 1 - step, 1, 1.125, 1.125 + step, 2]) * PERIOD
    value = np.array([1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    means = cycles.cycle_means(time, value, PERIOD)
    assert means == pytest.approx([0.25, 0.125], abs=1e-5)


@pytest.mark.parametrize("slope", [0.01, -0.02, 0.005])
def test_known_slope(tmp_path, capsys, slope):
    drift.main(["--folder", str(tmp_path), wave(tmp_path / "out.dat", slope_mv=slope).name])
    figures = printed(capsys)
    assert figures["drift_mv_per_cycle"] == pytest.approx(slope, abs=1e-6)
    assert figures["drift_error_mv_per_cycle"] == pytest.approx(0, abs=1e-6)
    assert figures["drift_cycles"] == 10


def test_error_is_the_slope_standard_error():
    means = np.array([0.3, -0.1, 0.25, 0.05, -0.2, 0.4, 0.1, 0.0, 0.35, -0.05]) * 1e-3
    slope, error = drift.drift(means)
    fit = stats.linregress(np.arange(means.size), means)
    assert slope == pytest.approx(fit.slope, rel=1e-9)
    assert error == pytest.approx(fit.stderr, rel=1e-9)


def test_start_leaves_out_earlier_cycles(tmp_path, capsys):
    path = wave(tmp_path / "out.dat", slope_mv=0.01, count=30, start=0,
                noise=np.concatenate((np.linspace(-5e-3, 0, 20), np.zeros(10))))
    drift.main(["--folder", str(tmp_path), "--start", "20e-6", path.name])
    figures = printed(capsys)
    assert figures["drift_cycles"] == 10
    assert figures["drift_mv_per_cycle"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("order", [["pwm=pwm.dat", "light=light.dat"], ["light=light.dat", "pwm=pwm.dat"]])
def test_labels_keep_their_tables(tmp_path, capsys, order):
    wave(tmp_path / "pwm.dat", slope_mv=0.012)
    wave(tmp_path / "light.dat", slope_mv=-0.003, count=40)
    drift.main(["--folder", str(tmp_path), *order])
    figures = printed(capsys)
    assert figures["drift_pwm_mv_per_cycle"] == pytest.approx(0.012, abs=1e-6)
    assert figures["drift_light_mv_per_cycle"] == pytest.approx(-0.003, abs=1e-6)
    assert figures["drift_light_cycles"] == 40


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="at least"):
        drift.drift([1.0, 1.0, 1.0])


def test_part_of_a_cycle_fails(tmp_path):
    path = wave(tmp_path / "out.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-50]) + "\n")
    with pytest.raises(ValueError, match="whole number of cycles"):
        drift.main(["--folder", str(tmp_path), path.name])


def test_start_off_an_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="clock edge"):
        drift.main(["--folder", str(tmp_path), "--start", "20.5e-6", wave(tmp_path / "out.dat").name])


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="v\\(out\\)"):
        drift.main(["--folder", str(tmp_path), wave(tmp_path / "out.dat", names=("time", "v(fb)")).name])


@pytest.mark.parametrize("text", ["", "time v(out)\n", "time v(out)\n1e-6 x\n2e-6 1\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "out.dat").write_text(text)
    with pytest.raises(ValueError):
        drift.main(["--folder", str(tmp_path), "out.dat"])


def test_no_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drift.main(["--folder", str(tmp_path), "out.dat"])


def test_stop_leaves_out_later_cycles(tmp_path, capsys):
    path = wave(tmp_path / "out.dat", slope_mv=-0.01, count=30, start=0,
                noise=np.concatenate((np.zeros(20), np.linspace(0, 5e-3, 10))))
    drift.main(["--folder", str(tmp_path), "--start", "10e-6", "--stop", "20e-6", path.name])
    figures = printed(capsys)
    assert figures["drift_cycles"] == 10
    assert figures["drift_mv_per_cycle"] == pytest.approx(-0.01, abs=1e-6)


def test_stop_off_an_edge_fails(tmp_path):
    path = wave(tmp_path / "out.dat", count=30, start=0)
    with pytest.raises(ValueError, match="whole number of cycles"):
        drift.main(["--folder", str(tmp_path), "--stop", "20.5e-6", path.name])
