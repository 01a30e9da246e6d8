import numpy as np
import pytest

from measure import startup

STEP = 10e-9


def table(duration, **signals):
    time = np.arange(round(duration / STEP) + 1) * STEP
    columns = {"time": time}
    for name, function in signals.items():
        columns[name] = np.asarray(function(time), dtype=float) * np.ones_like(time)
    return columns


def start_table(lead=0.034, dcm_edges=(50e-6, 60e-6, 180e-6)):
    """Output rising from 0 V to 1.005 V by 120 us, falling to 1.000 V by 140 us with a 6 mV bump at 130 us, ss_done
    at 150 us."""
    def output(t):
        rise = np.clip(t / 120e-6, 0, 1) * 1.005
        settle = np.where(t > 120e-6, -0.005 * np.clip((t - 120e-6) / 20e-6, 0, 1), 0.0)
        bump = 0.006 * np.exp(-((t - 130e-6) / 2e-6) ** 2)
        return rise + settle + bump

    def dcm(t):
        return 3.6 * (np.searchsorted(np.asarray(dcm_edges), t) % 2)

    def vref_ss(t):
        return np.clip(t / 120e-6, 0, 1)

    return table(200e-6, **{
        "v(out)": output,
        "i(vil)": lambda t: 0.08 + 0.09 * np.exp(-((t - 40e-6) / 5e-6) ** 2),
        "v(fb)": lambda t: vref_ss(t) + lead,
        "v(vdda)": lambda t: 3.6,
        "v(xtop.vref_ss)": vref_ss,
        "v(xtop.ss_done)": lambda t: 3.6 * (t > 150e-6),
        "v(xtop.dcm)": dcm,
    })


def test_crossing_both_directions():
    time = np.linspace(0, 1, 101)
    values = np.concatenate((np.linspace(0, 2, 51), np.linspace(2, 0, 51)[1:]))
    assert startup.crossing(time, values, 1.0) == pytest.approx(0.25)
    assert startup.crossing(time, values, 1.0, rising=False) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        startup.crossing(time, values, 3.0)


def test_entry_time_is_the_last_entry():
    time = np.linspace(0, 10, 1001)
    output = np.where(time < 2, time / 2, 1.0) + np.where((time > 5) & (time < 6), 0.03, 0.0)
    assert startup.entry_time(time, output) == pytest.approx(6.0, abs=0.011)
    with pytest.raises(ValueError):
        startup.entry_time(time, output + 0.05)


def test_largest_fall_in_either_order():
    assert startup.largest_fall([0.1, 0.3, 0.28, 0.5, 0.45]) == pytest.approx(0.05)
    assert startup.largest_fall([0.1, 0.3, 0.25, 0.5, 0.48]) == pytest.approx(0.05)
    assert startup.largest_fall([0.1, 0.2, 0.3]) == 0.0


def test_startup_figures():
    figures = startup.startup(start_table())
    assert figures["ss_done_us"] == pytest.approx(150, abs=0.02)
    assert figures["il_peak_ma"] == pytest.approx(170, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(8.5, abs=0.1)
    assert figures["settled_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["drift_mv_per_cycle"] == pytest.approx(0, abs=1e-6)
    assert figures["lead_mv"] == pytest.approx(34, abs=0.01)
    assert figures["dcm_changes"] == 2
    assert figures["fall_mv"] == 0.0
    assert figures["time_us"] == pytest.approx(0.98 / 1.005 * 120, abs=0.02)


def test_startup_entry_after_a_bump_out_of_the_band():
    columns = start_table()
    columns["v(out)"] = columns["v(out)"] + 0.02 * np.exp(-((columns["time"] - 130e-6) / 2e-6) ** 2)
    assert 130 < startup.startup(columns)["time_us"] < 134


def test_startup_lead_sign():
    assert startup.startup(start_table(lead=-0.02))["lead_mv"] == pytest.approx(-20, abs=0.01)


def test_prebias_figures():
    columns = table(100e-6, **{
        "v(out)": lambda t: 0.5 - 0.003 * np.exp(-((t - 20e-6) / 3e-6) ** 2) + np.where(t > 60e-6, 0.508, 0.0),
        "i(vil)": lambda t: np.where(t < 60e-6, -0.010, -0.030) * np.exp(-((t - 20e-6 - 60e-6 * (t > 60e-6)) / 1e-6) ** 2),
        "v(vdda)": lambda t: 3.6,
        "v(xtop.ss_done)": lambda t: 3.6 * (t > 60e-6),
    })
    figures = startup.prebias(columns)
    assert figures["droop_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["irev_ma"] == pytest.approx(10.0, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(-8.0, abs=0.01)


def test_powerup_first_edge():
    columns = table(60e-6, **{
        "v(out)": lambda t: 1.0,
        "i(vil)": lambda t: 0.0,
        "v(vdda)": lambda t: np.minimum(3.6, 3.6 * t / 40e-6),
        "v(xtop.hs)": lambda t: np.where((t > 30e-6) & (t % 1e-6 < 0.3e-6), np.minimum(3.6, 3.6 * t / 40e-6), 0.0),
        "v(xtop.ss_done)": lambda t: 3.6 * (t > 45e-6),
    })
    figures = startup.powerup(columns)
    assert figures["first_edge_us"] == pytest.approx(30.0, abs=0.02)
    assert figures["uvlo_v"] == pytest.approx(2.7, abs=0.01)


def test_powerup_ignores_the_dead_supply_and_catches_hs_already_high():
    time = np.arange(6001) * STEP
    supply = np.minimum(3.6, 3.6 * time / 40e-6)
    hs = np.where(time > 30e-6, supply, 0.0) + 1e-4
    assert startup.first_edge(time, supply, hs) == pytest.approx(30.0e-6, abs=2e-8)
    stuck = supply.copy()
    assert startup.first_edge(time, supply, stuck) == pytest.approx(1.0 / 3.6 * 40e-6, abs=2e-8)


def fast_table(current, output):
    """vdda rising to 3.6 V over 20 us, en_int rising with it at 20 us."""
    return table(30e-6, **{
        "v(out)": output,
        "i(vil)": current,
        "v(vdda)": lambda t: np.minimum(3.6, 3.6 * t / 20e-6),
        "v(xtop.en_int)": lambda t: np.where(t > 20e-6, 3.6, 0.0),
    })


def test_powerup_fast_reads_only_while_en_int_is_low():
    figures = startup.powerup_fast(fast_table(
        lambda t: 0.002 * np.exp(-((t - 5e-6) / 1e-6) ** 2) - 0.05 * np.exp(-((t - 26e-6) / 1e-6) ** 2),
        lambda t: 0.004 * np.exp(-((t - 8e-6) / 1e-6) ** 2) + np.where(t > 22e-6, 0.05, 0.0)))
    assert figures["en_int_us"] == pytest.approx(20.0, abs=0.02)
    assert figures["vdda_en_int_v"] == pytest.approx(3.6, abs=0.01)
    assert figures["il_off_ma"] == pytest.approx(2.0, abs=0.01)
    assert figures["out_peak_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["il_peak_ma"] == pytest.approx(50.0, abs=0.01)


def test_powerup_fast_current_of_either_sign():
    negative = startup.powerup_fast(fast_table(lambda t: -0.003 * np.exp(-((t - 5e-6) / 1e-6) ** 2) + 0.001 * (t < 8e-6),
                                               lambda t: 0.0))
    positive = startup.powerup_fast(fast_table(lambda t: 0.003 * np.exp(-((t - 5e-6) / 1e-6) ** 2) - 0.001 * (t < 8e-6),
                                               lambda t: 0.0))
    assert negative["il_off_ma"] == pytest.approx(2.0, abs=0.01)
    assert positive["il_off_ma"] == pytest.approx(2.0, abs=0.01)


def test_powerup_fast_en_int_high_once_vdda_is_live():
    columns = fast_table(lambda t: 0.0, lambda t: 0.0)
    columns["v(xtop.en_int)"] = columns["v(vdda)"].copy()
    assert startup.powerup_fast(columns)["en_int_us"] == pytest.approx(20.0 / 3.6, abs=0.02)


def test_powerup_fast_en_int_never_rising_fails():
    columns = fast_table(lambda t: 0.0, lambda t: 0.0)
    columns["v(xtop.en_int)"] = 0.0 * columns["v(vdda)"]
    with pytest.raises(ValueError):
        startup.powerup_fast(columns)


def test_restart_reverse_current_after_en_falls():
    columns = table(80e-6, **{
        "v(out)": lambda t: 1.0 + 0.004 * np.exp(-((t - 60e-6) / 2e-6) ** 2),
        "i(vil)": lambda t: -0.012 * np.exp(-((t - 15e-6) / 1e-6) ** 2) - 0.05 * np.exp(-((t - 5e-6) / 1e-6) ** 2),
        "v(vdda)": lambda t: 3.6,
        "v(en)": lambda t: 1.8 * ((t < 10e-6) | (t > 30e-6)),
        "v(xtop.ss_done)": lambda t: 3.6 * ((t < 10e-6) | (t > 50e-6)),
    })
    figures = startup.restart(columns, 10e-6)
    assert figures["irev_ma"] == pytest.approx(12.0, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(4.0, abs=0.05)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time v(out)\n0 0\n1e-8 0.1\n")
    with pytest.raises(KeyError):
        startup.main(["startup", "startup.dat", "--folder", str(tmp_path)])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time v(out)\n0 0\n1e-8 nonsense\n")
    with pytest.raises(ValueError):
        startup.main(["startup", "startup.dat", "--folder", str(tmp_path)])
