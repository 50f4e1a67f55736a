#!/usr/bin/env python3
"""Runs every bench once at the crossings of the specification's ranges, outside CI.

The project is copied to build/crossings, where the four sign-off corners are replaced
by the crossings below, and signoff runs there. The results stay in that copy
(build/crossings/build/signoff/cuediffdriver/spec/table.md).
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

CROSSINGS = [
    ("fast_cold", "ff", 1.89, -40, "low"),
    ("fast_hot_low_supply", "ff", 1.71, 85, "low"),
    ("slow_cold_passives_low", "ss", 1.71, -40, "low"),
    ("fast_hot_passives_high", "ff", 1.89, 85, "high"),
]


def corner_block(name, process, vdd, temp, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nparams = {{vref = 0.9, vicm = 0.9}}\n\n')


def main():
    root = Path(__file__).resolve().parent.parent
    copy = root / "build" / "crossings"
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for part in ("spice", "tb", "rtl", "signoff", "Makefile"):
        source = root / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / part)
    limits = copy / "signoff" / "cuediffdriver.limits.toml"
    text = re.sub(r"(?ms)^\[\[corner\]\].*?(?=^\[\[spec\]\]|^# )", "", limits.read_text())
    first = text.index("[[spec]]") if "# closed loop" not in text else text.index("# closed loop")
    text = text[:first] + "".join(corner_block(*entry) for entry in CROSSINGS) + text[first:]
    limits.write_text(text)
    subprocess.run(["make", "rtl"], cwd=copy, check=True)
    return subprocess.run(["signoff", "run", "signoff/cuediffdriver.toml"], cwd=copy).returncode


if __name__ == "__main__":
    sys.exit(main())
