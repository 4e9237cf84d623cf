import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_started_frame_finishes_when_en_falls(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "burst.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/cases/ctrl_burst_tb.sv"),
                    str(ROOT / "rtl/sar10_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert "errors 0" in done.stdout, done.stdout
    assert "ERROR" not in done.stdout
