import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from model import loop, startup, transient

CASE = Path(__file__).resolve().parent / "cases" / "model_parameters.json"
TREE = json.loads(CASE.read_text())


def parameters(**changes):
    tree = copy.deepcopy(TREE)
    tree.update(changes)
    return transient.parse_parameters(json.dumps(tree))


def stage(on_r=0.2, off_r=0.2, series_r=1.08, esr=0.0, zero_cross=False, vin=3.6):
    return transient.Stage(vin, on_r, off_r, series_r, zero_cross, esr=esr)


# parameter file

def test_reads_the_case_file():
    read = transient.read_parameters(CASE)
    assert read.corner == "round"
    assert read.network["dcm"].r2 == 2 * read.network["ccm"].r2
    assert read.switches["3.6"].cgp == pytest.approx(60e-12)
    assert read.delay["low"] == pytest.approx(60e-9)
    assert read.iq["full"] == pytest.approx(200e-6)
    assert read.idle_threshold == pytest.approx(200e-9)


def test_offset_may_be_negative_and_moves_the_output():
    low = transient.Converter(parameters(offset_mv=-2.0), 3.6, "pwm")
    state, _ = low.settled(40e-3)
    assert low.output(state, 40e-3) == pytest.approx(0.998, abs=2e-5)


def without(path):
    tree = copy.deepcopy(TREE)
    node = tree
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    return json.dumps(tree)


def replaced(path, value):
    tree = copy.deepcopy(TREE)
    node = tree
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    return json.dumps(tree)


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[1, 2]",
    json.dumps(TREE)[:-40],
    without(("corner",)),
    without(("vref_v",)),
    without(("amp", "low", "p2_hz")),
    without(("network", "dcm")),
    without(("switches", "4.2", "rna")),
    without(("switches", "3.0")),
    without(("iq_ua", "low")),
    without(("shortest_pulse_ns",)),
    replaced(("ramp", "amplitude_v"), "0.8"),
    replaced(("ramp", "amplitude_v"), None),
    replaced(("switches", "3.6", "rp"), -0.27),
    replaced(("network", "ccm", "c3"), 0),
    replaced(("pwm_delay_ns", "full"), True),
    replaced(("corner",), "../tt"),
    replaced(("corner",), 7),
    json.dumps(TREE).replace("0.27", "NaN", 1),
    json.dumps(TREE).replace("0.27", "Infinity", 1),
])
def test_garbled_parameters_fail(text):
    with pytest.raises(transient.ParameterError):
        transient.parse_parameters(text)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(transient.ParameterError, match="cannot read"):
        transient.read_parameters(tmp_path / "absent.json")


# modulator

def test_duty_from_ramp_and_delay():
    # comp 0.6 V on a 0.4 V valley and 0.8 V ramp crosses at a quarter, plus 30 ns of delay
    assert transient.duty(0.6, 0.4, 0.8, 30e-9, 1e6) == pytest.approx(0.28)
    assert transient.duty(0.2, 0.4, 0.8, 30e-9, 1e6) == 0.0
    assert transient.duty(1.5, 0.4, 0.8, 30e-9, 1e6) == 1.0


# power stage

def test_open_loop_lc_step_has_its_damping():
    # from rest, duty 0.5 of 2 V, no load: zeta = R / 2 sqrt(C / L) = 0.7 with 1.4 ohm, 10 uH and 10 uF
    lc = stage(on_r=0.0, off_r=0.0, series_r=1.4, vin=2.0)
    solution = integrate.solve_ivp(lambda t, x: transient.power_rates(lc, 0.5, x[0], x[1], 0.0),
                                   (0, 300e-6), [0.0, 0.0], method="Radau", rtol=1e-9, atol=1e-12,
                                   max_step=0.2e-6)
    zeta = 0.7
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    peak_time = np.pi / (1e5 * np.sqrt(1 - zeta ** 2))
    assert solution.y[1].max() == pytest.approx(1.0 * (1 + overshoot), rel=1e-3)
    assert solution.t[np.argmax(solution.y[1])] == pytest.approx(peak_time, rel=0.01)
    assert solution.y[1, -1] == pytest.approx(1.0, rel=1e-3)


def test_power_stage_linearised_is_the_ccm_plant():
    lc = stage(esr=5e-3)
    load, d0 = 40e-3, 0.3
    vcap = d0 * 3.6 - load * 1.28

    def output_rates(x, d):
        return np.array(transient.power_rates(lc, d, x[0], x[1], load))

    x0, h = np.array([load, vcap]), 1e-7
    assert np.allclose(output_rates(x0, d0), 0, atol=1e-6)
    a = np.column_stack([(output_rates(x0 + h * e, d0) - output_rates(x0 - h * e, d0)) / (2 * h)
                         for e in np.eye(2)])
    b = (output_rates(x0, d0 + h) - output_rates(x0, d0 - h)) / (2 * h)
    c = np.array([lc.esr, 1.0])

    # the model's load is a current source, so the plant's load resistance is open
    f = np.array([100.0, 15.9e3, 1e5])
    model = [c @ np.linalg.solve(2j * np.pi * fk * np.eye(2) - a, b) for fk in f]
    expected = loop.ccm_plant(f, 3.6, 1.0, lc.inductance, 1.28, lc.capacitance, lc.esr, 1e12)
    assert np.allclose(model, expected, rtol=1e-4)


def test_dcm_intervals_at_10_ma_from_the_ideal_triangle():
    # d1 = sqrt(2 L fsw i vout / (vin (vin - vout))) = 0.1462, d2 = d1 (vin - vout) / vout = 0.3801
    ideal = stage(on_r=0.0, off_r=0.0, series_r=0.0, zero_cross=True)
    span = transient.intervals(ideal, 0.146176, 10e-3, 1.0)
    assert not span.continuous
    assert span.falling == pytest.approx(0.380058, rel=1e-4)
    assert span.idle == pytest.approx(0.473765, rel=1e-4)
    assert transient.inductor_voltage(ideal, 0.146176, 10e-3, 1.0) == pytest.approx(0, abs=1e-5)

    # more current than the triangle carries is continuous conduction
    assert transient.intervals(ideal, 0.146176, 50e-3, 1.0).continuous


def test_skipped_cycle_holds_the_zero_cross():
    light = stage(zero_cross=True)
    assert transient.intervals(light, 0.0, 0.0, 1.0).idle == 1.0
    span = transient.intervals(light, 0.0, 5e-3, 1.0)
    assert not span.continuous and span.idle == 1.0
    assert transient.inductor_voltage(light, 0.0, 5e-3, 1.0) == pytest.approx(-1.0)


def test_zero_cross_stops_reverse_current_pwm_does_not():
    pwm, light = stage(), stage(zero_cross=True)
    assert transient.power_rates(pwm, 0.0, 0.0, 1.0, 0.0)[0] < 0
    assert transient.power_rates(light, 0.0, 0.0, 1.0, 0.0)[0] == 0.0
    assert transient.power_rates(light, 0.1, -1e-6, 1.0, 0.0)[0] > 0


# compensation

def test_network_and_amplifier_linearised_are_type3():
    net, amp = parameters().network["ccm"], parameters().amplifier["full"]

    def rates(x, fb):
        return np.array(transient.compensation_rates(net, amp, 1.0, fb, *x))

    comp = 0.6
    fb0 = 1.0 - comp / amp.a0
    x0 = np.array([0.0, fb0 - comp, fb0 - comp, comp, comp])
    assert np.allclose(rates(x0, fb0), 0, atol=1e-6)

    h = 1e-6
    a = np.column_stack([(rates(x0 + h * e, fb0) - rates(x0 - h * e, fb0)) / (2 * h) for e in np.eye(5)])
    b = (rates(x0, fb0 + h) - rates(x0, fb0 - h)) / (2 * h)
    f = np.array([10.0, 3e3, 3e4, 3e5, 3e6])
    model = np.array([np.linalg.solve(2j * np.pi * fk * np.eye(5) - a, b)[4] for fk in f])
    gain = loop.two_pole_gain(f, amp.a0, amp.p1, amp.p2)
    expected = loop.type3(f, net.r1, net.r2, net.r3, net.c1, net.c2, net.c3, amp_gain=gain)
    assert np.allclose(model, expected, rtol=1e-4)


# converter

def test_settled_pwm_point_is_the_hand_duty():
    # d = (1 + 0.08 (1.08 + 0.21)) / (3.6 - 0.08 (0.30 - 0.21)) = 0.30706
    # comp = 0.4 + 0.8 (d - 0.03) = 0.62165, vout = 1 - comp / 1e5
    converter = transient.Converter(parameters(), 3.6, "pwm")
    state, dcm = converter.settled(80e-3)
    assert dcm is False
    assert converter.duty(state[6], dcm) == pytest.approx(0.307057, abs=2e-6)
    assert state[6] == pytest.approx(0.621645, abs=2e-6)
    assert converter.output(state, 80e-3) == pytest.approx(0.9999937835, abs=1e-9)
    assert np.allclose(converter.rates(state, 80e-3, dcm), 0, atol=1e-6)


def test_settled_light_point_agrees_with_the_loop_equations():
    converter = transient.Converter(parameters(), 3.6, "light")
    state, dcm = converter.settled(10e-3)
    span = converter.conduction(state, 10e-3, dcm)
    vout = converter.output(state, 10e-3)
    point = loop.dcm_point(3.6, vout, 10e-3, transient.INDUCTANCE, transient.FSW,
                           converter.stage.series_r, converter.stage.on_r, converter.stage.off_r)
    assert dcm is True
    assert span.rising == pytest.approx(point.on, rel=1e-6)
    assert span.falling == pytest.approx(point.off, rel=1e-6)
    assert np.allclose(converter.rates(state, 10e-3, dcm), 0, atol=1e-6)


def test_output_carries_the_esr_drop():
    converter = transient.Converter(parameters(), 3.6, "pwm")
    state = np.array([50e-3, 1.0, 0.0, 0.4, 0.4, 0.6, 0.6])
    assert converter.output(state, 40e-3) == pytest.approx(1.0 + 5e-3 * 10e-3, abs=1e-12)
    assert converter.output(state, 60e-3) == pytest.approx(1.0 - 5e-3 * 10e-3, abs=1e-12)


def test_comparator_delay_follows_the_mode():
    # comp at the valley: the on-time is the delay alone, 30 ns at full bias and 60 ns in light-load mode
    assert transient.Converter(parameters(), 3.6, "pwm").duty(0.4, False) == pytest.approx(0.03)
    assert transient.Converter(parameters(), 3.6, "light").duty(0.4, True) == pytest.approx(0.06)
    assert transient.Converter(parameters(), 3.6, "light").duty(0.4, False) == pytest.approx(0.06)


def test_settled_start_stays_settled():
    converter = transient.Converter(parameters(), 3.0, "pwm")
    state, dcm = converter.settled(30e-3)
    trace, _, _ = converter.run(lambda t: 30e-3, 20, state, dcm)
    assert np.ptp(trace.output) < 1e-6


def test_load_step_dips_then_recovers():
    converter = transient.Converter(parameters(), 3.6, "pwm")
    state, dcm = converter.settled(10e-3)
    trace, end, _ = converter.run(lambda t: 10e-3 if t < 5e-6 else 80e-3, 120, state, dcm)
    settled = converter.output(converter.settled(80e-3)[0], 80e-3)
    assert trace.output.min() < settled - 5e-3
    assert trace.output.max() < settled + 1e-4
    assert converter.output(end, 80e-3) == pytest.approx(settled, abs=1e-3)


def test_dcm_rule():
    assert transient.next_dcm(True, False, False, 250e-9, 200e-9) is True
    assert transient.next_dcm(True, False, False, 200e-9, 200e-9) is True
    assert transient.next_dcm(True, True, False, 100e-9, 200e-9) is True
    assert transient.next_dcm(True, False, False, 100e-9, 200e-9) is False
    assert transient.next_dcm(True, True, True, 0.0, 200e-9) is False
    assert transient.next_dcm(False, True, False, 500e-9, 200e-9) is False


def test_dcm_cleared_in_continuous_conduction_and_set_again():
    converter = transient.Converter(parameters(), 3.6, "light")
    state, dcm = converter.settled(5e-3)
    assert dcm is True
    trace, state, dcm = converter.run(lambda t: 60e-3 if t < 200e-6 else 5e-3, 400, state, dcm)
    time_us = trace.time * 1e6
    assert not trace.dcm[(time_us > 150) & (time_us < 200)].any()
    assert trace.dcm[time_us > 390].all()
    assert converter.settings[True].network.r2 == 2 * converter.settings[False].network.r2
    assert (converter.settings[True].amplifier.p1, converter.settings[False].amplifier.p1) == (25.0, 100.0)


def test_bad_mode_and_supply_fail():
    with pytest.raises(ValueError):
        transient.Converter(parameters(), 3.6, "burst")
    with pytest.raises(ValueError):
        transient.Converter(parameters(), 5.0, "pwm")


# losses

def test_pwm_loss_at_80_ma_by_hand():
    converter = transient.Converter(parameters(), 3.6, "pwm")
    loss = transient.losses(converter, 80e-3)
    d = 0.307057
    vout = 0.9999937835
    ripple = (3.6 - vout - 0.08 * (0.30 + 1.08)) * d / 10.0
    square = 0.08 ** 2 + ripple ** 2 / 12
    assert loss.conduction == "ccm"
    assert loss.resistive == pytest.approx(square * (1.08 + d * 0.30 + (1 - d) * 0.21), rel=1e-5)
    assert loss.gate == pytest.approx(90e-12 * 3.6 ** 2 * 1e6, rel=1e-9)
    assert loss.controller == pytest.approx(200e-6 * 3.6, rel=1e-9)
    total = loss.resistive + loss.gate + loss.controller
    assert loss.efficiency == pytest.approx(vout * 0.08 / (vout * 0.08 + total), rel=1e-9)


def test_light_loss_segment_a_and_bursts():
    converter = transient.Converter(parameters(), 3.6, "light")
    steady = transient.losses(converter, 10e-3)
    assert steady.conduction == "dcm"

    # a triangle from zero to the peak has a mean square of peak^2 / 3 over each interval
    stage = converter.stage
    point = loop.dcm_point(3.6, steady.vout, 10e-3, stage.inductance, stage.fsw,
                           stage.series_r, stage.on_r, stage.off_r)
    expected = point.peak ** 2 / 3 * (point.on * (stage.on_r + stage.series_r)
                                      + point.off * (stage.off_r + stage.series_r))
    assert steady.resistive == pytest.approx(expected, rel=1e-5)
    assert steady.gate == pytest.approx(90e-12 * 3.6 ** 2 * 1e6 / 8, rel=1e-9)
    assert steady.controller == pytest.approx(50e-6 * 3.6, rel=1e-9)

    # below the shortest pulse, pulses of 90 ns in just enough cycles to carry the load
    light = transient.losses(converter, 0.5e-3)
    assert light.conduction == "bursts"
    assert light.on_time == pytest.approx(90e-9)
    _, _, pulse_mean = transient.lone_pulse(converter.stage, 0.09, light.vout)
    assert light.pulse_share * pulse_mean == pytest.approx(0.5e-3, rel=1e-9)
    assert light.gate == pytest.approx(light.pulse_share * steady.gate, rel=1e-9)
    assert 0 < light.pulse_share < 1


def test_peak_current_of_both_conduction_modes():
    pwm = transient.Converter(parameters(), 3.6, "pwm")
    state, dcm = pwm.settled(80e-3)
    d, vout = 0.307057, 0.9999937835
    ripple = (3.6 - vout - 0.08 * (0.30 + 1.08)) * d / 10.0
    assert pwm.peak_current(state, 80e-3, dcm) == pytest.approx(0.08 + ripple / 2, rel=1e-5)

    light = transient.Converter(parameters(), 3.6, "light")
    state, dcm = light.settled(10e-3)
    stage = light.stage
    point = loop.dcm_point(3.6, light.output(state, 10e-3), 10e-3, stage.inductance, stage.fsw,
                           stage.series_r, stage.on_r, stage.off_r)
    assert light.peak_current(state, 10e-3, dcm) == pytest.approx(point.peak, rel=1e-5)


def test_lone_pulse_triangle():
    # ideal: peak = 0.09 us x 2.6 V / 10 uH = 23.4 mA, fall 23.4 mA x 10 uH / 1 V = 234 ns, mean 3.861 mA
    ideal = stage(on_r=0.0, off_r=0.0, series_r=0.0, zero_cross=True)
    peak, d2, mean = transient.lone_pulse(ideal, 0.09, 1.0)
    assert peak == pytest.approx(23.4e-3)
    assert d2 == pytest.approx(0.234)
    assert mean == pytest.approx(23.4e-3 * 0.324 / 2)


LOADED = startup.Start("pwm", 3.6, 12.5)


@pytest.fixture(scope="module")
def loaded():
    model = startup.StartUp(parameters(), LOADED)
    return model, model.run()


# soft-start

def test_linear_rise_taper_and_handover():
    # 5 mV/us to 0.9 V at 180 us, then 1 - 0.1 exp(-t / 20 us) until within 3 mV: 180 + 20 ln(100 / 3) us
    soft = startup.SoftStart()
    assert soft.level(-1e-6, 1.0) == 0.0
    assert soft.level(100e-6, 1.0) == pytest.approx(0.5)
    assert soft.level(180e-6, 1.0) == pytest.approx(0.9)
    assert soft.level(200e-6, 1.0) == pytest.approx(1 - 0.1 * math.exp(-1))
    assert soft.done(1.0) == pytest.approx(250.1312e-6, abs=1e-10)
    assert soft.level(soft.done(1.0) - 1e-12, 1.0) == pytest.approx(0.997, abs=1e-9)
    assert soft.level(soft.done(1.0), 1.0) == 1.0

    # slope and time constant read back from the waveform
    rise = np.linspace(20e-6, 160e-6, 50)
    assert np.polyfit(rise, [soft.level(t, 1.0) for t in rise], 1)[0] == pytest.approx(5e3, rel=1e-9)
    taper = np.linspace(185e-6, 245e-6, 50)
    gap = [math.log(1.0 - soft.level(t, 1.0)) for t in taper]
    assert -1 / np.polyfit(taper, gap, 1)[0] == pytest.approx(20e-6, rel=1e-9)


def test_ramp_without_taper_runs_into_the_handover():
    soft = startup.SoftStart(taper=0.0)
    assert soft.done(1.0) == pytest.approx(199.4e-6)
    assert soft.level(199e-6, 1.0) == pytest.approx(0.995)
    assert soft.level(199.4e-6, 1.0) == 1.0


def test_mim_factor_scales_slope_and_time_constant():
    # 25 % more capacitance: 4 mV/us to 0.9 V at 225 us, 25 us from there
    soft = startup.soft_start(parameters(mim_factor=1.25))
    assert (soft.slope, soft.tau, soft.taper) == (pytest.approx(4e3), pytest.approx(25e-6), 0.1)
    assert soft.done(1.0) == pytest.approx(225e-6 + 25e-6 * math.log(100 / 3))
    assert startup.soft_start(parameters()) == startup.SoftStart()


def test_mid_ramp_is_halfway_from_the_start():
    soft = startup.SoftStart()
    assert startup.mid_ramp(soft, 1.0, 0.0) == pytest.approx(100e-6)
    assert startup.mid_ramp(soft, 1.0, 0.5) == pytest.approx(150e-6)
    assert startup.mid_ramp(soft, 1.0, 0.85) == pytest.approx(180e-6 + 20e-6 * math.log(100 / 75))


@pytest.mark.parametrize("value", ["1.1", 0, -1.1, None, True, float("nan")])
def test_garbled_mim_factor_fails(value):
    text = json.dumps(dict(TREE, mim_factor=value))
    with pytest.raises(transient.ParameterError):
        transient.parse_parameters(text)


def test_missing_valley_fails():
    tree = copy.deepcopy(TREE)
    del tree["ramp"]["valley_v"]
    with pytest.raises(transient.ParameterError, match="ramp.valley_v"):
        transient.parse_parameters(json.dumps(tree))


@pytest.mark.parametrize("change", [
    {"slope": 0.0}, {"slope": -5e3}, {"tau": 0.0}, {"handover": 0.0}, {"taper": -0.1}, {"clamp": -0.02},
    {"taper": 2e-3}, {"slope": float("nan")}, {"tau": "20e-6"}, {"handover": None}, {"clamp": True},
])
def test_garbled_soft_start_fails(change):
    with pytest.raises(ValueError):
        replace(startup.SoftStart(), **change)


def test_taper_wider_than_the_ramp_fails():
    with pytest.raises(ValueError):
        startup.soft_start(parameters(), startup.SoftStart(taper=1.0))


# figures

def test_entry_time_into_the_band():
    time = np.arange(0, 100e-6, 1e-6)
    output = np.minimum(time / 50e-6 + 0.005, 1.0)
    assert startup.entry_time(time, output) == pytest.approx(48.75e-6)
    output[70] = 1.03
    assert startup.entry_time(time, output) == pytest.approx(70e-6 + 1e-6 / 3)
    output[-1] = 0.97
    assert math.isnan(startup.entry_time(time, output))


# start-up

def test_lead_is_the_integrator_current_through_r1(loaded):
    # C1 and C2 charge at vref_ss's slope less comp's, and R1 carries their current
    model, trace = loaded
    network = model.parameters.network["ccm"]
    middle = startup.mid_ramp(model.soft, 1.0, 0.0)
    lead = startup.figures(model, trace).lead
    expected = network.r1 * (network.c1 + network.c2) * (model.soft.slope - startup.comp_slope(trace, middle))
    assert lead == pytest.approx(expected, rel=0.02)

    # comp rises at the duty's rate, amplitude (vout + i R) / vin, with 1.39 ohm of drops at 80 mA and 12.5 ohm
    duty_rate = model.soft.slope * (1 + 1.39 / 12.5) / 3.6
    assert lead == pytest.approx(network.r1 * (network.c1 + network.c2) * model.soft.slope * (1 - 0.8 * duty_rate
                                                                                              / model.soft.slope),
                                 rel=0.03)
    assert 0.030 < lead < 0.037


def test_taper_takes_the_lead_out_of_the_overshoot(loaded):
    model, trace = loaded
    tapered = startup.figures(model, trace)
    abrupt_model = startup.StartUp(model.parameters, LOADED, replace(model.soft, taper=0.0))
    abrupt = startup.figures(abrupt_model, abrupt_model.run())
    assert abrupt.lead == pytest.approx(tapered.lead, rel=1e-3)
    assert 0.8 * abrupt.lead < abrupt.overshoot < 1.5 * abrupt.lead
    assert tapered.overshoot < 0.25 * tapered.lead
    assert tapered.startup < tapered.done < 260e-6


def test_loaded_start_stays_continuous_with_the_floor_held(loaded):
    model, trace = loaded
    ramp = trace.time < trace.done
    assert not trace.dcm.any()
    assert trace.comp[ramp].min() >= model.floor - 1e-6
    rise = (trace.time > 10e-6) & (trace.time < model.soft.linear_end(1.0))
    assert np.all(np.diff(trace.output[rise]) > 0)
    assert 0.15 < trace.peak.max() < 0.2


def test_pre_charged_start_never_pulls_the_output_down():
    # nothing switches until vref_ss nears 0.5 V, and the zero cross ends every cycle until ss_done; the delay
    # is 10 ns, so that the floor, 20 mV under the valley, is under the ramp's crossing less the delay (8 mV)
    model = startup.StartUp(parameters(pwm_delay_ns={"full": 10.0, "low": 20.0}),
                            startup.Start("pwm", 3.6, None, 0.5))
    trace = model.run(after=20e-6)
    ramp = trace.time < trace.done
    assert startup.figures(model, trace).fall == 0.0
    assert trace.current[ramp].min() > -1e-6
    assert np.abs(trace.current[trace.time < 80e-6]).max() < 1e-6

    # the clamp carries at most 0.5 V over R1, 4 uA
    assert trace.comp[ramp].min() > model.floor - 4.1e-6 / startup.CLAMP_GM
    assert not trace.dcm.any()

    # forced continuous conduction after ss_done
    assert trace.current[~ramp].min() < -10e-3


def test_dcm_held_low_until_ss_done_in_light_load_mode():
    model = startup.StartUp(parameters(), startup.Start("light", 3.6, None, 0.5))
    trace = model.run(after=20e-6)
    assert not trace.dcm[trace.time < trace.done].any()
    assert trace.dcm[trace.time > trace.done + 10e-6].all()
