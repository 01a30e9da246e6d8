"""Averaged large-signal model of the converter in time."""

import json
import math
import re
from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate, optimize

from model.board import CAPACITANCE, ESR, FSW, INDUCTANCE, INDUCTOR_R, WIRING_R
from model.network import Network

SUPPLIES = ("3.0", "3.6", "4.2")
SEGMENT_A_SHARE = 1 / 8

RTOL = 1e-7
ATOL = 1e-9
POINTS_PER_CYCLE = 10

LEFT_OUT = ("The averaged model leaves out pulse skipping (an on-time below the shortest pulse is "
            "averaged as if it were formed), the switching ripple of the inductor current and the output, "
            "dead time and body-diode conduction, switching transitions, the zero-cross comparator's "
            "early or late trip, and the limits of comp's swing.")


class ParameterError(ValueError):
    pass


# parameters

@dataclass(frozen=True)
class Amplifier:
    a0: float
    p1: float
    p2: float


@dataclass(frozen=True)
class Switches:
    rp: float
    rn: float
    rpa: float
    rna: float
    cgp: float
    cgn: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    vref: float
    offset: float
    amplifier: dict
    network: dict
    valley: float
    amplitude: float
    delay: dict
    switches: dict
    iq: dict
    idle_threshold: float
    shortest_pulse: float
    mim_factor: float | None = None


def _reject_constant(name):
    raise ValueError(f"{name} is not a number")


def _value(tree, path, positive=True):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"missing key {'.'.join(path)}")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise ParameterError(f"{'.'.join(path)} is not a finite number: {node!r}")
    if positive and node <= 0:
        raise ParameterError(f"{'.'.join(path)} must be positive: {node!r}")
    return float(node)


def parse_parameters(text):
    try:
        tree = json.loads(text, parse_constant=_reject_constant)
    except ValueError as error:
        raise ParameterError(f"not a readable JSON file: {error}") from error
    if not isinstance(tree, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    corner = tree.get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise ParameterError(f"missing key corner, or not a corner name: {corner!r}")

    amplifier = {bias: Amplifier(_value(tree, ("amp", bias, "a0")), _value(tree, ("amp", bias, "p1_hz")),
                                 _value(tree, ("amp", bias, "p2_hz")))
                 for bias in ("full", "low")}
    network = {size: Network(*(_value(tree, ("network", size, name))
                               for name in ("r1", "r2", "r3", "c1", "c2", "c3")))
               for size in ("ccm", "dcm")}
    switches = {}
    for supply in SUPPLIES:
        figures = [_value(tree, ("switches", supply, name)) for name in ("rp", "rn", "rpa", "rna")]
        figures += [_value(tree, ("switches", supply, name)) * 1e-12 for name in ("cgp_pf", "cgn_pf")]
        switches[supply] = Switches(*figures)

    return Parameters(
        corner=corner,
        vref=_value(tree, ("vref_v",)),
        offset=_value(tree, ("offset_mv",), positive=False) * 1e-3,
        amplifier=amplifier,
        network=network,
        valley=_value(tree, ("ramp", "valley_v")),
        amplitude=_value(tree, ("ramp", "amplitude_v")),
        delay={bias: _value(tree, ("pwm_delay_ns", bias)) * 1e-9 for bias in ("full", "low")},
        switches=switches,
        iq={bias: _value(tree, ("iq_ua", bias)) * 1e-6 for bias in ("full", "low")},
        idle_threshold=_value(tree, ("idle_threshold_ns",)) * 1e-9,
        shortest_pulse=_value(tree, ("shortest_pulse_ns",)) * 1e-9,
        mim_factor=_value(tree, ("mim_factor",)) if "mim_factor" in tree else None,
    )


def read_parameters(path):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error})") from error
    try:
        return parse_parameters(text)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


# power stage

@dataclass(frozen=True)
class Stage:
    """on_r and off_r are in series only during their interval, series_r always."""
    vin: float
    on_r: float
    off_r: float
    series_r: float
    zero_cross: bool
    inductance: float = INDUCTANCE
    capacitance: float = CAPACITANCE
    esr: float = ESR
    fsw: float = FSW


def power_stage(parameters, supply, mode):
    if mode not in ("pwm", "light"):
        raise ValueError(f"mode must be pwm or light, not {mode!r}")
    key = f"{float(supply):.1f}"
    if key not in parameters.switches:
        raise ValueError(f"no switch figures at {supply} V")
    switches = parameters.switches[key]
    light = mode == "light"
    rp, rn = (switches.rpa, switches.rna) if light else (switches.rp, switches.rn)
    return Stage(float(supply), rp + WIRING_R, rn + WIRING_R, INDUCTOR_R + WIRING_R, zero_cross=light)


@dataclass(frozen=True)
class Intervals:
    rising: float
    falling: float
    peak: float
    continuous: bool

    @property
    def idle(self):
        """Share of the period at zero current. No hs pulse clears the latches of the zero cross and the idle
        time in a skipped cycle, so it counts as idle throughout."""
        if self.rising == 0 and not self.continuous:
            return 1.0
        return 1 - self.rising - self.falling


def intervals(stage, d1, current, vout):
    """Rising and falling shares of the period, continuous unless the zero cross ends the falling one."""
    if not stage.zero_cross:
        return Intervals(d1, 1 - d1, math.nan, True)

    # full-order discontinuous model of "Averaged modeling of PWM converters operating in discontinuous
    # conduction mode" (Sun, Mitchell, Greuel, Krein and Bass), d2 = 2 L fsw i / (d1 v_on) - d1, with
    # each interval's drop taken at half the peak
    period_l = stage.inductance * stage.fsw
    peak = d1 * (stage.vin - vout) / (period_l + (stage.on_r + stage.series_r) * d1 / 2) if d1 > 0 else 0.0
    if peak <= 0:
        # skipped cycle: what current is left falls until the zero cross
        return Intervals(0.0, 1.0 if current > 0 else 0.0, 0.0, False)
    d2 = 2 * max(current, 0.0) / peak - d1
    if d2 >= 1 - d1:
        return Intervals(d1, 1 - d1, peak, True)
    return Intervals(d1, max(d2, 0.0), peak, False)


def inductor_voltage(stage, d1, current, vout):
    """Mean voltage across the inductor over one period."""
    span = intervals(stage, d1, current, vout)
    if span.continuous:
        drop = current * (stage.series_r + d1 * stage.on_r + (1 - d1) * stage.off_r)
        return d1 * stage.vin - vout - drop
    v_on = stage.vin - vout - (stage.on_r + stage.series_r) * span.peak / 2
    v_off = vout + (stage.off_r + stage.series_r) * span.peak / 2
    return span.rising * v_on - span.falling * v_off


def power_rates(stage, d1, current, vcap, load):
    """Rates of the mean inductor current and the capacitor voltage (output sensed across C and its ESR)."""
    if stage.zero_cross:
        current = max(current, 0.0)
    vout = vcap + stage.esr * (current - load)
    return inductor_voltage(stage, d1, current, vout) / stage.inductance, (current - load) / stage.capacitance


# compensation

def compensation_rates(network, amplifier, target, fb, vc3, vc2, vc1, first, comp, drawn=0.0):
    """Type III network around the two-pole amplifier, whose inverting input is sum.

    vc3 is across C3 (node c3 to sum), vc2 across C2 (sum to comp) and vc1 across C1 (node c1 to comp).
    drawn is a current taken out of sum, as comp's floor clamp does.
    """
    vsum = comp + vc2
    i1 = (fb - vsum) / network.r1
    i3 = (fb - vsum - vc3) / network.r3
    i2 = (vsum - comp - vc1) / network.r2

    dvc3 = i3 / network.c3
    dvc2 = (i1 + i3 - i2 - drawn) / network.c2
    dvc1 = i2 / network.c1

    error = target - vsum
    dfirst = 2 * np.pi * amplifier.p1 * (amplifier.a0 * error - first)
    dcomp = 2 * np.pi * amplifier.p2 * (first - comp)
    return dvc3, dvc2, dvc1, dfirst, dcomp


# modulator

def duty(comp, valley, amplitude, delay, fsw=FSW):
    """The ramp crosses comp at (comp - valley) / amplitude of the period, and hs turns off a delay later."""
    return float(np.clip((comp - valley) / amplitude + delay * fsw, 0.0, 1.0))


# converter

@dataclass(frozen=True)
class Setting:
    """What dcm switches: the network's dcm values and the amplifier at low bias while it is set."""
    network: Network
    amplifier: Amplifier
    delay: float


class Converter:
    """zero_cross, when given, overrides the mode's, as soft-start does with PWM selected."""

    def __init__(self, parameters, supply, mode, zero_cross=None):
        self.parameters = parameters
        self.mode = mode
        self.stage = power_stage(parameters, supply, mode)
        if zero_cross is not None:
            self.stage = replace(self.stage, zero_cross=zero_cross)
        self.target = parameters.vref + parameters.offset

        # the comparator's bias follows the mode, the network's and amplifier's follow dcm
        delay = parameters.delay["low" if mode == "light" else "full"]
        self.settings = {
            False: Setting(parameters.network["ccm"], parameters.amplifier["full"], delay),
            True: Setting(parameters.network["dcm"], parameters.amplifier["low"], delay),
        }

    def duty(self, comp, dcm):
        return duty(comp, self.parameters.valley, self.parameters.amplitude, self.settings[dcm].delay,
                    self.stage.fsw)

    def output(self, state, load):
        current = max(state[0], 0.0) if self.stage.zero_cross else state[0]
        return state[1] + self.stage.esr * (current - load)

    def rates(self, state, load, dcm, target=None, drawn=0.0):
        current, vcap, vc3, vc2, vc1, first, comp = state
        setting = self.settings[dcm]
        target = self.target if target is None else target
        di, dv = power_rates(self.stage, self.duty(comp, dcm), current, vcap, load)
        fb = self.output(state, load)
        return np.array([di, dv, *compensation_rates(setting.network, setting.amplifier, target, fb,
                                                     vc3, vc2, vc1, first, comp, drawn)])

    def peak_current(self, state, load, dcm):
        """Mean inductor current plus half the ripple, or the peak of a discontinuous cycle."""
        fb = self.output(state, load)
        d1 = self.duty(state[6], dcm)
        span = intervals(self.stage, d1, state[0], fb)
        if not span.continuous:
            return max(span.peak, state[0])
        v_on = self.stage.vin - fb - state[0] * (self.stage.on_r + self.stage.series_r)
        return state[0] + v_on * d1 / (2 * self.stage.inductance * self.stage.fsw)

    def conduction(self, state, load, dcm):
        fb = self.output(state, load)
        return intervals(self.stage, self.duty(state[6], dcm), state[0], fb)

    def next_dcm(self, dcm, span):
        return next_dcm(self.mode == "light", dcm, span.continuous,
                        span.idle / self.stage.fsw, self.parameters.idle_threshold)

    # steady state

    def settled(self, load, dcm=None):
        """State with every rate zero at a constant load, and the dcm that the rule gives there."""
        if self.mode == "pwm":
            dcm = False
        elif dcm is None:
            # in the held band the rule keeps the last state, taken as set (the load approached from below)
            dcm = not self.conduction(self._settled_state(load, False), load, False).continuous
        return self._settled_state(load, dcm), dcm

    def _settled_state(self, load, dcm):
        setting = self.settings[dcm]
        a0 = setting.amplifier.a0
        low = self.parameters.valley - setting.delay * self.stage.fsw * self.parameters.amplitude
        high = low + self.parameters.amplitude

        def balance(comp):
            vout = self.target - comp / a0
            return inductor_voltage(self.stage, self.duty(comp, dcm), load, vout)

        if not balance(low) < 0 < balance(high):
            raise ValueError(f"no duty carries {load * 1e3:.2f} mA at {self.stage.vin} V")
        comp = optimize.brentq(balance, low, high, xtol=1e-12)
        vout = self.target - comp / a0
        return np.array([load, vout, 0.0, vout - comp, vout - comp, comp, comp])

    # time

    def run(self, load_at, cycles, state, dcm):
        """Integrates cycle by cycle, updating dcm at each clock from the state at the cycle's end."""
        period = 1 / self.stage.fsw
        times, states, flags = [], [], []
        for cycle in range(cycles):
            start = cycle * period
            grid = start + period * np.arange(POINTS_PER_CYCLE + 1) / POINTS_PER_CYCLE
            solution = integrate.solve_ivp(lambda t, x: self.rates(x, load_at(t), dcm), (start, grid[-1]),
                                           state, method="Radau", t_eval=grid, rtol=RTOL, atol=ATOL)
            if not solution.success:
                raise RuntimeError(f"integration failed in cycle {cycle}: {solution.message}")
            times.append(solution.t[:-1])
            states.append(solution.y[:, :-1].T)
            flags.append(np.full(POINTS_PER_CYCLE, dcm))

            state = solution.y[:, -1]
            dcm = self.next_dcm(dcm, self.conduction(state, load_at(grid[-1]), dcm))

        times = np.concatenate(times)
        states = np.vstack(states)
        loads = np.array([load_at(t) for t in times])
        output = np.array([self.output(point, load) for point, load in zip(states, loads)])
        return Trace(times, states, loads, output, np.concatenate(flags)), state, dcm


def next_dcm(light, previous, continuous, idle, threshold):
    """Set after an idle of at least the threshold, cleared by a cycle without a zero cross, held between."""
    if not light or continuous:
        return False
    if idle >= threshold:
        return True
    return previous


@dataclass(frozen=True)
class Trace:
    time: np.ndarray
    states: np.ndarray
    load: np.ndarray
    output: np.ndarray
    dcm: np.ndarray


# loss at a settled load

@dataclass(frozen=True)
class Losses:
    load: float
    vout: float
    conduction: str
    on_time: float
    pulse_share: float
    resistive: float
    gate: float
    controller: float

    @property
    def output(self):
        return self.vout * self.load

    @property
    def efficiency(self):
        return self.output / (self.output + self.resistive + self.gate + self.controller)


def lone_pulse(stage, d1, vout):
    """Peak, falling fraction and mean current of a cycle with one pulse of d1 from zero current."""
    peak = d1 * (stage.vin - vout) / (stage.inductance * stage.fsw + (stage.on_r + stage.series_r) * d1 / 2)
    v_off = vout + (stage.off_r + stage.series_r) * peak / 2
    d2 = peak * stage.inductance * stage.fsw / v_off
    return peak, d2, peak * (d1 + d2) / 2


def losses(converter, load):
    """Conduction loss from the rms current of each interval, gate charge and the controller's current."""
    stage, parameters = converter.stage, converter.parameters
    state, dcm = converter.settled(load)
    vout = converter.output(state, load)
    span = converter.conduction(state, load, dcm)
    d1, share = span.rising, 1.0

    if span.continuous:
        conduction = "ccm"
        v_on = stage.vin - vout - load * (stage.on_r + stage.series_r)
        ripple = v_on * d1 / (stage.inductance * stage.fsw)
        square = load ** 2 + ripple ** 2 / 12
        resistive = square * (stage.series_r + d1 * stage.on_r + (1 - d1) * stage.off_r)
    else:
        conduction = "dcm"
        peak, d2 = span.peak, span.falling

        # an on-time below the shortest pulse is not formed, so the load is carried by shortest pulses
        # with the cycles between them skipped
        if d1 < parameters.shortest_pulse * stage.fsw:
            conduction = "bursts"
            d1 = parameters.shortest_pulse * stage.fsw
            peak, d2, pulse_mean = lone_pulse(stage, d1, vout)
            share = load / pulse_mean

        square = peak ** 2 / 3
        resistive = share * square * (d1 * (stage.on_r + stage.series_r)
                                      + d2 * (stage.off_r + stage.series_r))

    switches = parameters.switches[f"{stage.vin:.1f}"]
    segments = SEGMENT_A_SHARE if stage.zero_cross else 1.0
    gate = share * segments * (switches.cgp + switches.cgn) * stage.vin ** 2 * stage.fsw
    controller = parameters.iq["low" if dcm else "full"] * stage.vin
    return Losses(load, vout, conduction, d1 / stage.fsw, share, resistive, gate, controller)
