import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_weights_pkg.sv", "rtl/sar_logic.sv", "tests/rtl/tb_sar_logic.sv"]


def test_logic_against_ideal_array(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = tmp_path / "tb_sar_logic"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("failures = ")]
    assert lines == ["failures = 0"], run.stdout
