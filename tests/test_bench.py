import math

import numpy as np
import pytest

from model import bench

HEADER = "* tt\n.temp 27\n.param vdd=3.6\n"


def blocks(compensator, delay=0.0, supply=3.6, rp=0.2, rn=0.2):
    return bench.Blocks(supply=supply, valley=0.4, amplitude=0.8, delay={"full": delay, "low": delay},
                        idle_threshold=200e-9, switches={"rp": rp, "rn": rn, "rpa": 2.0, "rna": 2.0},
                        offset=0.0, iq={}, compensator=compensator, amplifier={}, dc_gain={}, noise=None)


def integrator(unity_hz):
    frequency = np.logspace(0, 7, 3501)
    return frequency, -2 * np.pi * unity_hz / (2j * np.pi * frequency)


# simulation output

def test_figures_take_the_last_value_of_each_name():
    text = "x = 1\nnoise\n  gain_db = 1.2e+02 at= 3e-06\nx = -2.5E-3\n"
    assert bench.read_figures(text, ["x", "gain_db"]) == {"x": -2.5e-3, "gain_db": 120.0}


@pytest.mark.parametrize("text", ["y = 1\n", "x = nan\n", "x = \n", ""])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(bench.SimulationError):
        bench.read_figures(text, ["x"])


def test_response_table(tmp_path):
    path = tmp_path / "g.txt"
    path.write_text(" 1.0e3 -2.0 0.5\n 1.0e4 -1.0 0.25\n")
    frequency, response = bench.read_response(path)
    assert frequency.tolist() == [1e3, 1e4]
    assert response.tolist() == [-2.0 + 0.5j, -1.0 + 0.25j]


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [None, "", "1 2 3\n", "1 2 3\n2 abc 4\n", "1 2\n2 3\n", "2 1 1\n1 1 1\n",
                                  "1 nan 1\n2 1 1\n"])
def test_response_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "g.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.SimulationError):
        bench.read_response(path)


# decks

def test_compose_takes_the_header_and_cells_in_place_of_the_deck_own():
    body = "title line\n.include circuits/ramp.spice\n.param drive=3.0\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    deck = bench.compose(body, HEADER, "/x/cells.spice", 4.2, replace=[(r"^\.param drive=\S+$", ".param drive=4.2")],
                         extra='echo "y = 1"')
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert ".param vdd=4.2" in lines and ".param vdd=3.6" not in lines
    assert ".include /x/cells.spice" in lines and ".include circuits/ramp.spice" not in lines
    assert ".param drive=4.2" in lines
    assert lines.index('echo "y = 1"') == lines.index(".endc") - 1


def test_compose_refuses_a_replacement_that_does_not_match_once():
    with pytest.raises(bench.SimulationError):
        bench.compose("t\nr1 a 0 1k\n.end\n", HEADER, "c", 3.6, replace=[(r"^\.param drive=\S+$", "x")])
    with pytest.raises(bench.SimulationError):
        bench.compose("t\n.end\n", "* no supply\n", "c", 3.6)


def test_simulate_reads_ngspice_and_fails_on_a_missing_figure(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    assert bench.simulate(tmp_path, "divider", deck, ["vb"])["vb"] == pytest.approx(1.5)
    with pytest.raises(bench.SimulationError):
        bench.simulate(tmp_path, "divider", deck, ["vb", "va"])
    with pytest.raises(bench.SimulationError):
        bench.simulate(tmp_path, "broken", deck.replace("r2 b 0 3k", "r2 b 0 3k\nq9 b"), ["vb"])


# loop

def test_integrator_loop_well_below_resonance():
    # 80 mA at 3.6 V: 12.5 ohm load; the plant is vin/vramp = 4.5 times the divider, which
    # at 1 kHz is near its dc value r/(r + rs), so the loop crosses near 4.5 * 0.9 * 250 hz
    delay = 10e-6
    case = bench.Case("pwm", 3.6, 80e-3, "ccm", "pwm")
    result = bench.evaluate(case, blocks({"pwm": integrator(250.0)}, delay=delay))

    series_r = bench.INDUCTOR_R + 0.2 + 2 * bench.WIRING_R
    load_r = 1.0 / 80e-3
    crossover = 4.5 * load_r / (load_r + series_r) * 250.0
    assert result.crossover == pytest.approx(crossover, rel=0.01)

    # the divider's own lag at the crossover, then the delay's
    s = 2j * np.pi * crossover
    shunt = load_r * (bench.ESR + 1 / (s * bench.CAPACITANCE)) / (load_r + bench.ESR + 1 / (s * bench.CAPACITANCE))
    lag = -np.degrees(np.angle(shunt / (series_r + s * bench.INDUCTANCE + shunt)))
    assert result.margin == pytest.approx(90 - lag - 360 * crossover * delay, abs=0.3)


def test_light_mode_uses_segment_a():
    case_pwm = bench.Case("pwm", 3.6, 60e-3, "ccm", "pwm")
    case_light = bench.Case("light", 3.6, 60e-3, "ccm", "ccm")
    compensator = integrator(5.0)
    pwm = bench.evaluate(case_pwm, blocks({"pwm": compensator}))
    light = bench.evaluate(case_light, blocks({"ccm": compensator}))
    # segment a's 2 ohm in place of 0.2 ohm lowers the divider's dc gain
    load_r = 1.0 / 60e-3
    fixed = bench.INDUCTOR_R + 2 * bench.WIRING_R
    assert light.crossover / pwm.crossover == pytest.approx((load_r + fixed + 0.2) / (load_r + fixed + 2.0), rel=0.005)


def test_dcm_states_follow_the_idle_time():
    assert bench.dcm_states(300e-9, 200e-9) == ["dcm"]
    assert bench.dcm_states(200e-9, 200e-9) == ["dcm"]
    assert bench.dcm_states(100e-9, 200e-9) == ["ccm", "dcm"]
    assert bench.dcm_states(0.0, 200e-9) == ["ccm"]


def test_light_cases_cover_both_sides_of_the_boundary():
    cases = bench.light_cases(blocks({}))
    boundary = [case for case in cases if case.mark == "boundary"]
    assert {case.conduction for case in boundary} == {"dcm", "ccm"}
    assert [case.state for case in cases if case.load == pytest.approx(1e-3)] == ["dcm"]
    assert [case.state for case in cases if case.load == pytest.approx(80e-3)] == ["ccm"]


def result(mode, margin):
    return bench.Result(bench.Case(mode, 3.6, 10e-3, "ccm", "pwm"), 300e-9, 0.0, 50e3, margin)


def test_worst_in_both_orders():
    first, second = result("pwm", 61.0), result("pwm", 47.0)
    assert bench.worst([first, second, result("light", 20.0)], "pwm") is second
    assert bench.worst([second, first, result("light", 20.0)], "pwm") is second
    with pytest.raises(ValueError):
        bench.worst([first], "light")


# mean output, ripple and noise

def test_mean_output_from_offset_and_finite_gain():
    # comp 0.3 V below the follower's level needs 0.3 V / 1e4 more at fb
    assert bench.mean_output(1.0, 2e-3, 0.7, 1.0, 1e4) == pytest.approx(1.0 + 2e-3 + 30e-6, abs=1e-9)
    assert bench.mean_output(1.0, -2e-3, 1.3, 1.0, 1e4) == pytest.approx(1.0 - 2e-3 - 30e-6, abs=1e-9)


def test_ripple_of_a_triangle():
    ripple = bench.output_ripple(3.6, 80e-3, 0.0, 0.0)
    duty = bench.ccm_duty(3.6, 80e-3, 0.0, 0.0)
    current = (3.6 - 1.0) * duty / (bench.INDUCTANCE * bench.FSW)
    assert ripple == pytest.approx(current * (bench.ESR + 1 / (8 * bench.CAPACITANCE * bench.FSW)))
    assert 1e-3 < ripple < 2e-3


def test_noise_through_a_loop_that_passes_all():
    frequency = np.linspace(10, 1e6, 1001)
    density = np.full_like(frequency, 20e-9)
    large = np.full(frequency.shape, 1e6 + 0j)
    assert bench.output_noise(frequency, density, frequency, large) == pytest.approx(
        20e-9 * math.sqrt(1e6 - 10), rel=1e-3)
    small = np.full(frequency.shape, 1.0 + 0j)
    assert bench.output_noise(frequency, density, frequency, small) == pytest.approx(
        10e-9 * math.sqrt(1e6 - 10), rel=1e-3)


def test_main_fails_without_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() != 0


# fits

def test_two_poles_recovered_from_a_known_amplifier():
    frequency = np.logspace(0, 8, 801)
    fitted = bench.amplifier_poles(frequency, bench.loop.two_pole_gain(frequency, 1e6, 8.0, 20e6), 1e6)
    assert fitted["p1_hz"] == pytest.approx(8.0, rel=1e-3)
    assert fitted["p2_hz"] == pytest.approx(20e6, rel=1e-3)


def test_network_scale_recovered_from_a_known_compensator():
    frequency = np.logspace(1, 7, 601)
    nominal = bench.network.Network(r1=125e3, r2=145e3, r3=4.1e3, c1=68e-12, c2=2.2e-12, c3=76e-12)
    amplifier = bench.loop.two_pole_gain(frequency, 1e6, 8.0, 20e6)
    compensator = bench.loop.type3(frequency, 125e3, 145e3, 4.1e3, 68e-12 * 1.24, 2.2e-12 * 1.24, 76e-12 * 1.24,
                                   amp_gain=amplifier)
    scale, error = bench.network_scale(frequency, compensator, amplifier, nominal)
    assert scale == pytest.approx(1.24, rel=1e-3)
    assert error < 0.01
