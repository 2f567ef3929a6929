import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from logic_sim import BenchError, figure  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_sim.py"
LOGIC = (ROOT / "rtl" / "sar_logic.sv").read_text()


def run(bench, tmp_path, logic=None):
    command = [sys.executable, str(SCRIPT), bench, "--out", str(tmp_path / "work")]
    if logic is not None:
        path = tmp_path / "sar_logic.sv"
        path.write_text(logic)
        command += ["--logic", str(path)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def changed(old, new):
    assert LOGIC.count(old) == 1, old
    return LOGIC.replace(old, new)


# reading the figure

def test_figure_read():
    assert figure("checked 3\nfailures = 0\n$finish called\n", "failures") == 0
    assert figure("unknown_outputs = 17\n", "unknown_outputs") == 17


@pytest.mark.parametrize("text", [
    "checked 3\n",
    "failures = 1\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "unknown_outputs = 0\n",
])
def test_figure_refused(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


# the benches on the logic as it stands

def test_reset_clean(tmp_path):
    result = run("reset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_bench_clean(tmp_path):
    result = run("model", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0, result.stdout


# known answers

def test_reset_counts_an_unreset_output(tmp_path):
    # sdo left out of reset stays unknown through the first reset in each of the seven instances
    logic = changed("    if (!rst_n_sync)\n      sdo <= 1'b0;\n    else\n      sdo <= readout", "    sdo <= readout")
    result = run("reset", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 7, result.stdout


def test_bench_counts_valid_first_conversions(tmp_path):
    # one warm-up publish fewer raises dv on the first conversion after each of the 14 resets
    logic = changed("warmup <= 2'd2;", "warmup <= 2'd1;")
    result = run("model", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 14, result.stdout
    assert result.stdout.count("dv high on the first conversion after reset") == 14


def test_bench_catches_dv_left_high_in_idle(tmp_path):
    # dv clocked at the boundary alone stays high through every idle clock
    logic = changed("assign dv_enable = boundary || dv;", "assign dv_enable = boundary;")
    result = run("model", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert "dv high in idle" in result.stdout
    assert "around one conversion and 200 idle clocks" in result.stdout


def test_bench_catches_cnv_read_directly_at_the_boundary(tmp_path):
    # every second pulse at a period of 20 clocks then arrives in step 18 and is lost
    logic = changed("assign start = at_last_step && cnv_q;", "assign start = at_last_step && (idle ? cnv_q : cnv);")
    result = run("model", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert "8 pulses every 20 clocks gave 4 starts" in result.stdout


def test_bench_catches_a_narrow_accumulator(tmp_path):
    # an 18-bit accumulator wraps the sums of the largest weights and of a late load
    logic = changed("localparam int ACC_BITS = 21;", "localparam int ACC_BITS = 18;")
    result = run("model", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert "all ones with the largest weights read" in result.stdout
    assert "all ones with the weights of a late load read 0" in result.stdout


# runs that cannot finish

def test_logic_that_does_not_compile(tmp_path):
    result = run("reset", tmp_path, changed("endmodule", "endmodul"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_logic(tmp_path):
    command = [sys.executable, str(SCRIPT), "model", "--logic", str(tmp_path / "none.sv"),
               "--out", str(tmp_path / "work")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing source" in result.stderr


def test_bench_that_never_publishes(tmp_path):
    logic = changed("smp  <= start || (step < 5'(FIRST_DECISION - 1));", "smp  <= 1'b0;")
    result = run("model", tmp_path, logic)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "timed out" in result.stderr
