"""Load-step, efficiency and start-up records of the averaged model at one corner."""

import argparse
import csv
import shlex
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import startup, transient

# load steps: from, to (A), cycles before the rising edge, cycles held at each level
PWM_STEP = (10e-3, 80e-3)
LIGHT_STEP = (1e-3, 10e-3)
LEAD_CYCLES = 20
PWM_HOLD_CYCLES = 200
LIGHT_HOLD_CYCLES = 1000
EDGE = 1e-6
BAND = 2e-3

EFFICIENCY_SUPPLY = 3.6
EFFICIENCY_LOADS = np.logspace(np.log10(0.1e-3), np.log10(80e-3), 20)

# start-up: label, selected mode, supply, load resistor, output at en, with the taper
STARTS = (
    ("80 mA from 0 V", startup.Start("pwm", 3.6, 12.5), True),
    ("pre-charged", startup.Start("light", 3.6, None, 0.5), True),
    ("pre-charged", startup.Start("pwm", 3.6, None, 0.5), True),
    ("80 mA from 0 V", startup.Start("pwm", 3.6, 12.5), False),
)
# the circuit's soft-start fitted at tt (softstart_tr, schematic): linear to 0.7 V, then aiming 10 mV above vref
# with 52 us, joined to vref 0.3 mV under it
SOFT_START = startup.SoftStart(taper=0.3, tau=52e-6, handover=0.3e-3, beyond=0.01)


# load steps

def step_load(low, high, rise, fall, edge=EDGE):
    """Load current with linear edges of the given duration, rising at rise and falling at fall."""
    def load_at(t):
        up = min(max((t - rise) / edge, 0.0), 1.0)
        down = min(max((t - fall) / edge, 0.0), 1.0)
        return low + (high - low) * (up - down)
    return load_at


@dataclass(frozen=True)
class Edge:
    mode: str
    supply: float
    from_load: float
    to_load: float
    before: float
    undershoot: float
    overshoot: float
    recovery: float


def measure_edge(time_s, output, start, window_end, before, after, band=BAND):
    """Extremes from the settled mean before the edge, and the time from the edge until the output
    stays within the band around the settled mean after it (nan if it never does in the window)."""
    time_s, output = np.asarray(time_s, dtype=float), np.asarray(output, dtype=float)
    if time_s.ndim != 1 or time_s.shape != output.shape or time_s.size < 2:
        raise ValueError("time and output must be equal 1-d arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(output))):
        raise ValueError("trace has a non-finite point")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time must rise")
    window = (time_s >= start) & (time_s < window_end)
    if window.sum() < 2:
        raise ValueError("the window holds fewer than two points")

    deviation = output[window] - before
    outside = np.nonzero(np.abs(output[window] - after) > band)[0]
    if outside.size == 0:
        recovery = 0.0
    elif outside[-1] == window.sum() - 1:
        recovery = np.nan
    else:
        recovery = time_s[window][outside[-1] + 1] - start
    return deviation.min(), deviation.max(), recovery


def run_step(parameters, supply, mode, low, high, hold_cycles):
    converter = transient.Converter(parameters, supply, mode)
    period = 1 / converter.stage.fsw
    rise = LEAD_CYCLES * period
    fall = rise + hold_cycles * period
    cycles = LEAD_CYCLES + 2 * hold_cycles
    state, dcm = converter.settled(low)
    trace, _, _ = converter.run(step_load(low, high, rise, fall), cycles, state, dcm)

    levels = {}
    for load in (low, high):
        levels[load] = converter.output(converter.settled(load)[0], load)

    edges = []
    for start, end, before, after in ((rise, fall, low, high), (fall, cycles * period, high, low)):
        undershoot, overshoot, recovery = measure_edge(trace.time, trace.output, start, end,
                                                       levels[before], levels[after])
        edges.append(Edge(mode, supply, before, after, levels[before], undershoot, overshoot, recovery))
    return trace, edges


def worst(edges, key, largest=False):
    """The edge with the lowest figure, or with largest the highest. An edge that never recovers has the
    longest recovery."""
    edges = list(edges)
    if not edges:
        raise ValueError("no edges")

    def figure(edge):
        value = getattr(edge, key)
        if np.isnan(value):
            return np.inf if largest else -np.inf
        return value
    return max(edges, key=figure) if largest else min(edges, key=figure)


def light_note(parameters, converter, loads=LIGHT_STEP):
    """On-times of the light-load step's levels against the shortest pulse."""
    parts, short = [], []
    for load in loads:
        state, dcm = converter.settled(load)
        on_time = converter.conduction(state, load, dcm).rising / converter.stage.fsw
        parts.append(f"{on_time * 1e9:.0f} ns at {load * 1e3:g} mA")
        if on_time < parameters.shortest_pulse:
            short.append(f"{load * 1e3:g} mA")
    note = (f"light-load on-time {' and '.join(parts)}, "
            f"shortest pulse {parameters.shortest_pulse * 1e9:.0f} ns.")
    if short:
        note += (f" At {' and '.join(short)} the converter skips cycles, which the averaged model does not "
                 "describe, so its light-load step there is a loop estimate and not a waveform.")
    return note


# efficiency

def efficiency_sweep(parameters, supply=EFFICIENCY_SUPPLY, loads=EFFICIENCY_LOADS):
    rows = []
    for mode in ("pwm", "light"):
        converter = transient.Converter(parameters, supply, mode)
        rows += [(mode, transient.losses(converter, load)) for load in loads]
    return rows


# start-up

@dataclass(frozen=True)
class Launch:
    label: str
    start: startup.Start
    soft: startup.SoftStart
    figures: startup.Figures


def run_starts(parameters, starts=STARTS, design=None):
    design = SOFT_START if design is None else design
    soft = startup.soft_start(parameters, design)
    launches, traces = [], {}
    for label, start, tapered in starts:
        chosen = soft if tapered else replace(soft, taper=0.0)
        model = startup.StartUp(parameters, start, chosen)
        trace = model.run()
        launches.append(Launch(label, start, chosen, startup.figures(model, trace)))
        traces[label, start.mode, tapered] = trace
    return launches, traces


def startup_note(parameters, soft):
    factor = ("no MIM factor in the parameter file" if parameters.mim_factor is None
              else f"MIM factor {parameters.mim_factor:g} from the parameter file")
    return (f"soft-start {soft.slope * 1e-3:.2f} mV/us ({factor}), taper over the last "
            f"{soft.taper * 1e3:g} mV with {soft.tau * 1e6:.1f} us, handover within {soft.handover * 1e3:g} mV, "
            f"comp's floor {soft.clamp * 1e3:g} mV under the ramp valley, held by "
            f"{startup.CLAMP_GM * 1e3:g} mA/V drawn out of sum. Start-up time runs from en to the output "
            f"within {startup.BAND[0]:g} to {startup.BAND[1]:g} V for good, the peak is the mean inductor current "
            "plus half the ripple, the lead is fb less vref_ss when vref_ss is halfway from the output at en to "
            "vref, and the fall is the output's drop below its level at en before ss_done.")


def startup_rows(launches):
    return [(launch.label, launch.start.mode, f"{launch.start.supply:.1f}",
             "open" if launch.start.resistance is None else f"{launch.start.resistance:g}",
             f"{launch.start.precharge:.1f}", f"{launch.soft.taper * 1e3:g}",
             f"{launch.figures.done * 1e6:.1f}", number(launch.figures.startup * 1e6, 1),
             f"{launch.figures.peak * 1e3:.1f}", f"{launch.figures.mean_peak * 1e3:.1f}",
             f"{launch.figures.overshoot * 1e3:.2f}", f"{launch.figures.lead * 1e3:.2f}",
             f"{launch.figures.fall * 1e3:.2f}" if launch.start.precharge > 0 else "")
            for launch in launches]


STARTUP_COLUMNS = ("start", "mode", "supply_v", "load_ohm", "output_at_en_v", "taper_mv", "ss_done_us",
                   "startup_us", "il_peak_ma", "il_mean_peak_ma", "overshoot_mv", "lead_mv", "fall_mv")


# output

def header(parameters, path, command):
    return [
        f"# averaged model (model/transient.py), not a circuit simulation, with the parameter file "
        f"of corner {parameters.corner}: {path}",
        f"# generated by: {command}",
        f"# {transient.LEFT_OUT}",
    ]


def write_csv(path, lines, columns, rows):
    with open(path, "w", newline="", encoding="utf-8") as file:
        for line in lines:
            file.write(line + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def number(value, digits):
    return "" if np.isnan(value) else f"{value:.{digits}f}"


def step_rows(edges):
    return [(edge.mode, f"{edge.supply:.1f}", f"{edge.from_load * 1e3:g}", f"{edge.to_load * 1e3:g}",
             f"{edge.before:.5f}", f"{round(edge.undershoot * 1e3, 2) + 0:.2f}",
             f"{round(edge.overshoot * 1e3, 2) + 0:.2f}",
             number(edge.recovery * 1e6, 1)) for edge in edges]


STEP_COLUMNS = ("mode", "supply_v", "from_ma", "to_ma", "settled_before_v", "undershoot_mv", "overshoot_mv",
                "recovery_us")


def efficiency_rows(rows):
    return [(mode, f"{loss.load * 1e3:.4g}", loss.conduction, f"{loss.on_time * 1e9:.1f}",
             f"{loss.pulse_share:.3f}", f"{loss.resistive * 1e3:.4f}", f"{loss.gate * 1e3:.4f}",
             f"{loss.controller * 1e3:.4f}", f"{loss.efficiency * 100:.2f}") for mode, loss in rows]


EFFICIENCY_COLUMNS = ("mode", "load_ma", "conduction", "on_ns", "pulse_share", "conduction_loss_mw",
                      "gate_mw", "controller_mw", "efficiency_pct")


def print_table(columns, rows):
    widths = [max(len(column), *(len(row[k]) for row in rows)) for k, column in enumerate(columns)]
    print("  ".join(column.rjust(width) for column, width in zip(columns, widths)))
    for row in rows:
        print("  ".join(value.rjust(width) for value, width in zip(row, widths)))


def plot_steps(path, traces, title, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(3, 1))
    for label, trace in traces:
        top.plot(trace.time * 1e6, trace.output, lw=1, label=label)
        bottom.plot(trace.time * 1e6, trace.load * 1e3, lw=1)
    top.set_ylabel("output (V)")
    top.set_title(title, fontsize=9)
    if len(traces) > 1:
        top.legend(fontsize=8)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": description})
    plt.close(figure)


def plot_efficiency(path, rows, title, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axis = plt.subplots(figsize=(6, 3.5))
    for mode, label in (("pwm", "PWM mode"), ("light", "light-load mode")):
        chosen = [loss for row_mode, loss in rows if row_mode == mode]
        axis.semilogx([loss.load * 1e3 for loss in chosen], [loss.efficiency * 100 for loss in chosen],
                      marker=".", lw=1, label=label)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("efficiency (%)")
    axis.set_ylim(0, 100)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": description})
    plt.close(figure)


def plot_startup(path, tapered, abrupt, title, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=(3, 2))
    top.plot(tapered.time * 1e6, tapered.level, lw=1, color="0.5", label="vref_ss")
    top.plot(tapered.time * 1e6, tapered.output, lw=1, label="output")
    top.plot(abrupt.time * 1e6, abrupt.output, lw=1, ls="--", label="output, ramp without taper")
    top.axvline(tapered.done * 1e6, color="0.7", lw=0.8, ls=":", label="ss_done")
    bottom.plot(tapered.time * 1e6, tapered.current * 1e3, lw=1, label="mean")
    bottom.plot(tapered.time * 1e6, tapered.peak * 1e3, lw=1, label="peak")
    top.set_ylabel("voltage (V)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("inductor (mA)")
    bottom.set_xlabel("time from en (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": description})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records",
                                     description="Load steps, efficiency and start-up of the averaged model.")
    parser.add_argument("parameters", help="the model parameter file of one corner (JSON)")
    parser.add_argument("--out", default="doc/records", help="folder for the tables and plots")
    arguments = parser.parse_args(argv)
    command = "python3 -m model.records " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))

    try:
        parameters = transient.read_parameters(arguments.parameters)
    except transient.ParameterError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    began = time.monotonic()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    corner = parameters.corner
    lines = header(parameters, arguments.parameters, command)
    description = " ".join(line.lstrip("# ") for line in lines[:2])
    print(f"corner {corner}, averaged model, parameters from {arguments.parameters}")
    print(transient.LEFT_OUT)

    # load steps
    edges, pwm_traces = [], []
    for supply in (3.0, 3.6, 4.2):
        trace, found = run_step(parameters, supply, "pwm", *PWM_STEP, PWM_HOLD_CYCLES)
        pwm_traces.append((f"{supply:.1f} V", trace))
        edges += found
    light_trace, found = run_step(parameters, 3.6, "light", *LIGHT_STEP, LIGHT_HOLD_CYCLES)
    edges += found

    rows = step_rows(edges)
    print()
    print("load steps, 1 us edges, started settled (mV from the settled mean before the edge; "
          f"recovery to within {BAND * 1e3:g} mV of the settled mean after it)")
    print_table(STEP_COLUMNS, rows)
    pwm_edges = [edge for edge in edges if edge.mode == "pwm"]
    dip = worst(pwm_edges, "undershoot")
    slow = worst(pwm_edges, "recovery", largest=True)
    print(f"PWM mode: deepest undershoot {dip.undershoot * 1e3:.2f} mV at {dip.supply:.1f} V, "
          f"longest recovery {number(slow.recovery * 1e6, 1) or 'never'} us at {slow.supply:.1f} V")
    cleared = int(np.count_nonzero(~light_trace.dcm)) // transient.POINTS_PER_CYCLE
    print(f"light-load mode: dcm cleared in {cleared} of {light_trace.dcm.size // transient.POINTS_PER_CYCLE} "
          "cycles of the step")
    print(light_note(parameters, transient.Converter(parameters, 3.6, "light")))

    write_csv(out / f"load_steps_{corner}.csv", lines, STEP_COLUMNS, rows)
    plot_steps(out / f"load_steps_pwm_{corner}.png", pwm_traces,
               f"PWM mode, 10 to 80 mA and back, averaged model, corner {corner}", description)
    plot_steps(out / f"load_step_light_{corner}.png", [("3.6 V", light_trace)],
               f"light-load mode, 3.6 V, 1 to 10 mA and back, averaged model, corner {corner}", description)

    # efficiency
    sweep = efficiency_sweep(parameters)
    rows = efficiency_rows(sweep)
    print()
    print(f"efficiency at {EFFICIENCY_SUPPLY} V (conduction: ccm, dcm, or bursts of shortest pulses "
          "with the cycles between them skipped, pulse_share being the share of cycles with a pulse)")
    print_table(EFFICIENCY_COLUMNS, rows)
    write_csv(out / f"efficiency_{corner}.csv", lines, EFFICIENCY_COLUMNS, rows)
    plot_efficiency(out / f"efficiency_{corner}.png", sweep,
                    f"efficiency at {EFFICIENCY_SUPPLY} V, averaged model, corner {corner}", description)

    # start-up
    launches, traces = run_starts(parameters)
    note = startup_note(parameters, launches[0].soft)
    rows = startup_rows(launches)
    print()
    print(f"start-up from en at t = 0, {note}")
    print_table(STARTUP_COLUMNS, rows)
    write_csv(out / f"startup_{corner}.csv", lines + [f"# {note}"], STARTUP_COLUMNS, rows)
    plot_startup(out / f"startup_{corner}.png", traces["80 mA from 0 V", "pwm", True],
                 traces["80 mA from 0 V", "pwm", False],
                 f"start-up, PWM mode, 3.6 V, 12.5 ohm, averaged model, corner {corner}", description)

    print()
    print(f"wrote {out}/load_steps_{corner}.csv, efficiency_{corner}.csv, startup_{corner}.csv and four plots "
          f"in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
