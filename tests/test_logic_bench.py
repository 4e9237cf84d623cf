import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic_bench.sh", "benches/logic_bench.sv", "model/sar10.sv", "rtl/sar10_ctrl.sv"]
FAULT = "tests/faults/ctrl_marker_early.patch"


def copy_sources(target, skip=()):
    for name in SOURCES:
        if name in skip:
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)


def run_bench(project, work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["sh", "benches/logic_bench.sh"], cwd=project, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text)}


def test_clean_control_passes(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["failures"] == 0, done.stdout
    assert values["unknown_outputs"] == 0, done.stdout
    assert values["codes_checked"] >= 152
    assert "FAIL:" not in done.stdout


def test_planted_fault_is_caught(tmp_path):
    project = tmp_path / "project"
    copy_sources(project)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / FAULT)], cwd=project, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = run_bench(project, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures(done.stdout)["failures"] > 0
    assert re.search(r"(?m)^FAIL: .*code \d+ for vin", done.stdout)


def test_missing_control_fails_the_run(tmp_path):
    project = tmp_path / "project"
    copy_sources(project, skip=("rtl/sar10_ctrl.sv",))
    done = run_bench(project, tmp_path / "run")
    assert done.returncode != 0
    assert not re.search(r"(?m)^failures = ", done.stdout)
