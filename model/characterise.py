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
SINE_AMPLITUDE = 0.002
SLEW_RISE_START = 50e-9
SLEW_FALL_START = 250e-9
BIAS_RELEASE = 50e-9
WAKE_RELEASE = 1e-6
WAKE_STOP = 4e-6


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


def whole_circuit(pd="0", clamp="0", source_p="{vicm}", source_n="{vicm}"):
    return f"""vdda vdda 0 {{vdd}}
vref vref_s 0 {{vref}}
rref vref_s vref 100 noisy=0
vpd pd_s 0 {pd}
rpd pd_s pd 1k noisy=0
vclamp clamp_s 0 {clamp}
rclamp clamp_s clamp 1k noisy=0

* 50 ohm per side from the source
vsp sp 0 {source_p}
vsn sn 0 {source_n}
rsp sp vip 50 noisy=0
rsn sn vin 50 noisy=0

xdut vdda 0 vip vin vop von vref pd clamp bias_ok cuediffdriver

* adc input load
rlp vop 0 100k noisy=0
rln von 0 100k noisy=0
clp vop 0 1p
cln von 0 1p

"""


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\nquit\n.endc\n\n.end\n"


def resistors_deck(corner):
    return preamble(corner, "feedback resistors at the corner", whole=False) + """\
* Rin with vip at 1 V and inp at 0 V, Rf with inp and vip at 1 V and von at 0 V
vrin rin_drive 0 1
xrin 0 rin_drive 0 0 0 0 0 fbnet
vrf rf_drive 0 1
xrf 0 rf_drive 0 rf_drive 0 0 0 fbnet

""" + control([
        "op",
        "let rin_ohm = 1 / abs(i(vrin))",
        "let rf_ohm = 1 / abs(i(vrf))",
        "print rin_ohm rf_ohm",
    ])


def open_loop_deck(corner):
    return preamble(corner, "open loop of the core and its input admittance", whole=False) + """\
vdda vdda 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 100
vlow logic_low 0 0
rpd logic_low pd 1k
rclamp logic_low clamp 1k

vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp vip 50
rsn sn vin 50

xbias vdda 0 pd bias_ok vbn vbp vcm1 bias
xfbnet 0 vip vin sump sumn vop von fbnet
xcore vdda 0 pd clamp 0 inp inn vop von vbn vbp vcm1 vref cm1 cm1 cm2 cm2 core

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
        "let gain = (v(vop) - v(von)) / (v(inp) - v(inn))",
        "let admittance = i(vprobep) / v(inp)",
        "wrdata openloop.dat gain admittance",
    ])


def closed_loop_deck(corner):
    return preamble(corner, "closed-loop gain and bandwidth") + whole_circuit(
        source_p="dc {vicm} ac 0.5", source_n="dc {vicm} ac -0.5") + control([
            "save vop von",
            "ac dec 40 100k 2g",
            "let vd = v(vop) - v(von)",
            "wrdata closedloop.dat vd",
        ])


def slew_deck(corner):
    rise = f"{SLEW_RISE_START * 1e9:g}n"
    edges = f"{rise} 1n 1n {(SLEW_FALL_START - SLEW_RISE_START) * 1e9 - 1:g}n 400n"
    return preamble(corner, "1.5 V differential output step") + whole_circuit(
        source_p=f"pulse({{vicm-0.1875}} {{vicm+0.1875}} {edges})",
        source_n=f"pulse({{vicm+0.1875}} {{vicm-0.1875}} {edges})") + control([
            "save vop von",
            f"tran 0.1n {(SLEW_FALL_START + 200e-9) * 1e9:g}n",
            "let vd = v(vop) - v(von)",
            "wrdata slew.dat vd",
        ])


def noise_deck(corner):
    return preamble(corner, "input-referred noise at 1 MHz") + whole_circuit(
        source_p="dc {vicm} ac 1") + control([
            "noise v(vop,von) vsp lin 1 1e6 1e6 1",
            "setplot noise1",
            "let en_nv = inoise_spectrum * 1e9",
            "print en_nv",
        ])


def bias_deck(corner):
    release = f"{BIAS_RELEASE * 1e9:g}n"
    return preamble(corner, "bias start from power-down, clamp held") + whole_circuit(
        pd=f"pwl(0 {{vdd}} {release} {{vdd}} {BIAS_RELEASE * 1e9 + 1:g}n 0)", clamp="{vdd}",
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
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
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


def sine_measure(corner, step, settle_ns):
    def measure(frequencies, cutoff=0.0):
        listing = corner.folder / "frequencies.txt"
        listing.write_text("".join(f"{f:.9e}\n" for f in frequencies))
        output = icarus(corner, "sine_bench", step, [
            f"+frequencies={listing}", f"+amplitude={SINE_AMPLITUDE}", f"+settle={settle_ns:.6g}",
            "+window=50", f"+until={cutoff:.6g}"])
        gains = []
        for line in output.splitlines():
            fields = line.split()
            if fields and fields[0] == "point":
                gains.append(fit.finite(float(fields[2]), f"gain at {fields[1]} Hz"))
        if not gains:
            raise BenchError("the sine bench measured nothing")
        return gains
    return measure


def slew_measure(corner, step, rise):
    trace = corner.folder / "step.dat"
    icarus(corner, "step_bench", step, [
        f"+trace={trace}", f"+rise={rise * 1e9:g}", f"+fall={(rise + 300e-9) * 1e9:g}",
        f"+stop={(rise + 600e-9) * 1e9:g}"])
    times, (vd,) = fit.real_trace(trace, 1)
    return fit.slew_rates(times, vd, rise, rise + 300e-9)


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / ".spiceinit").write_text(SPICEINIT)

    # transistor runs
    resistors = printed(ngspice(corner, "resistors", resistors_deck(corner)), ["rin_ohm", "rf_ohm"])
    source_side = resistors["rin_ohm"] + 50.0
    feedback = resistors["rf_ohm"]

    ngspice(corner, "openloop", open_loop_deck(corner))
    frequencies, (gains, admittances) = fit.complex_sweep(corner.folder / "openloop.dat", 2)

    ngspice(corner, "closedloop", closed_loop_deck(corner))
    closed_frequencies, (closed,) = fit.complex_sweep(corner.folder / "closedloop.dat", 1)
    gain_db_transistors, bw_transistors = fit.bandwidth_3db(
        closed_frequencies, [20 * math.log10(abs(h)) for h in closed])

    ngspice(corner, "slew", slew_deck(corner))
    times, (vd,) = fit.real_trace(corner.folder / "slew.dat", 1)
    sr_rise_transistors, sr_fall_transistors = fit.slew_rates(times, vd, SLEW_RISE_START, SLEW_FALL_START)

    en_transistors = printed(ngspice(corner, "noise", noise_deck(corner)), ["en_nv"])["en_nv"]

    ngspice(corner, "bias", bias_deck(corner))
    times, (pd, bias_ok) = fit.real_trace(corner.folder / "bias.dat", 2)
    half = pd[0] / 2
    bias_start_transistors = (fit.crossing_time(times, bias_ok, half, True, BIAS_RELEASE)
                              - fit.crossing_time(times, pd, half, False))

    # fit
    capacitance = fit.summing_capacitance(frequencies, admittances, bw_transistors)
    conductance = fit.summing_conductance(frequencies, admittances, bw_transistors)
    open_loop = fit.fit_open_loop(frequencies, gains, capacitance, source_side, feedback, conductance=conductance)
    parallel = source_side * feedback / (source_side + feedback)
    fastest = min(parallel * capacitance, 1 / (fit.TWO_PI * open_loop["pole2_hz"]))
    slowest = max(1 / (fit.TWO_PI * open_loop["pole2_hz"]), 1 / (fit.TWO_PI * abs(open_loop["zero_hz"])),
                  1 / (fit.TWO_PI * bw_transistors))
    step = min(MODEL_STEP, fastest / 3)
    settle_ns = max(100.0, 20 * slowest * 1e9)

    parameters = {
        "GAIN_DC": open_loop["gain_dc"],
        "POLE1_HZ": open_loop["pole1_hz"],
        "POLE2_HZ": open_loop["pole2_hz"],
        "ZERO_HZ": open_loop["zero_hz"],
        "INPUT_CAPACITANCE": capacitance,
        "INPUT_CONDUCTANCE": conductance,
        "INPUT_RESISTANCE": resistors["rin_ohm"],
        "FEEDBACK_RESISTANCE": feedback,
        "SLEW_RISE": sr_rise_transistors * 1e6,
        "SLEW_FALL": sr_fall_transistors * 1e6,
        "NOISE_DENSITY": en_transistors * 1e-9,
        "BIAS_START": bias_start_transistors,
    }
    note = f"fitted at {corner.name} by model/characterise.py from the transistor runs in this folder"

    # the model wakes and settles before its step
    rise = math.ceil((bias_start_transistors + 330e-9) / 100e-9) * 100e-9

    # the stage-1 limits are moved until the model's 20 to 80 percent slew meets the transistors'
    rises, falls = [], []
    for attempt in range(12):
        parameter_file(corner, parameters, note)
        sr_rise, sr_fall = slew_measure(corner, step, rise)
        if abs(sr_rise / sr_rise_transistors - 1) < 2e-3 and abs(sr_fall / sr_fall_transistors - 1) < 2e-3:
            break
        rises.append((parameters["SLEW_RISE"], sr_rise * 1e6))
        falls.append((parameters["SLEW_FALL"], sr_fall * 1e6))
        parameters["SLEW_RISE"] = fit.next_slew_limit(rises, sr_rise_transistors * 1e6)
        parameters["SLEW_FALL"] = fit.next_slew_limit(falls, sr_fall_transistors * 1e6)
    else:
        raise BenchError(f"the slew limits do not converge: {sr_rise:.4g} and {sr_fall:.4g} V/us")

    # small-signal response in time
    measure = sine_measure(corner, step, settle_ns)
    grid = [10e6 * 10 ** (k / 10) for k in range(31)]
    reference_gain, bw_model = fit.search_3db(measure, 1e6, grid)
    gain_db = 20 * math.log10(reference_gain)

    # noise, four model steps a sample, which keeps the source white far above the bandwidth
    trace = corner.folder / "noise.dat"
    icarus(corner, "noise_bench", 4 * step, [f"+trace={trace}", "+start=1000", "+stop=81000"])
    times, (vd,) = fit.real_trace(trace, 1)
    en_model = fit.noise_density(vd, 1e-9, 2000, 0.5e6, 10e6) / reference_gain

    # wake-up with the sequencer
    trace = corner.folder / "wake.dat"
    output = icarus(corner, "wake_bench", step, [
        f"+trace={trace}", f"+release={WAKE_RELEASE * 1e9:g}", f"+stop={WAKE_STOP * 1e9:g}"], extra=[SEQUENCER])
    events = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "event" and fields[1] not in events:
            events[fields[1]] = fit.finite(float(fields[2]), fields[1])
    for name in ("bias_ok", "clamp_off", "ready"):
        if name not in events:
            raise BenchError(f"the wake bench never saw {name}")
    times, (vd, vcm) = fit.real_trace(trace, 2, shared_time=True)
    tail = [k for k, t in enumerate(times) if t >= WAKE_STOP - 300e-9]
    vd_final = sum(vd[k] for k in tail) / len(tail)
    vcm_final = sum(vcm[k] for k in tail) / len(tail)
    settled = max(fit.settle_time(times, vd, vd_final, 1e-3 * abs(vd_final), WAKE_RELEASE),
                  fit.settle_time(times, vcm, vcm_final, 1e-3 * 0.9, WAKE_RELEASE))
    wake, ready_margin = fit.wake_time(settled, events["ready"], WAKE_RELEASE)

    figures = {
        "bw_error_pct": (bw_model - bw_transistors) / bw_transistors * 100,
        "bw_mhz": bw_model / 1e6,
        "bw_mhz_transistors": bw_transistors / 1e6,
        "gain_db": gain_db,
        "gain_db_transistors": gain_db_transistors,
        "sr_rise_vus": sr_rise,
        "sr_rise_vus_transistors": sr_rise_transistors,
        "sr_fall_vus": sr_fall,
        "sr_fall_vus_transistors": sr_fall_transistors,
        "en_nv": en_model * 1e9,
        "en_nv_transistors": en_transistors,
        "bias_start_ns": (events["bias_ok"] - WAKE_RELEASE) * 1e9,
        "bias_start_ns_transistors": bias_start_transistors * 1e9,
        "wake_us": wake * 1e6,
        "ready_margin_ns": ready_margin * 1e9,
        "vd_settled_v": vd_final,
        "fit_gain_dc_db": 20 * math.log10(open_loop["gain_dc"]),
        "fit_pole1_khz": open_loop["pole1_hz"] / 1e3,
        "fit_pole2_mhz": open_loop["pole2_hz"] / 1e6,
        "fit_zero_mhz": open_loop["zero_hz"] / 1e6,
        "fit_cin_pf": capacitance * 1e12,
        "fit_gin_us": conductance * 1e6,
        "fit_slew_rise_vus": parameters["SLEW_RISE"] / 1e6,
        "fit_slew_fall_vus": parameters["SLEW_FALL"] / 1e6,
        "rin_ohm": resistors["rin_ohm"],
        "rf_ohm": feedback,
    }
    for name, value in figures.items():
        fit.finite(value, name)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
