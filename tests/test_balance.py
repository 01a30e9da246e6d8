import numpy as np
import pytest

from measure import balance

NAMES = ["time", "v(pvin)", "i(vpin)", "v(vdda)", "i(vdin)", "v(ibias)", "i(vib)", "v(out)", "i(vload)", "vcap", "i(vil)"]


def table(path, cycles=10, pvin_current=0.025, vcap=(1.0, 1.001), inductor=(0.04, 0.05), names=NAMES, lead=0.0):
    time = np.linspace(20e-6, 20e-6 + cycles * 1e-6, 1001)
    ramp = np.linspace(0, 1, time.size)
    columns = {"time": time, "v(pvin)": np.full_like(time, 3.6), "i(vpin)": np.full_like(time, pvin_current),
               "v(vdda)": np.full_like(time, 3.6), "i(vdin)": np.full_like(time, 100e-6),
               "v(ibias)": np.full_like(time, 1.1), "i(vib)": np.full_like(time, 10e-6),
               "v(out)": np.full_like(time, 1.0), "i(vload)": np.full_like(time, 0.08),
               "vcap": vcap[0] + (vcap[1] - vcap[0]) * ramp, "i(vil)": inductor[0] + (inductor[1] - inductor[0]) * ramp}
    if lead:
        columns = {name: np.concatenate(([values[0] - lead if name == "time" else 0.5], values))
                   for name, values in columns.items()}
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.12e}" for name in names) for row in range(columns["time"].size)]
    path.write_text("\n".join(lines) + "\n")
    return path


# 900 nJ from pvin, 3.6 nJ from vdda, 0.11 nJ from ibias, 800 nJ out, 10.005 nJ into the capacitor, 4.5 nJ into the inductor
def test_known_balance(tmp_path):
    result = balance.balance(balance.read_waveforms(table(tmp_path / "a.dat")))
    assert result["cycles"] == 10
    assert result["energy_in"] == pytest.approx(903.71e-9, rel=1e-9)
    assert result["energy_out"] == pytest.approx(800e-9, rel=1e-9)
    assert result["stored"] == pytest.approx(14.505e-9, rel=1e-6)
    assert result["efficiency"] == pytest.approx(814.505 / 903.71, rel=1e-9)


def test_falling_store_counts_against_the_output(tmp_path):
    result = balance.balance(balance.read_waveforms(table(tmp_path / "a.dat", vcap=(1.001, 1.0), inductor=(0.05, 0.04))))
    assert result["stored"] == pytest.approx(-14.505e-9, rel=1e-6)
    assert result["efficiency"] == pytest.approx(785.495 / 903.71, rel=1e-9)


def test_ripple_over_whole_cycles_cancels(tmp_path):
    path = table(tmp_path / "a.dat")
    columns = balance.read_waveforms(path)
    columns["i(vpin)"] = columns["i(vpin)"] + 0.02 * np.sin(2 * np.pi * 1e6 * columns["time"])
    assert balance.balance(columns)["energy_in"] == pytest.approx(903.71e-9, rel=1e-6)


def test_points_before_the_first_edge_are_left_out(tmp_path):
    result = balance.balance(balance.read_waveforms(table(tmp_path / "a.dat", lead=1.6e-9)))
    assert result["cycles"] == 10
    assert result["energy_in"] == pytest.approx(903.71e-9, rel=1e-9)
    assert result["stored"] == pytest.approx(14.505e-9, rel=1e-6)


@pytest.mark.parametrize("shift", [1.6e-9, -50e-9])
def test_start_off_an_edge_fails(tmp_path, shift):
    columns = balance.read_waveforms(table(tmp_path / "a.dat"))
    columns["time"] = columns["time"] + shift
    with pytest.raises(ValueError, match="clock edge"):
        balance.balance(columns)


def test_part_of_a_cycle_fails(tmp_path):
    with pytest.raises(ValueError, match="whole number of cycles"):
        balance.balance(balance.read_waveforms(table(tmp_path / "a.dat", cycles=10.5)))


def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="vcap"):
        balance.read_waveforms(table(tmp_path / "a.dat", names=[name for name in NAMES if name != "vcap"]))


@pytest.mark.parametrize("text", ["", "time v(pvin)\n", "1e-6 2\n3e-6 4\n5e-6 6\n",
                                  " ".join(NAMES) + "\n" + " 1" * 11 + "\n" + " 2" * 10 + " x\n" + " 3" * 11 + "\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        balance.read_waveforms(path)


def test_no_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        balance.main(["--folder", str(tmp_path), "a.dat"])


@pytest.mark.parametrize("order", [["light=light.dat", "pwm=pwm.dat"], ["pwm=pwm.dat", "light=light.dat"]])
def test_gain_is_light_less_pwm(tmp_path, capsys, order):
    table(tmp_path / "light.dat", pvin_current=0.025)
    table(tmp_path / "pwm.dat", pvin_current=0.030)
    balance.main(["--folder", str(tmp_path), *order, "--gain", "light,pwm"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    light = 100 * 814.505 / 903.71
    pwm = 100 * 814.505 / (903.71 + 180)
    assert float(printed["efficiency_light_pct"]) == pytest.approx(light, rel=1e-8)
    assert float(printed["efficiency_pwm_pct"]) == pytest.approx(pwm, rel=1e-8)
    assert float(printed["efficiency_gain_pts"]) == pytest.approx(light - pwm, rel=1e-7)
    assert float(printed["dstore_light_nj"]) == pytest.approx(14.505, rel=1e-6)


def test_unlabelled_table_prints_plain_names(tmp_path, capsys):
    table(tmp_path / "energy.dat")
    balance.main(["--folder", str(tmp_path), "energy.dat"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["efficiency_pct"]) == pytest.approx(100 * 814.505 / 903.71, rel=1e-8)
    assert float(printed["pin_uw"]) == pytest.approx(90371.0, rel=1e-8)
    assert float(printed["window_cycles"]) == 10
