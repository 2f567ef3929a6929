import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_weights_pkg.sv", "rtl/sar_logic.sv", "tests/rtl/tb_sar_logic.sv"]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]


def test_logic_against_ideal_array(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    for model in KIT_MODELS:
        if not model.is_file():
            pytest.fail(f"the kit's Verilog model {model} is missing")
    binary = tmp_path / "tb_sar_logic"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary)]
                   + [str(model) for model in KIT_MODELS] + [str(ROOT / s) for s in SOURCES],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("failures = ")]
    assert lines == ["failures = 0"], run.stdout
