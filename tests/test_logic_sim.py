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
    # sdo left out of reset stays unknown through the first reset in each of the five instances
    logic = changed("      sdo     <= 1'b0;\n      load_q", "      load_q")
    result = run("reset", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 5, result.stdout


def test_bench_counts_valid_first_conversions(tmp_path):
    # one warm-up publish fewer raises dv on the first conversion after each of the 13 resets
    logic = changed("warmup  <= 2'd2;", "warmup  <= 2'd1;")
    result = run("model", tmp_path, logic)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 13, result.stdout
    assert result.stdout.count("dv high on publish 2 after reset") == 13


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
    logic = changed("smp    <= boundary || (step < 5'(FIRST_DECISION - 1));", "smp    <= 1'b0;")
    result = run("model", tmp_path, logic)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "timed out" in result.stderr
