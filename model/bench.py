"""Converter loop, mean output, ripple and noise from the blocks simulated at one corner."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from model import loop, network
from model.board import CAPACITANCE, CLOCK_HIGH, ESR, FSW, INDUCTANCE, INDUCTOR_R, SUPPLIES, VOUT, WIRING_R

ROOT = Path(__file__).resolve().parent.parent

FULL_LOAD = 80e-3
PWM_LOADS = (10e-3, 20e-3, 40e-3, 60e-3, 80e-3)
LIGHT_LOADS = (1e-3, 2e-3, 3e-3, 5e-3, 7e-3, 10e-3, 15e-3, 20e-3, 25e-3, 30e-3, 35e-3,
               40e-3, 45e-3, 50e-3, 60e-3, 70e-3, 80e-3)

# compensator states: light_mode and dcm as driven in the deck
STATES = {"pwm": (0, 0), "ccm": (1, 0), "dcm": (1, 1)}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURES = ("timestep too small", "singular matrix", "no convergence", "fatal error", "simulation(s) aborted")


class SimulationError(RuntimeError):
    pass


# simulation output

def read_figures(text, names):
    """The last 'name = number' of each name; a missing or non-finite one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SimulationError(f"not finite: {', '.join(bad)}")
    return {name: found[name] for name in names}


def read_table(path, columns):
    """A wrdata file with a single scale: rising frequency, then the given number of value columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != columns + 1:
        raise SimulationError(f"{path.name}: {table.shape[1]} columns in {table.shape[0]} rows, "
                              f"expected {columns + 1}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path.name}: a non-finite value or a frequency that does not rise")
    return table


def read_response(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# decks

def set_supply(header, supply):
    text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={supply}", header)
    if count != 1:
        raise SimulationError("the header does not set vdd exactly once")
    return text


def compose(body, header, netlist, supply, replace=(), extra=""):
    """A deck from a bench's or the model's own body: its title, the corner's header, the cells, and the body
    without its own includes of cells."""
    title, *lines = body.splitlines()
    lines = [line for line in lines if not line.lower().startswith(".include circuits/")]
    text = "\n".join(lines) + "\n"
    for pattern, new in replace:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"'{pattern}' matches {count} lines of {title!r}")
    if extra:
        text, count = re.subn(r"(?m)^\.endc$", extra.rstrip() + "\n.endc", text)
        if count != 1:
            raise SimulationError(f"{title!r} has no single .control section")
    return f"{title}\n{set_supply(header, supply)}.include {netlist}\n{text}"


def simulate(folder, name, deck, names):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}")
    for failure in FAILURES:
        if failure in log.lower():
            raise SimulationError(f"{name}: {failure}")
    try:
        return read_figures(log, names)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from error


# blocks at one supply

@dataclass
class Blocks:
    supply: float
    valley: float
    amplitude: float
    delay: dict
    idle_threshold: float
    switches: dict
    offset: float
    iq: dict
    compensator: dict
    amplifier: dict
    dc_gain: dict
    noise: tuple


def bench_body(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def resistances(rp, rn):
    """Inductor, high-side and low-side path resistance, each with its 30 mohm of wiring (sw, pvin, pgnd)."""
    return INDUCTOR_R + WIRING_R, rp + WIRING_R, rn + WIRING_R


def ccm_duty(supply, load, rp, rn):
    return loop.ccm_duty(supply, VOUT, load, *resistances(rp, rn))


def supply_tag(supply):
    return f"{supply:.1f}".replace(".", "v")


def measure_blocks(folder, header, netlist, supply):
    tag = supply_tag(supply)

    ramp = simulate(folder, f"ramp_{tag}", compose(bench_body("ramp_tr"), header, netlist, supply),
                    ["valley_v", "amplitude_v", "ramp_iq_ua"])
    comparator = simulate(folder, f"pwmcomp_{tag}", compose(bench_body("pwmcomp_delay"), header, netlist, supply),
                          ["delay_fall_full_ns", "delay_fall_low_ns", "pwmcomp_iq_full_ua", "pwmcomp_iq_low_ua"])

    # the idle detector's threshold: from ls_en falling after the zero cross 500 ns before clk to its trip
    threshold = (
        "meas tran lsen_fall when v(ls_en)=$vh fall=1 td=7.5u\n"
        "meas tran idle_trip when v(xctl.early_n)=$vh fall=1 td=7.5u\n"
        "let idle_threshold = (idle_trip - lsen_fall)*1e9\n"
        'echo "idle_threshold_ns = $&idle_threshold"\n')
    # the cycles up to 10.3 us hold every figure used here, so the start-up sequence after them is left out
    control = simulate(folder, f"control_{tag}",
                       compose(bench_body("control_seq"), header, netlist, supply,
                               replace=[(r"^save clk pwm zc hs ls_en light_mode dcm vdda i\(vctl\)$",
                                         "save clk pwm zc hs ls_en light_mode dcm vdda i(vctl) xctl.early_n"),
                                        (r"^tran 0\.1n 24\.8u 0 0\.5n$", "tran 0.1n 10.3u 0 0.5n")],
                               extra=threshold),
                       ["hs_off_delay_ns", "idle_threshold_ns", "control_iq_ua"])

    # the driver swings the gates from pvin, so the drive is the supply
    switches = simulate(folder, f"switches_{tag}",
                        compose(bench_body("powerstage_ron"), header, netlist, supply,
                                replace=[(r"^\.param drive=\S+$", f".param drive={supply}")]),
                        ["rp_ohm", "rn_ohm", "rpa_ohm", "rna_ohm", "cg_p_pf", "cg_n_pf"])
    offset = simulate(folder, f"offset_{tag}", compose(bench_body("ea_dc"), header, netlist, supply),
                      ["offset_mv", "ea_iq_ua"])

    # comp at its level for the full load, where the mean output is taken
    duty = ccm_duty(supply, FULL_LOAD, switches["rp_ohm"], switches["rn_ohm"])
    compdc = ramp["valley_v"] + ramp["amplitude_v"] * duty
    compensator, amplifier, dc_gain, noise = measure_compensator(folder, header, netlist, supply, compdc)

    delay = {bias: (comparator[f"delay_fall_{bias}_ns"] + control["hs_off_delay_ns"]) * 1e-9
             for bias in ("full", "low")}
    # the amplifier's currents all mirror ib_ea, which dcm cuts to a quarter
    iq = {"full": ramp["ramp_iq_ua"] + comparator["pwmcomp_iq_full_ua"] + control["control_iq_ua"] + offset["ea_iq_ua"],
          "low": ramp["ramp_iq_ua"] + comparator["pwmcomp_iq_low_ua"] + control["control_iq_ua"] + offset["ea_iq_ua"] / 4}
    return Blocks(supply, ramp["valley_v"], ramp["amplitude_v"], delay, control["idle_threshold_ns"] * 1e-9,
                  {"rp": switches["rp_ohm"], "rn": switches["rn_ohm"], "rpa": switches["rpa_ohm"],
                   "rna": switches["rna_ohm"], "cgp_pf": switches["cg_p_pf"], "cgn_pf": switches["cg_n_pf"]},
                  offset["offset_mv"] * 1e-3, iq, compensator, amplifier, dc_gain, noise)


def measure_compensator(folder, header, netlist, supply, compdc):
    tag = supply_tag(supply)
    control = ["set num_threads=1", "set wr_singlescale", f"alterparam compdc={compdc:.6f}"]
    for state, (light_mode, dcm) in STATES.items():
        control += [f"alterparam lm={light_mode}", f"alterparam dm={dcm}", "reset",
                    "op", f"let comp_{state} = v(comp)", f'echo "comp_{state}_v = $&comp_{state}"',
                    # dc gain from the loop that the choke closes at dc: comp/vac = -a/(1+a)
                    "tf v(comp) vac", f"let a_{state} = -transfer_function/(1+transfer_function)",
                    f'echo "dc_gain_{state} = $&a_{state}"',
                    "ac dec 50 1 100meg", "let compensator = v(comp)/v(fb)", "let amplifier = -v(comp2)/v(inn2)",
                    f"wrdata compensator_{state}_{tag}.txt compensator",
                    f"wrdata amplifier_{state}_{tag}.txt amplifier"]
    # noise of the amplifier and its network, referred to fb
    control += ["alterparam lm=0", "alterparam dm=0", "reset", "noise v(comp) vac dec 20 10 10meg",
                "setplot previous", f"wrdata noise_{tag}.txt inoise_spectrum", ".endc"]
    body = (Path(__file__).parent / "decks" / "compensator.sp").read_text()
    body = body.replace("\n.end\n", "\n.control\n" + "\n".join(control) + "\n.end\n")
    figures = simulate(folder, f"compensator_{tag}", compose(body, header, netlist, supply),
                       [f"comp_{state}_v" for state in STATES] + [f"dc_gain_{state}" for state in STATES])
    for state in STATES:
        if abs(figures[f"comp_{state}_v"] - compdc) > 0.05:
            raise SimulationError(f"compensator_{tag}: comp sits at {figures[f'comp_{state}_v']:.3f} V, "
                                  f"not {compdc:.3f} V")
    compensator = {state: read_response(Path(folder) / f"compensator_{state}_{tag}.txt") for state in STATES}
    amplifier = {state: read_response(Path(folder) / f"amplifier_{state}_{tag}.txt") for state in STATES}
    dc_gain = {state: figures[f"dc_gain_{state}"] for state in STATES}
    noise_table = read_table(Path(folder) / f"noise_{tag}.txt", 1)
    if np.any(noise_table[:, 1] <= 0):
        raise SimulationError(f"compensator_{tag}: input noise density not positive")
    return compensator, amplifier, dc_gain, (noise_table[:, 0], noise_table[:, 1])


# loop

@dataclass(frozen=True)
class Case:
    mode: str
    supply: float
    load: float
    conduction: str
    state: str
    mark: str = ""


@dataclass(frozen=True)
class Result:
    case: Case
    on_time: float
    idle: float
    crossover: float
    margin: float


def light_resistances(blocks):
    return resistances(blocks.switches["rpa"], blocks.switches["rna"])


def pwm_resistances(blocks):
    return resistances(blocks.switches["rp"], blocks.switches["rn"])


def dcm_states(idle, threshold):
    """dcm is set after an idle of at least the threshold, cleared by a cycle without a zero cross, held between."""
    if idle <= 0:
        return ["ccm"]
    if idle >= threshold:
        return ["dcm"]
    return ["ccm", "dcm"]


def light_cases(blocks):
    path = light_resistances(blocks)
    boundary = loop.boundary_load(blocks.supply, VOUT, INDUCTANCE, FSW, *path)
    cases = []
    for load, mark in [(load, "") for load in LIGHT_LOADS] + [(boundary * 0.999, "boundary")]:
        if load < boundary:
            idle = loop.dcm_point(blocks.supply, VOUT, load, INDUCTANCE, FSW, *path).idle
            for state in dcm_states(idle, blocks.idle_threshold):
                cases.append(Case("light", blocks.supply, load, "dcm", state, mark))
        else:
            cases.append(Case("light", blocks.supply, load, "ccm", "ccm", mark))
    cases.append(Case("light", blocks.supply, boundary * 1.001, "ccm", "ccm", "boundary"))
    return cases


def pwm_cases(blocks):
    return [Case("pwm", blocks.supply, load, "ccm", "pwm") for load in PWM_LOADS]


def plant(case, blocks, frequency):
    """Control (comp) to output, with the comparator's and switch's delay."""
    bias = "low" if case.mode == "light" else "full"
    delay = np.exp(-2j * np.pi * frequency * blocks.delay[bias])
    if case.conduction == "dcm":
        point = loop.dcm_point(case.supply, VOUT, case.load, INDUCTANCE, FSW, *light_resistances(blocks))
        response = loop.dcm_plant_full(frequency, point, blocks.amplitude, INDUCTANCE, CAPACITANCE, ESR, FSW)
        return response * delay, point.on * point.period, point.idle
    path = light_resistances(blocks) if case.mode == "light" else pwm_resistances(blocks)
    duty = loop.ccm_duty(case.supply, VOUT, case.load, *path)
    response = loop.ccm_plant(frequency, case.supply, blocks.amplitude, INDUCTANCE, loop.ccm_series_r(duty, *path),
                              CAPACITANCE, ESR, VOUT / case.load)
    return response * delay, duty / FSW, 0.0


def loop_gain(case, blocks):
    frequency, compensator = blocks.compensator[case.state]
    response, on_time, idle = plant(case, blocks, frequency)
    # comp falls as fb rises, so the inversion is taken out
    return frequency, -compensator * response, on_time, idle


def evaluate(case, blocks):
    frequency, gain, on_time, idle = loop_gain(case, blocks)
    found = loop.crossings(frequency, gain)
    if not any(falling for *_, falling in found):
        raise ValueError(f"{case}: the loop gain never falls through unity")
    crossover, margin, _ = min(found, key=lambda crossing: crossing[1])
    return Result(case, on_time, idle, crossover, margin)


def worst(results, mode):
    chosen = [result for result in results if result.case.mode == mode]
    if not chosen:
        raise ValueError(f"no {mode} cases")
    return min(chosen, key=lambda result: result.margin)


# mean output, ripple and noise

def mean_output(reference, offset, comp, comp_follower, dc_gain):
    """An integrating loop holds the cycle mean of fb where the amplifier balances: the reference, its offset
    (taken with comp at the follower's level) and what the finite gain needs to move comp to its level."""
    return reference + offset - (comp - comp_follower) / dc_gain


def output_ripple(supply, load, rp, rn):
    """Peak-to-peak output ripple of a triangular inductor ripple into the capacitor and its ESR."""
    duty = ccm_duty(supply, load, rp, rn)
    ripple = (supply - VOUT) * duty / (INDUCTANCE * FSW)
    return ripple * (ESR + 1 / (8 * CAPACITANCE * FSW))


def output_noise(frequency, density, loop_frequency, loop_gain_values):
    """rms output noise: the input-referred density shaped by the closed loop, T/(1+T), integrated."""
    closed = loop_gain_values / (1 + loop_gain_values)
    shaping = np.interp(np.log10(frequency), np.log10(loop_frequency), np.abs(closed))
    return math.sqrt(np.trapezoid((density * shaping) ** 2, frequency))


# report

def describe(result):
    case = result.case
    mark = f" ({case.mark})" if case.mark else ""
    return (f"{case.mode} {case.supply:.1f} V {case.load * 1e3:.2f} mA{mark} {case.conduction} {case.state}: "
            f"{result.crossover / 1e3:.1f} kHz {result.margin:.1f} deg")


def amplifier_poles(frequency, gain, dc_gain):
    """Two poles, a0 / ((1 + jf/p1)(1 + jf/p2)) with a0 the dc gain, fitted to the loaded open loop up to 10 MHz."""
    band = frequency < 1e7
    unity = loop.margin(frequency, gain)[0]

    def misfit(poles):
        model = loop.two_pole_gain(frequency[band], dc_gain, *np.exp(poles))
        return np.log(model / gain[band])

    start = np.log([unity / dc_gain, 3 * unity])
    first, second = np.sort(np.exp(optimize.least_squares(lambda poles: np.concatenate(
        [misfit(poles).real, misfit(poles).imag]), start).x))
    return {"a0": dc_gain, "p1_hz": first, "p2_hz": second}


def network_scale(frequency, compensator, amplifier, nominal):
    """The scale of the network's time constants that fits the simulated compensator, and the largest error (dB)."""
    band = (frequency > 100) & (frequency < 2e6)

    def response(scale):
        return loop.type3(frequency[band], nominal.r1, nominal.r2, nominal.r3, nominal.c1 * scale,
                          nominal.c2 * scale, nominal.c3 * scale, amp_gain=amplifier[band])

    def misfit(scale):
        return np.sum(np.abs(np.log(response(scale) / compensator[band])) ** 2)

    scale = optimize.minimize_scalar(misfit, bounds=(0.5, 2.0), method="bounded").x
    error = np.max(np.abs(20 * np.log10(np.abs(response(scale) / compensator[band]))))
    return scale, error


def parameters(blocks, corner, networks_by_state):
    """Parameters for the records in time, from the blocks at 3.6 V."""
    typical = blocks[min(blocks, key=lambda supply: abs(supply - 3.6))]
    amplifiers, networks = {}, {}
    for bias, state in (("full", "pwm"), ("low", "dcm")):
        frequency, amplifier = typical.amplifier[state]
        amplifiers[bias] = amplifier_poles(frequency, amplifier, typical.dc_gain[state])
        nominal = networks_by_state[state]
        scale, _ = network_scale(frequency, typical.compensator[state][1], amplifier, nominal)
        networks["ccm" if state == "pwm" else "dcm"] = {
            "r1": nominal.r1, "r2": nominal.r2, "r3": nominal.r3,
            "c1": nominal.c1 * scale, "c2": nominal.c2 * scale, "c3": nominal.c3 * scale}
    return {
        "corner": corner,
        "vref_v": 1.0,
        "offset_mv": typical.offset * 1e3,
        "amp": amplifiers,
        "network": networks,
        "ramp": {"valley_v": typical.valley, "amplitude_v": typical.amplitude},
        "pwm_delay_ns": {bias: typical.delay[bias] * 1e9 for bias in ("full", "low")},
        "switches": {f"{supply:.1f}": block.switches for supply, block in blocks.items()},
        "iq_ua": typical.iq,
        "idle_threshold_ns": typical.idle_threshold * 1e9,
        # the ramp is held at its valley while clk is high, so no pulse is shorter than that and the delay
        "shortest_pulse_ns": (CLOCK_HIGH + typical.delay["low"]) * 1e9,
    }


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        supply_here = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"model: no corner to run: {error}", file=sys.stderr)
        return 2

    try:
        blocks = {supply: measure_blocks(folder, header, netlist, supply) for supply in SUPPLIES}
        results = []
        for supply in SUPPLIES:
            for case in pwm_cases(blocks[supply]) + light_cases(blocks[supply]):
                results.append(evaluate(case, blocks[supply]))
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(folder / "cases.csv", "w") as table:
        table.write("mode,supply_v,load_ma,mark,conduction,state,on_ns,idle_ns,crossover_khz,margin_deg\n")
        for result in results:
            case = result.case
            table.write(f"{case.mode},{case.supply},{case.load * 1e3:.4f},{case.mark},{case.conduction},{case.state},"
                        f"{result.on_time * 1e9:.1f},{result.idle * 1e9:.1f},{result.crossover / 1e3:.3f},"
                        f"{result.margin:.3f}\n")
    for result in results:
        print(f"# {describe(result)}")

    full, low = worst(results, "pwm"), worst(results, "light")
    print(f"# worst pwm: {describe(full)}")
    print(f"# worst light: {describe(low)}")

    # mean output, ripple and noise at the corner's supply (3.6 V where the row sets it), full load
    here = blocks[min(blocks, key=lambda supply: abs(supply - supply_here))]
    duty = ccm_duty(here.supply, FULL_LOAD, here.switches["rp"], here.switches["rn"])
    comp = here.valley + here.amplitude * (duty - here.delay["full"] * FSW)
    vout = mean_output(1.0, here.offset, comp, VOUT, here.dc_gain["pwm"])
    ripple = max(output_ripple(supply, FULL_LOAD, blocks[supply].switches["rp"], blocks[supply].switches["rn"])
                 for supply in SUPPLIES)
    frequency, gain, _, _ = loop_gain(Case("pwm", here.supply, FULL_LOAD, "ccm", "pwm"), here)
    noise = output_noise(*here.noise, frequency, gain)

    print(f"loop_pm_full_deg = {full.margin:.4g}")
    print(f"loop_pm_low_deg = {low.margin:.4g}")
    print(f"crossover_full_khz = {full.crossover / 1e3:.4g}")
    print(f"crossover_low_khz = {low.crossover / 1e3:.4g}")
    print(f"vout_mean_v = {vout:.6f}")
    print(f"offset_mv = {here.offset * 1e3:.4f}")
    print(f"dc_gain_db = {20 * math.log10(here.dc_gain['pwm']):.2f}")
    print(f"ripple_mv = {ripple * 1e3:.4g}")
    print("# output noise is an estimate: the amplifier's .noise at a fixed operating point through the closed loop, "
          "because ngspice has no periodic noise analysis")
    print(f"noise_uv_rms = {noise * 1e6:.4g}")
    for supply, block in blocks.items():
        print(f"# {supply:.1f} V: ramp {block.valley:.3f} V + {block.amplitude:.3f} V, delay "
              f"{block.delay['full'] * 1e9:.1f}/{block.delay['low'] * 1e9:.1f} ns, idle threshold "
              f"{block.idle_threshold * 1e9:.0f} ns, rp {block.switches['rp']:.3f} rn {block.switches['rn']:.3f} "
              f"rpa {block.switches['rpa']:.3f} rna {block.switches['rna']:.3f} ohm, "
              f"gain {20 * math.log10(block.dc_gain['pwm']):.1f}/{20 * math.log10(block.dc_gain['dcm']):.1f} dB")

    text = network.NETLIST.read_text()
    networks = {"pwm": network.network_from_netlist(text), "dcm": network.dcm_network(text)}
    for state, nominal in networks.items():
        frequency, amplifier = here.amplifier[state]
        scale, error = network_scale(frequency, here.compensator[state][1], amplifier, nominal)
        print(f"# {state}: network time constants {scale:.3f} of nominal, equations within {error:.2f} dB "
              f"of the simulated compensator")
    (folder / "model.json").write_text(json.dumps(parameters(blocks, corner, networks), indent=1) + "\n")
    curves = {}
    for result in (full, low):
        frequency, gain, _, _ = loop_gain(result.case, blocks[result.case.supply])
        curves[result.case.mode] = np.vstack([frequency, gain])
    np.savez(folder / "loops.npz", **curves)
    return 0


if __name__ == "__main__":
    sys.exit(main())
