import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_weights_pkg.sv", "rtl/sar_logic.sv", "tests/rtl/tb_sar_logic.sv"]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
KIT_BLACKBOX = KIT_VERILOG / "sky130_fd_sc_hd__blackbox.v"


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


def test_logic_lint(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    if not KIT_BLACKBOX.is_file():
        pytest.fail(f"the kit's black-box models {KIT_BLACKBOX} are missing")
    # the kit's own file is read for its cell ports only
    waiver = tmp_path / "kit.vlt"
    waiver.write_text(f'`verilator_config\nlint_off -file "{KIT_BLACKBOX}"\n')
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sar_logic", str(waiver),
                          str(KIT_BLACKBOX), str(ROOT / "rtl/sar_weights_pkg.sv"), str(ROOT / "rtl/sar_logic.sv")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr, run.stderr
