import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

from ricsel import fit
from ricsel.measure import MeasureError, pattern, read_stimulus, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
MATCH = ROOT / "benches/match.sp"
PARTS = ROOT / "benches/parts.inc"
TOP = ROOT / "circuit/ricsel.sp"
SWEEP = 1.5  # data level, each way, of the DC sweeps; the pattern swings it by 1
RELEASE = 2e-9
WAKE_STOP = 160e-9  # after release
SETTLED = 0.95  # share of its way at which a wake-up stage is fitted
ANODE_HZ = 1e9
MODEL_NAME = "ricsel_fit"


class BenchError(Exception):
    pass


# DECK PIECES

def header_params(header):
    """The header's .option, .temp and .param lines, which a deck repeats at its end so that they win."""
    return [line for line in header.read_text().splitlines() if re.match(r"(?i)^\.(param|temp|option)\b", line)]


def top_subcircuit():
    return "\n".join(line for line in TOP.read_text().splitlines() if not re.match(r"(?i)^\.include\b", line))


def vcsel_capacitance():
    found = re.search(r"(?im)^canode\s+anode\s+0\s+(\d+(?:\.\d+)?)f\s*$", PARTS.read_text())
    if not found:
        raise BenchError(f"{PARTS.name} has no anode capacitor where this bench reads it")
    return float(found[1]) * 1e-15


def block_deck(title, header, netlist, body, control):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{PARTS}"',
                      "vvdda vdda 0 {vdd}", "vvddh vddh 0 {vddh}", body, ".control", "set wr_singlescale",
                      "set wr_vecnames", control, "quit", ".endc", *header_params(header), ".end", ""])


def pattern_deck(header, replacement, deck=MATCH):
    """A bench deck as it stands, with the macro replaced, its includes made whole and the corner's values last."""
    lines = deck.read_text().splitlines()
    body = [lines[0] + " (model bench)"]
    for line in lines[1:]:
        included = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$', line)
        if included:
            path = (deck.parent / included[1]).resolve()
            body.append(replacement if path == TOP else f'.include "{path}"')
        elif re.match(r"(?i)^\.end\s*$", line):
            continue
        else:
            body.append(line)
    return "\n".join(body + header_params(header) + [".end", ""])


def model_card(values):
    words = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return "\n".join([f".model {MODEL_NAME} ricsel {words}", ".subckt ricsel inp inn pd iref out vdda vddh vss",
                      f"nmodel inp inn pd iref out vdda vddh vss {MODEL_NAME}", ".ends ricsel"])


# RUNNING

ERRORS = re.compile(r"(?im)^(error\b.*|.*timestep too small.*|.*singular matrix.*|.*simulation\(s\) aborted.*|.*no such vector.*)$")


def simulate(folder, name, deck):
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = ERRORS.findall(log)
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {folder}: {problems[0] if problems else f'exit {done.returncode}'}")
    return folder


def table(folder, file, names):
    try:
        return read_table(folder / file, names)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# BIAS

BIAS = {"xcore", "xtap"}  # the instances that make the channel's currents
BIAS_LOADS = {  # output, load: each current runs into a resistor that holds its pin near its diode's level
    "ibuf": "rbuf ibuf_load 0 5k", "ipre": "rpre ipre_load 0 5k", "irail": "rrail irail_load 0 5k",
    "imod": "rmod imod_load 0 3k", "ibias": "rbias vddh ibias_load 5k",
}


def stage_tau(time, value):
    """Time constant of each of the model's two equal sections for a stage, so that the stage covers 95% of its way
    when the block does. The wake-up is judged at 5% of its final value, and the blocks rise late and then fast."""
    return fit.rise_time(time, value, RELEASE, SETTLED) / fit.sections_time(SETTLED)


def released(low, high, edge=100e-12):
    return f"pwl(0 {low} {RELEASE:g} {low} {RELEASE + edge:g} {high})"


def wiring(without):
    """The instance lines of the macro's top level, less those named, with the macro's vss as a net."""
    text = TOP.read_text()
    body = re.search(r"(?ims)^\.subckt\s+ricsel\b.*?$(.*?)^\.ends", text)[1]
    return [line for line in body.strip().splitlines() if line.split() and line.split()[0].lower() not in without]


def bias(folder, header, netlist):
    """The core and the channel's tap alone, released, each output into a resistor near its diode's level: the output
    currents and the time constant of the bias tree."""
    probes = []
    for name, load in BIAS_LOADS.items():
        if name == "ibias":
            probes += [f"vprobe_{name} {name}_load {name} 0", load]
        else:
            probes += [f"vprobe_{name} {name} {name}_load 0", load]
    body = "\n".join([
        f"vpd pd 0 {released('{vdd}', 0)}", "xreference vdda iref reference_source", "vvss vss 0 0",
        *(line for line in wiring(set()) if line.split()[0].lower() in BIAS), *probes])
    names = list(BIAS_LOADS)
    control = "\n".join([f"tran 10p {RELEASE + WAKE_STOP:g} 0 0.2n",
                         *(f"let {name} = i(vprobe_{name})" for name in names),
                         "let reference = v(iref)", "let reference_current = i(v.xreference.vsense)",
                         f"wrdata bias.txt {' '.join(names)} reference reference_current"])
    run = simulate(folder, "bias", block_deck("RICSEL model fit: core and tap released", header, netlist, body, control))
    time, currents = table(run, "bias.txt", names + ["reference", "reference_current"])
    late = time >= time[-1] - 10e-9
    values = {name: float(numpy.mean(currents[name][late])) for name in names}
    if min(values.values()) <= 0:
        raise BenchError(f"a bias output carries no current: {values}")
    resistance = float(numpy.mean(currents["reference"][late]) / numpy.mean(currents["reference_current"][late]))
    return values, stage_tau(time, currents["imod"]), resistance


# FRONT END

# The core makes vpark, which is vdda while vdda is present.
def awake_supplies(currents):
    return "\n".join([
        "vvss vss 0 0", "vvpark vpark vdda 0", "vpdl pdl 0 0", "vpdlb pdlb 0 {vdd}", "vpdh pdh 0 0", "vpdhb pdhb 0 {vddh}",
        *(f"i{name} vddh {name} {value:.6g}" for name, value in currents.items() if name != "ibias"),
        f"iibias ibias 0 {currents['ibias']:.6g}"])


def front_end(folder, header, netlist, currents):
    """Input stage, rail, pre-amplifier and driver awake, fed the tap's currents, at DC and AC: the
    terminations, each stage's limiting gain and pole read at its own ports with its real load, and the driver's
    steering, which the pre-amplifier sweeps."""
    body = "\n".join([
        *wiring(BIAS), awake_supplies(currents), ".param swing=0.2",
        "vdata data 0 dc 0 ac 1", "xsource data inp inn input_source", "xvcsel out vcsel"])
    control = "\n".join([
        f"dc vdata {-SWEEP} {SWEEP} 0.05",
        "let pins = v(inp)-v(inn)",
        "let buffer = v(bp)-v(bn)",
        "let steer = v(sp)-v(sn)",
        "let pin_current = i(v.xsource.vinp)",
        "let pin_drop = v(inp)-v(vdda)",
        "let sp = v(sp)",
        "let sn = v(sn)",
        "let ivcsel = i(v.xvcsel.vjunction)",
        "wrdata front_dc.txt pins buffer steer pin_current pin_drop sp sn ivcsel",
        "ac dec 20 1e6 1e11",
        "let buffer_gain = mag((v(bp)-v(bn))/(v(inp)-v(inn)))",
        "let preamp_gain = mag((v(sp)-v(sn))/(v(bp)-v(bn)))",
        "wrdata front_ac.txt buffer_gain preamp_gain"])
    run = simulate(folder, "front_end", block_deck("RICSEL model fit: front end and driver at DC and AC", header, netlist, body, control))
    data, dc = table(run, "front_dc.txt", ["pins", "buffer", "steer", "pin_current", "pin_drop", "sp", "sn", "ivcsel"])
    frequency, ac = table(run, "front_ac.txt", ["buffer_gain", "preamp_gain"])

    moving = numpy.abs(dc["pin_current"]) > 0.2 * numpy.max(numpy.abs(dc["pin_current"]))
    if not numpy.any(moving):
        raise BenchError("no current flows into the input pins")
    termination = float(numpy.sum(dc["pin_drop"][moving] * dc["pin_current"][moving]) / numpy.sum(dc["pin_current"][moving] ** 2))
    _, buffer_half, _, buffer_knee = fit.tanh_fit(dc["pins"], dc["buffer"])
    _, preamp_half, _, preamp_knee = fit.tanh_fit(dc["buffer"], dc["steer"])
    centre, half, offset, scale = fit.tanh_fit(dc["steer"], dc["ivcsel"])
    if buffer_half <= 0 or preamp_half <= 0 or half <= 0:
        raise BenchError("a stage inverts: inp above inn must raise bp over bn, sp over sn and the VCSEL current")
    values = {
        "termination": termination,
        "buffer_swing": buffer_half, "buffer_knee": buffer_knee, "buffer_tau": fit.pole(frequency, ac["buffer_gain"]),
        "preamp_swing": preamp_half, "preamp_knee": preamp_knee, "preamp_tau": fit.pole(frequency, ac["preamp_gain"]),
        "tail_current": 2 * half, "source_current": centre + half, "steer_voltage": scale, "steer_offset": offset,
    }
    levels = {"data": data, "sp": dc["sp"], "sn": dc["sn"]}
    return values, levels


# DRIVER

def steering(levels, data):
    return "\n".join(f"v{node} {node} 0 {numpy.interp(data, levels['data'], levels[node]):.6g}" for node in ("sp", "sn"))


def anode(folder, header, netlist, currents, levels):
    """The driver's own capacitance at the anode, at balance, from the anode's admittance less the VCSEL's."""
    body = "\n".join([
        *wiring(BIAS | {"xrail", "xinbuf", "xpreamp"}), awake_supplies({name: currents[name] for name in ("imod", "ibias")}),
        steering(levels, 0.0), "xvcsel out vcsel", "iprobe 0 out dc 0 ac 1"])
    control = "\n".join([f"ac lin 3 {ANODE_HZ / 2:g} {ANODE_HZ * 1.5:g}", "let anode_admittance = imag(1/v(out))",
                         "wrdata anode.txt anode_admittance"])
    run = simulate(folder, "anode", block_deck("RICSEL model fit: driver anode at balance", header, netlist, body, control))
    frequency, ac = table(run, "anode.txt", ["anode_admittance"])
    at = int(numpy.argmin(numpy.abs(frequency - ANODE_HZ)))
    capacitance = float(ac["anode_admittance"][at]) / (2 * math.pi * frequency[at]) - vcsel_capacitance()
    if capacitance <= 0:
        raise BenchError(f"the driver's anode capacitance reads {capacitance * 1e15:.3g} fF")
    return capacitance


# FEED-FORWARD

STEP_EDGES = (1e-9, 5e-9)  # the steering falls to the zero level, then rises to the one level
STEP_STOP = 9e-9
STEP_SETTLE = 0.3e-9  # after an edge, when the main transition is over


def driver_step(folder, header, netlist, currents, levels):
    """The driver awake, its steering stepped between the pre-amplifier's one and zero levels with long runs: the
    amplitude and time constant of what decays after each edge, mostly the feed-forward."""
    fall, rise = STEP_EDGES
    ramp = 50e-12

    def waveform(node):
        one, zero = (f"{numpy.interp(data, levels['data'], levels[node]):.6g}" for data in (1.0, -1.0))
        return f"pwl(0 {one} {fall:g} {one} {fall + ramp:g} {zero} {rise:g} {zero} {rise + ramp:g} {one})"

    body = "\n".join([
        *wiring(BIAS | {"xrail", "xinbuf", "xpreamp"}), awake_supplies({name: currents[name] for name in ("imod", "ibias")}),
        f"vsp sp 0 {waveform('sp')}", f"vsn sn 0 {waveform('sn')}", "xvcsel out vcsel", ".save i(v.xvcsel.vjunction)"])
    control = "\n".join([f"tran 1p {STEP_STOP:g} 0 20p", "let ivcsel = i(v.xvcsel.vjunction)", "wrdata driver_step.txt ivcsel"])
    run = simulate(folder, "driver_step", block_deck("RICSEL model fit: driver stepped", header, netlist, body, control))
    time, wave = table(run, "driver_step.txt", ["ivcsel"])
    falling, fall_tau = fit.decay_fit(time, wave["ivcsel"], fall, fall + STEP_SETTLE, rise)
    rising, rise_tau = fit.decay_fit(time, wave["ivcsel"], rise, rise + STEP_SETTLE, STEP_STOP)
    if not falling < 0 < rising:
        raise BenchError(f"the anode current does not push after a rising edge and pull after a falling one ({rising:.3g} and {falling:.3g} A)")
    return (rising - falling) / 2, (fall_tau + rise_tau) / 2


# WAKE-UP

def released_supplies(currents):
    """Power-down nets and bias currents that switch at the release, as the tap's outputs do."""
    lines = ["vvss vss 0 0", "vvpark vpark vdda 0", f"vpdl pdl 0 {released('{vdd}', 0)}", f"vpdlb pdlb 0 {released(0, '{vdd}')}",
             f"vpdh pdh 0 {released('{vddh}', 0)}", f"vpdhb pdhb 0 {released(0, '{vddh}')}"]
    lines += [f"i{name} vddh {name} {released(0, format(value, '.6g'))}" for name, value in currents.items() if name != "ibias"]
    if "ibias" in currents:
        level = f"{currents['ibias']:.6g}"
        lines.append(f"iibias ibias 0 {released(0, level)}")
    return "\n".join(lines)


def driver_wake(folder, header, netlist, currents, levels):
    """The driver released with data held high, its references stepped on: the source and tail mirrors' own
    time constants."""
    body = "\n".join([
        *wiring(BIAS | {"xrail", "xinbuf", "xpreamp"}), released_supplies({name: currents[name] for name in ("imod", "ibias")}),
        steering(levels, 1.0), "xvcsel out vcsel", ".save i(v.xvcsel.vjunction) v(vddh) v(xdriver.dummy)"])
    control = "\n".join([f"tran 10p {RELEASE + WAKE_STOP / 2:g} 0 0.2n", "let ivcsel = i(v.xvcsel.vjunction)",
                         "let dummy_drop = v(vddh)-v(xdriver.dummy)", "wrdata driver_wake.txt ivcsel dummy_drop"])
    run = simulate(folder, "driver_wake", block_deck("RICSEL model fit: driver released, data high", header, netlist, body, control))
    time, wave = table(run, "driver_wake.txt", ["ivcsel", "dummy_drop"])
    return stage_tau(time, wave["ivcsel"]), stage_tau(time, wave["dummy_drop"])


def rail_wake(folder, header, netlist, currents):
    """The rail released with its load, the pre-amplifier's gate resistors and loads, and the input stage that sets
    its replica's input, data held low: the rail's own time constant, and how far vrail has come when the
    pre-amplifier's output common mode, which the steering pair needs, is half way up."""
    body = "\n".join([
        *wiring(BIAS | {"xdriver"}), released_supplies({name: currents[name] for name in ("ibuf", "ipre", "irail")}),
        ".param swing=0.2", "vdata data 0 -1", "xsource data inp inn input_source", ".save v(vrail) v(sp) v(sn)"])
    control = "\n".join([f"tran 10p {RELEASE + WAKE_STOP / 2:g} 0 0.2n", "let rail = v(vrail)",
                         "let common = (v(sp)+v(sn))/2", "wrdata rail_wake.txt rail common"])
    run = simulate(folder, "rail_wake", block_deck("RICSEL model fit: rail released with its load", header, netlist, body, control))
    time, wave = table(run, "rail_wake.txt", ["rail", "common"])
    common = fit.rise_time(time, wave["common"], RELEASE, 0.5)
    return stage_tau(time, wave["rail"]), fit.progress(time, wave["rail"], RELEASE, common)


# FIT AND COMPARE

def fitted(folder, header, netlist):
    """Every parameter of the model, from the block simulations in turn: the tap's currents feed the others."""
    currents, bias_tau, reference = bias(folder, header, netlist)
    values, levels = front_end(folder, header, netlist, currents)
    values["anode_capacitance"] = anode(folder, header, netlist, currents, levels)
    values["forward_current"], values["forward_tau"] = driver_step(folder, header, netlist, currents, levels)
    source_rise, tail_rise = driver_wake(folder, header, netlist, currents, levels)
    values |= {"bias_tau": bias_tau, "source_tau": source_rise, "tail_tau": tail_rise}
    values["rail_tau"], values["rail_threshold"] = rail_wake(folder, header, netlist, currents)
    values["reference_resistance"] = reference
    return values


def modulation(run, stimulus):
    period, first, bits = read_stimulus(stimulus)
    time, columns = table(run, "match_wave.txt", ["ivcsel"])
    figures, problem = pattern(time, columns["ivcsel"], bits, period, first)
    if problem or "imod_ma" not in figures:
        raise BenchError(f"the pattern in {run} was not measured: {problem or 'no modulation'}")
    if figures["pattern_errors"]:
        raise BenchError(f"the current in {run} misses {figures['pattern_errors']} bits of the pattern")
    return figures


PRINTED = {  # name, scale
    "termination": ("termination_ohm", 1), "buffer_swing": ("buffer_swing_mv", 1e3), "buffer_knee": ("buffer_knee_mv", 1e3),
    "buffer_tau": ("buffer_tau_ps", 1e12), "preamp_swing": ("preamp_swing_mv", 1e3), "preamp_knee": ("preamp_knee_mv", 1e3),
    "preamp_tau": ("preamp_tau_ps", 1e12), "tail_current": ("tail_ma", 1e3), "source_current": ("source_ma", 1e3),
    "steer_voltage": ("steer_mv", 1e3), "steer_offset": ("steer_offset_mv", 1e3), "anode_capacitance": ("anode_ff", 1e15),
    "forward_current": ("forward_ma", 1e3), "forward_tau": ("forward_tau_ps", 1e12),
    "bias_tau": ("bias_tau_ns", 1e9), "source_tau": ("source_tau_ns", 1e9), "tail_tau": ("tail_tau_ns", 1e9),
    "rail_tau": ("rail_tau_ns", 1e9), "rail_threshold": ("rail_threshold_pct", 100),
    "reference_resistance": ("reference_kohm", 1e-3),
}


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"ricsel.model_bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    stimulus = ROOT / "benches/stimulus/match.inc"
    try:
        values = fitted(folder, header, netlist)
        (folder / "model_parameters.json").write_text(json.dumps(values, indent=1) + "\n")
        card = model_card(values)
        model_run = simulate(folder, "model", pattern_deck(header, card))
        model = modulation(model_run, stimulus)
        reference_run = simulate(folder, "transistors", pattern_deck(header, f'.include "{header}"\n.include "{netlist}"\n{top_subcircuit()}'))
        reference = modulation(reference_run, stimulus)
    except (BenchError, fit.FitError, MeasureError, OSError) as error:
        print(f"ricsel.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        label, scale = PRINTED[name]
        print(f"{label} = {value * scale:.6g}")
    print(f"imod_ma = {model['imod_ma']:.6g}")
    print(f"imean_ma = {model['imean_ma']:.6g}")
    print(f"transistors_imod_ma = {reference['imod_ma']:.6g}")
    print(f"transistors_imean_ma = {reference['imean_ma']:.6g}")
    print(f"imod_error_pct = {100 * abs(model['imod_ma'] - reference['imod_ma']) / reference['imod_ma']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
