#!/usr/bin/env python3
"""Writes doc/datasheet.md from the spec table and values of a sign-off run (make datasheet)."""
import argparse
import csv
import math
import re
import tomllib
from datetime import datetime, timezone
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

TRANSISTORS = "extracted core, bias and fbnet schematic"
SOURCES = {
    "model": "model against the extracted core",
    "sequencer": "logic simulation of the RTL with the model",
    "flow": "stock flow on sky130_fd_sc_hd",
}

PINS = [
    ("vdda, vssa", "supply", "Analog supply, 1.71 to 1.89 V, and ground"),
    ("vip, vin", "in", "Inputs through Rin, from 50 ohm per side at 0.9 V common mode"),
    ("vop, von", "out", "Outputs, for 100 kohm and 1 pF per side, common mode 0.9 V"),
    ("vref", "in", "0.9 V reference, sets the output common mode and the clamp level"),
    ("pd", "in", "Power-down, active high, 1.8 V logic"),
    ("clk", "in", "50 MHz clock of the wake-up sequencer"),
    ("gsel", "in", "Gain select, 1.8 V logic, asynchronous: low for 6 dB, high for 12 dB"),
    ("ready", "out", "High once the output has settled at the selected gain"),
    ("clamp", "internal", "Output clamp from the sequencer to the core, active high"),
    ("gain", "internal", "Tap select from the sequencer to the feedback network and the core, high for 12 dB"),
    ("bias_ok", "internal", "Bias current good, from the bias to the sequencer"),
]

PLOTS = [
    ("closed_loop_tt.png", "Closed-loop differential response at tt at both gains (closedloop bench)."),
    ("loop_gain_tt.png", "Differential, first-stage CM and output CM loop gains at tt (loopgain bench)."),
    ("noise_tt.png", "Input-referred noise density at tt at both gains, source resistance excluded (noise bench)."),
    ("step_tt.png", "1.5 V differential output step at tt at both gains (slew bench)."),
    ("wakeup_tt.png", "Wake-up from power-down with 0.375 V differential at the source, tt (wakeup bench)."),
    ("core_layout.png", "The drawn core: stage 1 in the middle, stage 2 halves at the sides, CMFB below."),
]

# rows of the second gain setting carry this suffix, and their 6 dB row the same name without it
SETTING = "_x4"
GAIN_CHANGE = ("gain_change_settle", "ready_after_gain")

# model figures printed beside the transistors' by the model bench
MODEL_PAIRS = [
    ("closed-loop gain", "gain_db", "gain_db_transistors", "dB"),
    ("closed-loop bandwidth", "bw_mhz", "bw_mhz_transistors", "MHz"),
    ("rising slew", "sr_rise_vus", "sr_rise_vus_transistors", "V/us"),
    ("falling slew", "sr_fall_vus", "sr_fall_vus_transistors", "V/us"),
    ("input noise at 1 MHz", "en_nv", "en_nv_transistors", "nV/rtHz"),
    ("bias start", "bias_start_ns", "bias_start_ns_transistors", "ns"),
]

# model figures whose transistor figure is a row of the same run at tt
MODEL_ROWS = [
    ("PD release to READY and settled", "wake_us", "wakeup", "us"),
]


def fail(message):
    raise SystemExit(f"datasheet: {message}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{where}: not finite: {text!r}")
    return value


def load_config(path, own=True):
    """Corners and rows of a configuration and its includes; own marks the rows of the top file."""
    path = Path(path)
    if not path.is_file():
        fail(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    corners, specs = [], []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner_corners, inner_specs = load_config(name, own=False)
        corners += inner_corners
        specs += inner_specs
    specs += [dict(spec, own=own) for spec in config.get("spec", [])]
    return corners + config.get("corner", []), specs


def read_values(path):
    path = Path(path)
    if not path.is_file():
        fail(f"no values file {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        fail(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            fail(f"{path}:{line}: {len(row)} fields")
        name, where, value, unit, netlist = row
        values.setdefault(name, []).append((where, number(value, f"{path}:{line}"), unit, netlist))
    return values


def read_table(path):
    path = Path(path)
    if not path.is_file():
        fail(f"no spec table {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        fail(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER):
            fail(f"{path}: row with {len(row)} cells: {' | '.join(row)}")
        table[row[0]] = dict(zip(TABLE_HEADER, row))
    return table


def read_printed(path):
    path = Path(path)
    if not path.is_file():
        fail(f"no bench log {path}")
    printed = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if match:
            printed[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return printed


def margin(value, spec):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins) if margins else 0.0


def worst(entries, spec):
    """The entry nearest its limit, or past it."""
    if not entries:
        fail(f"row {spec['name']}: no values")
    return min(entries, key=lambda entry: margin(entry[1], spec))


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def source(spec):
    return SOURCES.get(spec["figure"].split(".")[0], TRANSISTORS)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"&ge; {spec['min']:g}")
    if "max" in spec:
        parts.append(f"&le; {spec['max']:g}")
    return ", ".join(parts)


def figure(value):
    return f"{value:.4g}"


def row_cells(spec, entries, corner_names):
    by_corner = {}
    for entry in entries:
        by_corner.setdefault(corner_of(entry[0]), []).append(entry)
    unknown = set(by_corner) - set(corner_names)
    if unknown:
        fail(f"row {spec['name']}: values at unknown corners {sorted(unknown)}")
    return [figure(worst(by_corner[name], spec)[1]) if name in by_corner else "" for name in corner_names]


def write(args):
    corners, specs = load_config(args.config)
    values = read_values(Path(args.spec) / "values.csv")
    table = read_table(Path(args.spec) / "table.md")
    printed = read_printed(args.model_log) if args.model_log else None
    names = [corner["name"] for corner in corners]
    stamp = datetime.fromtimestamp((Path(args.spec) / "values.csv").stat().st_mtime, timezone.utc)
    run = f"{args.run} of {stamp:%Y-%m-%d}" if args.run else f"`signoff run {args.config}` (`make signoff`) of {stamp:%Y-%m-%d}"

    out = ["# cuediffdriver datasheet", ""]
    out += ["cuediffdriver is a fully differential ADC driver hard macro on SKY130 with a gain of 2 (6 dB) "
            "or 4 (12 dB), selected by gsel through switched taps of its feedback network, "
            "and at least 20 MHz of closed-loop bandwidth. A telescopic-cascode first stage with a "
            "dual-difference-pair common-mode detector drives a class-AB second stage with Miller "
            "compensation and a nulling resistor. A current-injection CMFB with its own error amplifier "
            "sets the output common mode, and each of the three loops is compensated on its own. A "
            "constant-gm bias with start-up feeds the core, and a wake-up sequencer clamps the outputs "
            "to vref after power-down and raises READY once they have settled, and again after a change "
            "of gain.", ""]
    out += [f"The figures below come from {run}, and this file is written from its spec "
            "table and values by doc/datasheet.py (`make datasheet`). The analog benches simulate the "
            "extracted core with the bias and the feedback network on their schematics, which the "
            "sign-off tool labels \"on the schematic\" because those two blocks have no layout.", ""]

    out += ["## Pins", "", "| Pin | Direction | Description |", "|---|---|---|"]
    out += [f"| {pin} | {direction} | {text} |" for pin, direction, text in PINS]
    out += [""]

    out += ["## Operating conditions", ""]
    out += ["Every bench drives the inputs from 50 ohm per side with 1 ns edges and loads each output with "
            "100 kohm and 1 pF to ground. The figures hold at each of these corners.", ""]
    out += ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        out += [f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |"]
    out += [""]

    out += ["## Electrical characteristics", ""]
    out += ["Each cell holds the worst value at that corner. Worst is over every corner and condition, as "
            "the sign-off table gives it. Rows marked stretch gate nothing.", ""]
    out += characteristics([spec for spec in specs if not spec["own"]], table, values, names)
    paired = {spec["name"] for spec in specs if spec["name"].endswith(SETTING)}
    paired |= {name[:-len(SETTING)] for name in paired}
    out += ["## Further characteristics", ""]
    out += ["These rows are the project's own, beyond the specification, and gate the sign-off like its rows: "
            "the output clamp in power-down, the output swing and the reference current at twice full "
            "scale, settling to 0.1 percent, supply rejection at 1 MHz over 30 mismatch samples, the "
            "range of the output CM loop, and, each over 30 mismatch samples, the gain and wake-up with "
            "0.375 V held at the source and the differential margin, a small step and a small sine at rest.", ""]
    out += characteristics([spec for spec in specs if spec["own"] and spec["name"] not in paired
                            and spec["name"] not in GAIN_CHANGE], table, values, names)
    out += ["## Both gain settings", ""]
    out += ["Each row at 12 dB is the project's own, set at the specification's limit for the same quantity "
            "at 6 dB, and gates the sign-off. The 12 dB benches drive half the source amplitude, so the "
            "output swings as at 6 dB.", ""]
    out += settings(specs, table, values, names)
    out += ["## Gain change", ""]
    out += ["A change of gsel reaches the taps within three clock periods, on the clock edge that clears "
            "READY, and READY rises again SETTLE_CYCLES = 8 periods (160 ns) later. The gainstep bench "
            "toggles gsel both ways with READY high and 0.1875 V differential at the source.", ""]
    out += characteristics([spec for spec in specs if spec["name"] in GAIN_CHANGE], table, values, names)
    out += model_section(args, printed, values)
    out += curves_section(args)
    Path(args.out).write_text("\n".join(out))


def characteristics(specs, table, values, names):
    out = ["| Parameter | Limit | Unit | " + " | ".join(names) + " | Worst | Source | Status |",
           "|---" * (len(names) + 6) + "|"]
    for spec in specs:
        about = spec["about"]
        if about not in table:
            fail(f"row {spec['name']} ({about}) is not in the spec table")
        entry = table[about]
        cells = row_cells(spec, values.get(spec["name"], []), names) if spec["name"] in values else [""] * len(names)
        label = about + (" (stretch)" if spec.get("stretch") else "")
        worst_text = f"{entry['Worst']} ({entry['Where']})" if entry["Worst"] else ""
        out += [f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                + f" | {worst_text} | {source(spec)} | {entry['Status']} |"]
    return out + [""]


def settings(specs, table, values, names):
    """Rows with a 12 dB counterpart, the 6 dB corners and then the 12 dB corners."""
    by_name = {spec["name"]: spec for spec in specs}
    out = ["| Parameter | Limit | Unit | " + " | ".join(f"{name} 6 dB" for name in names) + " | "
           + " | ".join(f"{name} 12 dB" for name in names) + " | Worst 6 dB | Worst 12 dB | Status |",
           "|---" * (2 * len(names) + 6) + "|"]
    for name, spec in by_name.items():
        if not name.endswith(SETTING):
            continue
        base = by_name.get(name[:-len(SETTING)])
        if base is None:
            fail(f"row {name} has no 6 dB row {name[:-len(SETTING)]}")
        cells, worsts, states = [], [], []
        for row in (base, spec):
            if row["about"] not in table:
                fail(f"row {row['name']} ({row['about']}) is not in the spec table")
            entry = table[row["about"]]
            cells += row_cells(row, values.get(row["name"], []), names) if row["name"] in values else [""] * len(names)
            worsts.append(f"{entry['Worst']} ({entry['Where']})" if entry["Worst"] else "")
            states.append(entry["Status"])
        state = states[0] if states[0] == states[1] else f"{states[0]} at 6 dB, {states[1]} at 12 dB"
        limits = limit_text(base) if limit_text(base) == limit_text(spec) else f"{limit_text(base)} at 6 dB, {limit_text(spec)} at 12 dB"
        out += [f"| {base['about']} | {limits} | {spec.get('unit', '')} | " + " | ".join(cells)
                + f" | {worsts[0]} | {worsts[1]} | {state} |"]
    return out + [""]


def model_section(args, printed, values):
    out = ["## Model", ""]
    out += ["The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from "
            "runs of the transistors made by its own bench, closes its loop through the feedback factor with "
            "the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent "
            "(row above). Its other figures beside the transistors' at tt are:", ""]
    if printed is None:
        out += ["The model bench's log was not given to this run of the script, so they are not listed.", ""]
    else:
        out += [f"| Figure | Model | Transistors | Unit |", "|---|---|---|---|"]
        for label, model_name, transistor_name, unit in MODEL_PAIRS:
            if model_name not in printed or transistor_name not in printed:
                fail(f"model log {args.model_log} has no {model_name} or {transistor_name}")
            out += [f"| {label} | {figure(printed[model_name])} | {figure(printed[transistor_name])} | {unit} |"]
        for label, model_name, row, unit in MODEL_ROWS:
            typical = [entry[1] for entry in values.get(row, []) if corner_of(entry[0]) == "tt"]
            if model_name not in printed or len(typical) != 1:
                fail(f"no {model_name} in the model log or no single tt value of row {row}")
            out += [f"| {label} | {figure(printed[model_name])} | {figure(typical[0])} | {unit} |"]
        out += ["", f"The model's figures are from `signoff sim {args.config} model --corner tt`, whose bench makes "
                "its own transistor runs for the figures beside them. The wake-up of the transistors is the row "
                "wakeup at tt of the sign-off run above.", ""]
    return out


def curves_section(args):
    out = ["## Curves", ""]
    out += [f"The curves come from `signoff sim {args.config} closedloop loopgain noise slew wakeup --corner tt` "
            f"(`make plots`), on the {TRANSISTORS}.", ""]
    for name, caption in PLOTS:
        if not (Path(args.plots) / name).is_file():
            fail(f"no plot {Path(args.plots) / name}")
        out += [f"![{caption}](plots/{name})", "", caption, ""]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/cuediffdriver.toml")
    parser.add_argument("--spec", default="build/signoff/cuediffdriver/spec")
    parser.add_argument("--model-log")
    parser.add_argument("--run", help="the run that made the spec table, as the text names it")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--out", default="doc/datasheet.md")
    write(parser.parse_args(argv))


if __name__ == "__main__":
    main()
