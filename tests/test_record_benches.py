import numpy as np
import pytest

from records import step, sweep
from records.common import read_wave
from records.common import read_figures

LOG = """vfirst              =  9.943842e-01 from=  2.000000e-05 to=  2.500000e-05
load_ma = 0.5
light_mode = 1
settle_cycles = 40
window_cycles = 80
drift_mv_per_cycle = {drift}
vout_mean_v = 0.999198
vout_pp_mv = 0.7994
irev_peak_ma = 4.10557E-05
il_mean_ma = 0.49
pulses = 7
iq_ua = 93.6566
"""

POST = """efficiency_pct = 61.25
dstore_nj = -1.5
window_cycles = 80
"""


# printed figures

def test_echo_lines_read_and_meas_lines_skipped():
    figures = read_figures(LOG.format(drift="-0.0099925"))
    assert figures["iq_ua"] == 93.6566
    assert figures["irev_peak_ma"] == pytest.approx(4.10557e-5)
    assert figures["drift_mv_per_cycle"] == pytest.approx(-0.0099925)
    assert "vfirst" not in figures


def test_empty_value_is_missing():
    assert "efficiency_pct" not in read_figures("efficiency_pct = \npulses = 3\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        read_figures("efficiency_pct = 6l.2\n")


# sweep table

def run(tmp_path, name, text, post=POST):
    folder = tmp_path / "spec" / "sweep" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    if text is not None:
        (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_settled_point(tmp_path):
    row = sweep.point("light", 0.5e-3, run(tmp_path, "tt_iload_0.0005_light_1_vdd_3.6", LOG.format(drift="0.004")))
    assert row["status"] == "settled"
    assert row["load_ma"] == "0.5"
    assert float(row["efficiency_pct"]) == 61.25
    assert float(row["pulses"]) == 7


@pytest.mark.parametrize("drift", ["0.03", "-0.03"])
def test_drift_beyond_limit_either_sign_is_unsettled(tmp_path, drift):
    row = sweep.point("light", 0.5e-3, run(tmp_path, "tt_iload_0.0005_vdd_3.6", LOG.format(drift=drift)))
    assert row["status"] == "unsettled"
    assert float(row["efficiency_pct"]) == 61.25


def test_missing_figure_is_failed(tmp_path):
    post = POST.replace("efficiency_pct = 61.25\n", "efficiency_pct = \n")
    row = sweep.point("light", 0.5e-3, run(tmp_path, "tt_iload_0.0005_vdd_3.6", LOG.format(drift="0.001"), post))
    assert row["status"].startswith("failed")
    assert "efficiency_pct" in row["status"]
    assert "efficiency_pct" not in row


def test_missing_balance_is_failed(tmp_path):
    row = sweep.point("light", 0.5e-3, run(tmp_path, "tt_iload_0.0005_vdd_3.6", LOG.format(drift="0.001"), None))
    assert row["status"] == "failed: efficiency_pct dstore_nj not printed"


def test_missing_run_is_kept_as_failed(tmp_path):
    run(tmp_path, "tt_iload_0.001_light_1_vdd_3.6", LOG.format(drift="0.001"))
    run(tmp_path, "tt_iload_0.0001_light_1_vdd_3.6", None)
    modes = [["light", str(tmp_path), "signoff sim"]]
    rows = sweep.table(modes, [0.0001, 0.0002, 0.001])
    assert [row["load_ma"] for row in rows] == ["0.1", "0.2", "1"]
    assert rows[0]["status"] == "failed: not run"
    assert rows[1]["status"] == "failed: not run"
    assert rows[2]["status"] == "settled"


@pytest.mark.parametrize("names", [("tt_iload_0.0001_vdd_3.6", "tt_iload_0.001_vdd_3.6"),
                                   ("tt_iload_0.001_vdd_3.6", "tt_iload_0.0001_vdd_3.6")])
def test_loads_are_not_confused(tmp_path, names):
    for name in names:
        run(tmp_path, name, "")
    folders = sweep.run_folders(tmp_path)
    assert folders[0.0001].name == "tt_iload_0.0001_vdd_3.6"
    assert folders[0.001].name == "tt_iload_0.001_vdd_3.6"


# load step

def exponential(time, start, size, tau):
    return np.where(time >= start, size * np.exp(-(time - start) / tau), 0.0)


@pytest.fixture
def time():
    return np.arange(0, 160e-6 + 1e-9, 5e-9)


def test_step_known_answers(time):
    # 30 mV dip with a 5 us tail onto 0.9995 V, then a 25 mV peak with a 4 us tail back onto 1.0 V, each
    # starting half-way through its edge
    vout = np.where(time < 40.5e-6, 1.0, np.where(time < 100.5e-6, 0.9995, 1.0))
    vout = vout - exponential(time, 40.5e-6, 0.030, 5e-6) + exponential(time, 100.5e-6, 0.025, 4e-6)

    rise = step.edge_figures(time, vout, 40e-6, 100e-6)
    assert rise["mean_before_v"] == pytest.approx(1.0, abs=1e-9)
    assert rise["mean_after_v"] == pytest.approx(0.9995, abs=1e-6)
    assert rise["undershoot_mv"] == pytest.approx(30.5, abs=0.01)
    assert rise["overshoot_mv"] == pytest.approx(0, abs=0.01)
    assert rise["recovery_us"] == pytest.approx(0.5 + 5 * np.log(30 / 2), abs=0.01)

    fall = step.edge_figures(time, vout, 100e-6, 160e-6)
    assert fall["mean_before_v"] == pytest.approx(0.9995, abs=1e-6)
    assert fall["overshoot_mv"] == pytest.approx(25.5, abs=0.01)
    assert fall["undershoot_mv"] == pytest.approx(0, abs=1e-3)
    assert fall["recovery_us"] == pytest.approx(0.5 + 4 * np.log(25 / 2), abs=0.01)


@pytest.mark.parametrize("order", [(45e-6, 50e-6), (50e-6, 45e-6)])
def test_extremes_in_either_order(time, order):
    dip_at, peak_at = order
    vout = np.full_like(time, 1.0)
    vout[np.argmin(np.abs(time - dip_at))] -= 0.012
    vout[np.argmin(np.abs(time - peak_at))] += 0.007
    figures = step.edge_figures(time, vout, 40e-6, 100e-6)
    assert figures["undershoot_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(7, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(10, abs=0.01)


def test_output_ringing_to_the_end_is_not_settled(time):
    vout = 1.0 + np.where(time > 40e-6, 0.003 * np.sin(2 * np.pi * time / 4e-6), 0.0)
    assert step.edge_figures(time, vout, 40e-6, 100e-6)["recovery_us"] is None


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1e-6, 3e-6])
    value = np.array([0.0, 1.0, 3.0])
    assert step.window_mean(time, value, 0.5e-6, 2.5e-6) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        step.window_mean(time, value, 0.5e-6, 4e-6)


def test_wave_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out) i(vil)\n 0 1.0 0.01\n 1e-9 1.001 0.02\n")
    wave = read_wave(path)
    assert list(wave) == ["time", "v(out)", "i(vil)"]
    assert wave["i(vil)"][1] == 0.02


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1.0\n 1e-9 l.0\n",
                                  " time v(out)\n 0 1.0\n 1e-9\n", " time v(out)\n 0 1.0\n 0 1.0\n"])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wave(tmp_path / "wave.txt")
