import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl") / "wake_sequencer.sv"
READY_LINE = "ready  <= !gain_change && (count_next >= wake_cycles) && (settle_next >= SETTLE_CYCLES);"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)


def project_copy(folder, model=True):
    copy = Path(folder) / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb" / "sequencer", copy / "tb" / "sequencer")
    if model:
        (copy / "model").mkdir()
        shutil.copy(ROOT / "model" / "cuediffdriver_model.sv", copy / "model")
    return copy


def edit(copy, old, new):
    path = copy / RTL
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_benches(copy):
    environment = dict(os.environ, SIGNOFF_DIR=str(copy / "run"))
    result = subprocess.run(
        ["sh", "tb/sequencer/run.sh"],
        cwd=copy,
        env=environment,
        capture_output=True,
        text=True,
        timeout=300,
    )
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def test_sequencer_passes(tmp_path):
    result, figures = run_benches(project_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["wakeups"] > 0


@pytest.mark.parametrize("fault", ["ready_on_hold_count", "ready_across_gain_change"])
def test_planted_fault_fails(tmp_path, fault):
    copy = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / ("%s.patch" % fault)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result, figures = run_benches(copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 0
    assert "READY high from" in result.stdout


def test_ready_two_cycles_after_clamp_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "READY_CYCLES    = 72", "READY_CYCLES    = 42")
    _, figures = run_benches(copy)
    assert figures["failures"] > 0


def test_ready_with_clamp_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "READY_CYCLES    = 72", "READY_CYCLES    = 20")
    result, figures = run_benches(copy)
    assert figures["failures"] > 0
    assert "READY high with clamp high" in result.stdout


def test_reset_by_pd_alone_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "reset = pd | ~bias_ok;", "reset = pd;")
    result, figures = run_benches(copy)
    assert result.returncode != 0
    assert figures["failures"] > 0
    assert "into a reset" in result.stdout
    assert figures["unknown_outputs"] > 0


def test_ready_left_out_of_reset_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "            ready  <= 1'b0;\n", "")
    result, figures = run_benches(copy)
    assert result.returncode != 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] > 0


def test_no_wakeup_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, READY_LINE, "ready  <= 1'b0;")
    result, figures = run_benches(copy)
    assert figures["failures"] > 0
    assert figures["wakeups"] == 0


def test_gain_left_out_of_reset_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "            gain   <= 1'b0;\n", "")
    result, figures = run_benches(copy)
    assert result.returncode != 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] > 0
    assert "12 dB in reset" in result.stdout


def test_gsel_ignored_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "gain   <= gsel_sync[1];", "gain   <= 1'b0;")
    result, figures = run_benches(copy)
    assert figures["failures"] > 0
    assert "gain 0 with gsel 1" in result.stdout


def test_short_settle_count_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "SETTLE_CYCLES   = 8", "SETTLE_CYCLES   = 1")
    result, figures = run_benches(copy)
    assert figures["failures"] > 0
    assert "READY high from" in result.stdout


def test_short_wake_count_at_12_db_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy, "READY_CYCLES_X4 = READY_CYCLES", "READY_CYCLES_X4 = HOLD_CYCLES + 1")
    result, figures = run_benches(copy)
    assert figures["failures"] > 0
    assert "at 12 dB with the differential output" in result.stdout
    assert "at 6 dB with the differential output" not in result.stdout


def test_missing_model_fails(tmp_path):
    result, figures = run_benches(project_copy(tmp_path, model=False))
    assert result.returncode != 0
    assert "failures" not in figures
