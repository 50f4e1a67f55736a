#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import fit
from fit import FitError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
TOP = ROOT / "spice" / "cuediffdriver.spice"
SEQUENCER = ROOT / "rtl" / "wake_sequencer.sv"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice reads these before the netlist, as in the sign-off runs
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

MODEL_STEP = 50e-12
SOURCE_RESISTANCE = 50.0
SINE_AMPLITUDE = 0.002
SLEW_RISE_START = 50e-9
SLEW_FALL_START = 250e-9
BIAS_RELEASE = 50e-9
WAKE_RELEASE = 1e-6
WAKE_STOP = 4e-6


# figure and parameter suffixes, and the source step for a 1.5 V differential output step
SETTINGS = {0: ("", "", 0.1875), 1: ("_x4", "_X4", 0.09375)}

# the core takes the same gain node as fbnet, which switches a third of each Cc out at 12 dB
CORE_INSTANCE = "xcore vdda 0 pd clamp gain inp inn vop von vbn vbp vcm1 vref cm1 cm1 cm2 cm2 core"


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        def setting(name):
            value = os.environ.get(name, "")
            if not value:
                raise BenchError(f"{name} is not set")
            return value

        self.name = setting("SIGNOFF_CORNER")
        self.folder = Path(setting("SIGNOFF_DIR")).resolve()
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def log(text):
    print(text, file=sys.stderr, flush=True)


# ngspice

def preamble(corner, title, whole=True):
    lines = [f"* cuediffdriver model bench: {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if whole:
        lines.append(f".include {TOP}")
    return "\n".join(lines) + "\n\n"


def level(high):
    return "{vdd}" if high else "0"


def whole_circuit(gain, pd="0", clamp="0", source_p="{vicm}", source_n="{vicm}"):
    return f"""vdda vdda 0 {{vdd}}
vref vref_s 0 {{vref}}
rref vref_s vref 100 noisy=0
vpd pd_s 0 {pd}
rpd pd_s pd 1k noisy=0
vclamp clamp_s 0 {clamp}
rclamp clamp_s clamp 1k noisy=0
vgain gain_s 0 {level(gain)}
rgain gain_s gain 1k noisy=0

* 50 ohm per side from the source
vsp sp 0 {source_p}
vsn sn 0 {source_n}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp gain bias_ok cuediffdriver

* adc input load
rlp vop 0 100k noisy=0
rln von 0 100k noisy=0
clp vop 0 1p
cln von 0 1p

"""


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\nquit\n.endc\n\n.end\n"


def network_deck(corner):
    """fbnet alone at each gain, every terminal at the common mode.

    In xsplit each pin is driven and the summing node is left open, so the node reads the
    tap through the selection, which carries no current. In xnode the pins see the source's
    50 ohm and a current is driven into each summing node.
    """
    lines = [preamble(corner, "feedback network at each gain", whole=False).rstrip("\n"), "",
             "vdda vdda 0 {vdd}", "vcm cm 0 {vicm}"]
    for gain, (suffix, _, _) in SETTINGS.items():
        tag = suffix or "_x2"
        lines += ["",
                  f"vgain{tag} gain_s{tag} 0 {level(gain)}",
                  f"rgain{tag} gain_s{tag} gain{tag} 1k",
                  f"vsplitp{tag} splitp{tag} cm dc 0 ac 1",
                  f"vsplitn{tag} splitn{tag} cm dc 0 ac 1",
                  f"xsplit{tag} vdda 0 gain{tag} splitp{tag} splitn{tag} tapp{tag} tapn{tag} cm cm fbnet",
                  f"rnodep{tag} cm pinp{tag} {SOURCE_RESISTANCE:g}",
                  f"rnoden{tag} cm pinn{tag} {SOURCE_RESISTANCE:g}",
                  f"inodep{tag} 0 nodep{tag} dc 0 ac 1",
                  f"inoden{tag} 0 noden{tag} dc 0 ac 1",
                  f"xnode{tag} vdda 0 gain{tag} pinp{tag} pinn{tag} nodep{tag} noden{tag} cm cm fbnet"]
    vectors = []
    for suffix, _, _ in SETTINGS.values():
        tag = suffix or "_x2"
        vectors += [f"i(vsplitp{tag})", f"v(tapp{tag})", f"i(vsplitn{tag})", f"v(tapn{tag})",
                    f"v(nodep{tag})", f"v(noden{tag})"]
    return "\n".join(lines) + "\n\n" + control([
        "ac dec 20 1k 10g",
        "wrdata network.dat " + " ".join(vectors),
    ])


def open_loop_deck(corner, gain, name):
    return preamble(corner, f"open loop of the core and its input admittance, gain {gain}", whole=False) + f"""\
vdda vdda 0 {{vdd}}
vref vref_s 0 {{vref}}
rref vref_s vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k
vgain gain_s 0 {level(gain)}
rgain gain_s gain 1k

vsp sp 0 {{vicm}}
vsn sn 0 {{vicm}}
rsp sp vip 50
rsn sn vin 50

xbias vdda 0 pd bias_ok vbn vbp vcm1 bias
xfbnet vdda 0 gain vip vin sump sumn vop von fbnet
{CORE_INSTANCE}

rlp vop 0 100k
rln von 0 100k
clp vop 0 1p
cln von 0 1p

* the loop is closed through the inductors at DC only; for AC both the core input and
* the far end of fbnet follow the drive, so that Rf carries the current it carries in
* closed loop and A = vd(out)/vd(in) holds the feedback network's loading exactly
lbreakp sump joinp 1e6
lbreakn sumn joinn 1e6
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
cdrivep drivep joinp 1
cdriven driven joinn 1
cfarp drivep sump 1
cfarn driven sumn 1
vprobep joinp inp 0
vproben joinn inn 0

""" + control([
        "ac dec 40 10 10g",
        "let open_gain = (v(vop) - v(von)) / (v(inp) - v(inn))",
        "let admittance = i(vprobep) / v(inp)",
        f"wrdata {name}.dat open_gain admittance",
    ])


def closed_loop_deck(corner, gain, name):
    return preamble(corner, f"closed-loop gain and bandwidth, gain {gain}") + whole_circuit(
        gain, source_p="dc {vicm} ac 0.5", source_n="dc {vicm} ac -0.5") + control([
            "save vop von",
            "ac dec 40 100k 2g",
            "let vd = v(vop) - v(von)",
            f"wrdata {name}.dat vd",
        ])


def slew_deck(corner, gain, name):
    half = SETTINGS[gain][2]
    rise = f"{SLEW_RISE_START * 1e9:g}n"
    edges = f"{rise} 1n 1n {(SLEW_FALL_START - SLEW_RISE_START) * 1e9 - 1:g}n 400n"
    return preamble(corner, f"1.5 V differential output step, gain {gain}") + whole_circuit(
        gain, source_p=f"pulse({{vicm-{half:g}}} {{vicm+{half:g}}} {edges})",
        source_n=f"pulse({{vicm+{half:g}}} {{vicm-{half:g}}} {edges})") + control([
            "save vop von",
            f"tran 0.1n {(SLEW_FALL_START + 200e-9) * 1e9:g}n",
            "let vd = v(vop) - v(von)",
            f"wrdata {name}.dat vd",
        ])


def noise_deck(corner, gain):
    return preamble(corner, f"input-referred noise at 1 MHz, gain {gain}") + whole_circuit(
        gain, source_p="dc {vicm} ac 1") + control([
            "noise v(vop,von) vsp lin 1 1e6 1e6 1",
            "setplot noise1",
            "let en_nv = inoise_spectrum * 1e9",
            "print en_nv",
        ])


def bias_deck(corner):
    release = f"{BIAS_RELEASE * 1e9:g}n"
    return preamble(corner, "bias start from power-down, clamp held") + whole_circuit(
        0, pd=f"pwl(0 {{vdd}} {release} {{vdd}} {BIAS_RELEASE * 1e9 + 1:g}n 0)", clamp="{vdd}",
        source_p="{vicm+0.1875}", source_n="{vicm-0.1875}") + control([
            "save pd bias_ok",
            "tran 0.5n 650n",
            "wrdata bias.dat v(pd) v(bias_ok)",
        ])


def ngspice(corner, name, deck):
    path = corner.folder / f"{name}.spice"
    path.write_text(deck)
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    log(f"ngspice {path.name}, {time.monotonic() - began:.1f} s")
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    # an aborted transient exits 0 and names no error, and leaves a table of its first picoseconds
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if any(word in line.lower() for word in ("error", "aborted", "timestep too small"))]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {path.name} failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    return result.stdout


def printed(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    figures = {}
    for name in names:
        if name not in values:
            raise BenchError(f"{name} was not printed")
        figures[name] = fit.finite(values[name], name)
    return figures


# Icarus

def parameter_file(corner, parameters, note):
    lines = [f"// {note}", "`define MODEL_PARAMETERS \\"]
    lines += [f"    .{name}({value:.9g}), \\" for name, value in parameters.items()]
    path = corner.folder / "parameters.svh"
    path.write_text("\n".join(lines) + "\n\n")
    return path


def icarus(corner, bench, step, plusargs, extra=()):
    image = corner.folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL), f"-DMODEL_STEP={step:.6g}", "-o", str(image),
               str(corner.folder / "parameters.svh"), str(MODEL / "cuediffdriver_model.sv"),
               *map(str, extra), str(MODEL / f"{bench}.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog {bench} failed: {result.stderr.strip()}")
    began = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=corner.folder, capture_output=True, text=True)
    log(f"vvp {bench}, {time.monotonic() - began:.1f} s")
    with open(corner.folder / f"{bench}.log", "a") as record:
        record.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError(f"vvp {bench} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def sine_measure(corner, step, settle_ns, gain):
    def measure(frequencies, cutoff=0.0):
        listing = corner.folder / "frequencies.txt"
        listing.write_text("".join(f"{f:.9e}\n" for f in frequencies))
        output = icarus(corner, "sine_bench", step, [
            f"+gain={gain}", f"+frequencies={listing}", f"+amplitude={SINE_AMPLITUDE}",
            f"+settle={settle_ns:.6g}", "+window=50", f"+until={cutoff:.6g}"])
        gains = []
        for line in output.splitlines():
            fields = line.split()
            if fields and fields[0] == "point":
                gains.append(fit.finite(float(fields[2]), f"gain at {fields[1]} Hz"))
        if not gains:
            raise BenchError("the sine bench measured nothing")
        return gains
    return measure


def slew_measure(corner, step, rise, gain):
    trace = corner.folder / "step.dat"
    icarus(corner, "step_bench", step, [
        f"+gain={gain}", f"+trace={trace}", f"+rise={rise * 1e9:g}", f"+fall={(rise + 300e-9) * 1e9:g}",
        f"+stop={(rise + 600e-9) * 1e9:g}"])
    times, (vd,) = fit.real_trace(trace, 1)
    return fit.slew_rates(times, vd, rise, rise + 300e-9)


def figure(base, unit, gain, transistors=False):
    return f"{base}{SETTINGS[gain][0]}_{unit}" + ("_transistors" if transistors else "")


# transistor runs

def network_runs(corner):
    ngspice(corner, "network", network_deck(corner))
    return network_figures(corner.folder / "network.dat")


def network_figures(table):
    """Thevenin split, selection resistance and impedance at the summing node, per gain."""
    frequencies, columns = fit.complex_sweep(table, 6 * len(SETTINGS))
    networks = {}
    for gain in SETTINGS:
        pin_p, tap_p, pin_n, tap_n, node_p, node_n = columns[6 * gain:6 * gain + 6]

        # ngspice gives a source's current into its positive terminal
        sides = [fit.string_split(-pin_p[0], tap_p[0]), fit.string_split(-pin_n[0], tap_n[0])]
        input_resistance = sum(side[0] for side in sides) / 2
        feedback = sum(side[1] for side in sides) / 2
        impedances = [(p + n) / 2 for p, n in zip(node_p, node_n)]
        selection = fit.selection_resistance(fit.resistive(impedances[0], "summing-node impedance"),
                                             SOURCE_RESISTANCE + input_resistance, feedback)
        networks[gain] = {"input_resistance": input_resistance, "feedback": feedback, "selection": selection,
                          "frequencies": frequencies, "impedances": impedances}
    return networks


def loop_runs(corner, gain):
    suffix = SETTINGS[gain][0]
    run = {}

    ngspice(corner, f"openloop{suffix}", open_loop_deck(corner, gain, f"openloop{suffix}"))
    run["frequencies"], (run["gains"], run["admittances"]) = fit.complex_sweep(
        corner.folder / f"openloop{suffix}.dat", 2)

    ngspice(corner, f"closedloop{suffix}", closed_loop_deck(corner, gain, f"closedloop{suffix}"))
    frequencies, (closed,) = fit.complex_sweep(corner.folder / f"closedloop{suffix}.dat", 1)
    run["gain_db"], run["bw"] = fit.bandwidth_3db(frequencies, [20 * math.log10(abs(h)) for h in closed])

    ngspice(corner, f"slew{suffix}", slew_deck(corner, gain, f"slew{suffix}"))
    times, (vd,) = fit.real_trace(corner.folder / f"slew{suffix}.dat", 1)
    run["sr_rise"], run["sr_fall"] = fit.slew_rates(times, vd, SLEW_RISE_START, SLEW_FALL_START)

    run["en_nv"] = printed(ngspice(corner, f"noise{suffix}", noise_deck(corner, gain)), ["en_nv"])["en_nv"]
    return run


def bias_start(corner):
    ngspice(corner, "bias", bias_deck(corner))
    times, (pd, bias_ok) = fit.real_trace(corner.folder / "bias.dat", 2)
    half = pd[0] / 2
    return fit.crossing_time(times, bias_ok, half, True, BIAS_RELEASE) - fit.crossing_time(times, pd, half, False)


# fit

def fit_setting(network, run):
    """The model's parameters at one gain, without their suffix, and its time scales."""
    source_side = SOURCE_RESISTANCE + network["input_resistance"]
    feedback = network["feedback"]
    selection = network["selection"]

    # the network's own loading of the summing node joins the core's
    network_capacitance, network_conductance = fit.network_loading(
        network["frequencies"], network["impedances"], run["bw"])
    capacitance = fit.summing_capacitance(run["frequencies"], run["admittances"], run["bw"]) + network_capacitance
    conductance = fit.summing_conductance(run["frequencies"], run["admittances"], run["bw"]) + network_conductance

    open_loop = fit.fit_open_loop(run["frequencies"], run["gains"], capacitance, source_side, feedback,
                                  conductance=conductance, selection=selection)
    parallel = source_side * feedback / (source_side + feedback)
    parameters = {
        "GAIN_DC": open_loop["gain_dc"],
        "POLE1_HZ": open_loop["pole1_hz"],
        "POLE2_HZ": open_loop["pole2_hz"],
        "ZERO_HZ": open_loop["zero_hz"],
        "INPUT_CAPACITANCE": capacitance,
        "INPUT_CONDUCTANCE": conductance,
        "INPUT_RESISTANCE": network["input_resistance"],
        "FEEDBACK_RESISTANCE": feedback,
        "SELECTION_RESISTANCE": selection,
        "SLEW_RISE": run["sr_rise"] * 1e6,
        "SLEW_FALL": run["sr_fall"] * 1e6,
        "NOISE_DENSITY": run["en_nv"] * 1e-9,
    }
    fastest = min((parallel + selection) * capacitance, 1 / (fit.TWO_PI * open_loop["pole2_hz"]))
    slowest = max(1 / (fit.TWO_PI * open_loop["pole2_hz"]), 1 / (fit.TWO_PI * abs(open_loop["zero_hz"])),
                  1 / (fit.TWO_PI * run["bw"]))
    return parameters, network_capacitance, fastest, slowest


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / ".spiceinit").write_text(SPICEINIT)

    networks = network_runs(corner)
    runs = {gain: loop_runs(corner, gain) for gain in SETTINGS}
    bias_start_transistors = bias_start(corner)

    parameters = {}
    network_capacitances = {}
    fastest, slowest = MODEL_STEP * 3, 0.0
    for gain, (_, key, _) in SETTINGS.items():
        fitted, network_capacitances[gain], fast, slow = fit_setting(networks[gain], runs[gain])
        parameters.update({name + key: value for name, value in fitted.items()})
        fastest, slowest = min(fastest, fast), max(slowest, slow)
    parameters["BIAS_START"] = bias_start_transistors
    step = min(MODEL_STEP, fastest / 3)
    settle_ns = max(100.0, 20 * slowest * 1e9)
    note = f"fitted at {corner.name} by model/characterise.py from the transistor runs in this folder"

    # the model wakes and settles before its step
    rise = math.ceil((bias_start_transistors + 330e-9) / 100e-9) * 100e-9

    figures = {}
    for gain, (_, key, _) in SETTINGS.items():
        run = runs[gain]

        # the stage-1 limits are moved until the model's 20 to 80 percent slew meets the transistors'
        rises, falls = [], []
        for attempt in range(12):
            parameter_file(corner, parameters, note)
            sr_rise, sr_fall = slew_measure(corner, step, rise, gain)
            if abs(sr_rise / run["sr_rise"] - 1) < 2e-3 and abs(sr_fall / run["sr_fall"] - 1) < 2e-3:
                break
            rises.append((parameters["SLEW_RISE" + key], sr_rise * 1e6))
            falls.append((parameters["SLEW_FALL" + key], sr_fall * 1e6))
            parameters["SLEW_RISE" + key] = fit.next_slew_limit(rises, run["sr_rise"] * 1e6)
            parameters["SLEW_FALL" + key] = fit.next_slew_limit(falls, run["sr_fall"] * 1e6)
        else:
            raise BenchError(f"the slew limits at gain {gain} do not converge: {sr_rise:.4g} and {sr_fall:.4g} V/us")
        parameter_file(corner, parameters, note)

        # small-signal response in time
        measure = sine_measure(corner, step, settle_ns, gain)
        grid = [10e6 * 10 ** (k / 10) for k in range(31)]
        reference_gain, bw_model = fit.search_3db(measure, 1e6, grid)

        # noise, four model steps a sample, which keeps the source white far above the bandwidth
        trace = corner.folder / "noise.dat"
        icarus(corner, "noise_bench", 4 * step, [f"+gain={gain}", f"+trace={trace}", "+start=1000", "+stop=81000"])
        times, (vd,) = fit.real_trace(trace, 1)
        en_model = fit.noise_density(vd, 1e-9, 2000, 0.5e6, 10e6) / reference_gain

        figures.update({
            figure("bw_error", "pct", gain): (bw_model - run["bw"]) / run["bw"] * 100,
            figure("bw", "mhz", gain): bw_model / 1e6,
            figure("bw", "mhz", gain, True): run["bw"] / 1e6,
            figure("gain", "db", gain): 20 * math.log10(reference_gain),
            figure("gain", "db", gain, True): run["gain_db"],
            figure("sr_rise", "vus", gain): sr_rise,
            figure("sr_rise", "vus", gain, True): run["sr_rise"],
            figure("sr_fall", "vus", gain): sr_fall,
            figure("sr_fall", "vus", gain, True): run["sr_fall"],
            figure("en", "nv", gain): en_model * 1e9,
            figure("en", "nv", gain, True): run["en_nv"],
        })
    figures.update(fitted_figures(parameters, network_capacitances))

    # the two bandwidth errors lead, side by side
    errors = [figure("bw_error", "pct", gain) for gain in SETTINGS]
    figures = {name: figures[name] for name in errors} | {k: v for k, v in figures.items() if k not in errors}

    # wake-up with the sequencer, gsel held from the start
    for gain in SETTINGS:
        figures.update(wake_figures(corner, step, gain))
    figures["bias_start_ns_transistors"] = bias_start_transistors * 1e9

    for name, value in figures.items():
        fit.finite(value, name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def wake_figures(corner, step, gain):
    trace = corner.folder / "wake.dat"
    output = icarus(corner, "wake_bench", step, [
        f"+gain={gain}", f"+trace={trace}", f"+release={WAKE_RELEASE * 1e9:g}", f"+stop={WAKE_STOP * 1e9:g}"],
        extra=[SEQUENCER])
    events = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "event" and fields[1] not in events:
            events[fields[1]] = fit.finite(float(fields[2]), fields[1])
    for name in ("bias_ok", "clamp_off", "ready"):
        if name not in events:
            raise BenchError(f"the wake bench at gain {gain} never saw {name}")
    times, (vd, vcm) = fit.real_trace(trace, 2, shared_time=True)
    tail = [k for k, t in enumerate(times) if t >= WAKE_STOP - 300e-9]
    vd_final = sum(vd[k] for k in tail) / len(tail)
    vcm_final = sum(vcm[k] for k in tail) / len(tail)
    settled = max(fit.settle_time(times, vd, vd_final, 1e-3 * abs(vd_final), WAKE_RELEASE),
                  fit.settle_time(times, vcm, vcm_final, 1e-3 * 0.9, WAKE_RELEASE))
    wake, ready_margin = fit.wake_time(settled, events["ready"], WAKE_RELEASE)
    figures = {figure("wake", "us", gain): wake * 1e6, figure("ready_margin", "ns", gain): ready_margin * 1e9,
               figure("vd_settled", "v", gain): vd_final}
    if gain == 0:
        figures["bias_start_ns"] = (events["bias_ok"] - WAKE_RELEASE) * 1e9
    return figures


def fitted_figures(parameters, network_capacitances):
    figures = {}
    for gain, (_, key, _) in SETTINGS.items():
        figures.update({
            figure("fit_gain_dc", "db", gain): 20 * math.log10(parameters["GAIN_DC" + key]),
            figure("fit_pole1", "khz", gain): parameters["POLE1_HZ" + key] / 1e3,
            figure("fit_pole2", "mhz", gain): parameters["POLE2_HZ" + key] / 1e6,
            figure("fit_zero", "mhz", gain): parameters["ZERO_HZ" + key] / 1e6,
            figure("fit_cin", "pf", gain): parameters["INPUT_CAPACITANCE" + key] * 1e12,
            figure("fit_cin_fbnet", "pf", gain): network_capacitances[gain] * 1e12,
            figure("fit_gin", "us", gain): parameters["INPUT_CONDUCTANCE" + key] * 1e6,
            figure("fit_slew_rise", "vus", gain): parameters["SLEW_RISE" + key] / 1e6,
            figure("fit_slew_fall", "vus", gain): parameters["SLEW_FALL" + key] / 1e6,
            figure("rin", "ohm", gain): parameters["INPUT_RESISTANCE" + key],
            figure("rf", "ohm", gain): parameters["FEEDBACK_RESISTANCE" + key],
            figure("rsel", "ohm", gain): parameters["SELECTION_RESISTANCE" + key],
        })
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
