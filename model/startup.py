"""Start-up of the averaged model under soft-start, from en rising."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate

from measure.startup import BAND, entry_time as measured_entry_time
from model import transient

# comp's floor clamp draws this current per volt that comp lies under its floor out of sum, so the
# amplifier itself lifts comp. A stiffer clamp rings with the amplifier's second pole: at 1 mA/V the
# clamped loop's damping is 0.08 at ff_hot.
CLAMP_GM = 3e-4

AFTER = 100e-6


@dataclass(frozen=True)
class SoftStart:
    """vref_ss rises at slope, approaches vref with tau over its last taper volts and is joined to vref
    within handover of it. A taper of zero is a ramp that runs straight into the handover. With beyond, the
    approach aims that far above vref, as the circuit's follower does, so it reaches the handover sooner."""
    slope: float = 5e3
    taper: float = 0.1
    tau: float = 20e-6
    handover: float = 3e-3
    clamp: float = 20e-3
    beyond: float = 0.0

    def __post_init__(self):
        for name in ("slope", "taper", "tau", "handover", "clamp", "beyond"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"soft-start {name} is not a finite number: {value!r}")
        if self.slope <= 0 or self.tau <= 0 or self.handover <= 0:
            raise ValueError("soft-start slope, tau and handover must be positive")
        if self.taper < 0 or self.clamp < 0 or self.beyond < 0:
            raise ValueError("soft-start taper, clamp and beyond must not be negative")
        if 0 < self.taper <= self.handover:
            raise ValueError(f"a taper of {self.taper * 1e3:g} mV ends before the handover")

    def at_corner(self, mim_factor):
        """The charging capacitor sets the slope and the time constant, not the taper's span (I / gm)."""
        return replace(self, slope=self.slope / mim_factor, tau=self.tau * mim_factor)

    def linear_end(self, vref):
        return (vref - self.taper) / self.slope

    def done(self, vref):
        """ss_done's time from en_int."""
        if self.taper == 0:
            return (vref - self.handover) / self.slope
        return self.linear_end(vref) + self.tau * math.log((self.taper + self.beyond) / (self.handover + self.beyond))

    def level(self, t, vref):
        """vref_ss at t."""
        if t >= self.done(vref):
            return vref
        if t <= 0:
            return 0.0
        if self.taper == 0 or t <= self.linear_end(vref):
            return self.slope * t
        return vref + self.beyond - (self.taper + self.beyond) * math.exp(-(t - self.linear_end(vref)) / self.tau)


def soft_start(parameters, design=SoftStart()):
    """The design at the parameter file's corner, whose MIM factor is taken as 1 where the file gives none."""
    if design.taper >= parameters.vref:
        raise ValueError("the taper spans the whole ramp")
    return design if parameters.mim_factor is None else design.at_corner(parameters.mim_factor)


# start

@dataclass(frozen=True)
class Start:
    """Selected mode, supply, load resistor (None for no load) and the output's level at en."""
    mode: str
    supply: float
    resistance: float | None
    precharge: float = 0.0


def load_current(converter, state, resistance):
    """A resistor's current, which sets the ESR drop that the output carries with it."""
    if resistance is None:
        return 0.0
    current = max(state[0], 0.0) if converter.stage.zero_cross else state[0]
    return (state[1] + converter.stage.esr * current) / (resistance + converter.stage.esr)


def initial_state(precharge, floor):
    """comp already held at its floor with sum at vref_ss (0 V) and C3 across fb less sum.

    Started from comp at agnd instead, the model's amplifier, which has no swing limits, overshoots the
    floor and forms a pulse at en that the circuit, whose clamp is slower, does not.
    """
    return np.array([0.0, precharge, precharge, -floor, -floor, floor, floor])


@dataclass(frozen=True)
class Trace:
    time: np.ndarray
    states: np.ndarray
    output: np.ndarray
    level: np.ndarray
    load: np.ndarray
    peak: np.ndarray
    dcm: np.ndarray
    done: float

    @property
    def current(self):
        return self.states[:, 0]

    @property
    def comp(self):
        return self.states[:, 6]


class StartUp:
    """Until ss_done the zero cross ends every cycle and dcm is held low whatever the mode, comp is held
    above its floor, and the amplifier follows vref_ss. The selected mode takes over at the first clock
    after ss_done."""

    def __init__(self, parameters, start, soft=None):
        self.parameters = parameters
        self.start = start
        self.soft = soft_start(parameters) if soft is None else soft
        self.ramp = transient.Converter(parameters, start.supply, start.mode, zero_cross=True)
        self.selected = transient.Converter(parameters, start.supply, start.mode)
        self.floor = parameters.valley - self.soft.clamp
        self.done = self.soft.done(parameters.vref)

    def level(self, t):
        return self.soft.level(t, self.parameters.vref)

    def rates(self, converter, t, state, dcm, clamped):
        load = load_current(converter, state, self.start.resistance)
        target = self.level(t) + self.parameters.offset
        drawn = CLAMP_GM * max(self.floor - state[6], 0.0) if clamped else 0.0
        return converter.rates(state, load, dcm, target=target, drawn=drawn)

    def run(self, after=None):
        """Integrates cycle by cycle from en until after past ss_done, splitting the cycle that holds it."""
        after = AFTER if after is None else after
        period = 1 / self.selected.stage.fsw
        cycles = math.ceil((self.done + after) / period)
        state = initial_state(self.start.precharge, self.floor)
        dcm = False
        rows = []

        for cycle in range(cycles):
            clock, end = cycle * period, (cycle + 1) * period
            converter = self.ramp if clock < self.done else self.selected
            if converter is self.ramp:
                dcm = False
            pieces = [(clock, end)]
            if clock < self.done < end:
                pieces = [(clock, self.done), (self.done, end)]
            grid = clock + period * np.arange(transient.POINTS_PER_CYCLE) / transient.POINTS_PER_CYCLE

            for begin, finish in pieces:
                clamped = begin < self.done
                points = grid[(grid >= begin) & (grid < finish)]
                solution = integrate.solve_ivp(
                    lambda t, x: self.rates(converter, t, x, dcm, clamped), (begin, finish), state,
                    method="Radau", t_eval=np.append(points, finish), rtol=transient.RTOL, atol=transient.ATOL)
                if not solution.success:
                    raise RuntimeError(f"integration failed in cycle {cycle}: {solution.message}")
                for t, point in zip(solution.t[:-1], solution.y[:, :-1].T):
                    load = load_current(converter, point, self.start.resistance)
                    rows.append((t, point, converter.output(point, load), self.level(t), load,
                                 converter.peak_current(point, load, dcm), dcm))
                state = solution.y[:, -1]

            if converter is self.selected:
                load = load_current(converter, state, self.start.resistance)
                dcm = converter.next_dcm(dcm, converter.conduction(state, load, dcm))

        time, states, output, level, load, peak, flags = zip(*rows)
        return Trace(np.array(time), np.vstack(states), np.array(output), np.array(level), np.array(load),
                     np.array(peak), np.array(flags), self.done)

    def settled_output(self):
        """The output that the selected mode settles to with the start's load, vref plus the offset at
        no load in light-load mode, where no duty is settled."""
        converter = self.selected
        if self.start.resistance is None:
            if self.start.mode == "light":
                return converter.target
            state, dcm = converter.settled(0.0)
            return converter.output(state, 0.0)
        vout = converter.target
        for _ in range(3):
            load = vout / self.start.resistance
            state, _ = converter.settled(load)
            vout = converter.output(state, load)
        return vout


# figures

@dataclass(frozen=True)
class Figures:
    done: float
    startup: float
    peak: float
    mean_peak: float
    overshoot: float
    lead: float
    fall: float


def entry_time(time_s, output, band=BAND):
    """From en until the output enters the band and stays there to the end, nan if it ends outside."""
    try:
        return measured_entry_time(time_s, output, band)
    except ValueError:
        return math.nan


def mid_ramp(soft, vref, precharge):
    """When vref_ss is halfway from the output's level at en to vref."""
    level = (precharge + vref) / 2
    if soft.taper > 0 and level > vref - soft.taper:
        return soft.linear_end(vref) - soft.tau * math.log((vref + soft.beyond - level) / (soft.taper + soft.beyond))
    return level / soft.slope


def figures(startup, trace):
    vref = startup.parameters.vref
    before = trace.time < trace.done
    middle = mid_ramp(startup.soft, vref, startup.start.precharge)
    return Figures(
        done=trace.done,
        startup=entry_time(trace.time, trace.output),
        peak=float(trace.peak.max()),
        mean_peak=float(trace.current.max()),
        overshoot=float(trace.output.max() - startup.settled_output()),
        lead=float(np.interp(middle, trace.time, trace.output - trace.level)),
        fall=float(max(startup.start.precharge - trace.output[before].min(), 0.0)),
    )


def comp_slope(trace, at, span=10e-6):
    """comp's mean rate over span around at, from a straight line through the samples."""
    window = np.abs(trace.time - at) <= span / 2
    return np.polyfit(trace.time[window], trace.comp[window], 1)[0]
