import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure.spectrum import folded_bin, held_samples, read_record, sfdr_db
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LENGTH, CYCLES = 64, 31


def tone(harmonics, length=LENGTH, cycles=CYCLES, amplitude=1.3):
    """Sampled sine with harmonics given as {order: level in dBc}."""
    phase = 2 * math.pi * cycles * np.arange(length) / length + 0.3
    samples = amplitude * np.sin(phase)
    for order, level in harmonics.items():
        samples += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.7)
    return samples


def write_run(folder, conversions=LENGTH, cycles=CYCLES, declared=None, harmonics=None):
    """A record file and a held waveform as the switch deck writes them."""
    period, first = 5e-6, 9.5e-6
    declared = declared or {"conversions": conversions, "cycles": cycles}
    (folder / "record.txt").write_text(
        f"conversions {declared['conversions']}\ncycles {declared['cycles']}\n"
        f"period {period}\nfirst {first}\n")
    held = tone(harmonics or {3: -80}, length=conversions, cycles=cycles)
    lines = [" time v(top_p) v(top_n)"]
    for index, value in enumerate(held):
        for offset in (-2e-6, 0.0, 0.4e-6):
            time = first + index * period + offset
            lines.append(f" {time:.12e} {0.75 + value / 2:.12e} {0.75 - value / 2:.12e}")
    (folder / "switch.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.spectrum"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known answers

def test_third_harmonic_level():
    sfdr, order = sfdr_db(tone({3: -80}), CYCLES)
    assert sfdr == pytest.approx(80, abs=0.01)
    assert order == 3


def test_amplitude_scaling_of_spur():
    sfdr, _ = sfdr_db(tone({3: -80 + 20 * math.log10(2)}), CYCLES)
    assert sfdr == pytest.approx(80 - 6.02, abs=0.01)


def test_worst_harmonic_in_both_orders():
    sfdr, order = sfdr_db(tone({2: -70, 3: -75}), CYCLES)
    assert (round(sfdr, 2), order) == (70.0, 2)
    sfdr, order = sfdr_db(tone({2: -75, 3: -70}), CYCLES)
    assert (round(sfdr, 2), order) == (70.0, 3)


def test_folding():
    assert folded_bin(2 * 31, 64) == 2
    assert folded_bin(3 * 31, 64) == 29
    assert folded_bin(5 * 31, 64) == 27


def test_post_script_prints_sfdr(tmp_path):
    write_run(tmp_path, harmonics={3: -72})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(72, abs=0.01)
    assert float(figures["spur_harmonic"]) == 3
    assert float(figures["held_amplitude_v"]) == pytest.approx(1.3, rel=1e-4)


# refused records

def test_record_length_must_match(tmp_path):
    write_run(tmp_path, conversions=32, cycles=15, declared={"conversions": 64, "cycles": 15})
    with pytest.raises(MeasureError):
        record = read_record(str(tmp_path / "record.txt"))
        data = np.loadtxt(tmp_path / "switch.txt", skiprows=1)
        held_samples(data[:, 0], data[:, 1] - data[:, 2], record)
    assert run_post(tmp_path).returncode == 1


def test_fundamental_bin_must_match(tmp_path):
    write_run(tmp_path, cycles=29, declared={"conversions": 64, "cycles": 31})
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "largest bin is 29" in result.stderr


def test_incoherent_or_short_records_fail():
    with pytest.raises(MeasureError):
        sfdr_db(tone({}, length=64, cycles=30), 30)
    with pytest.raises(MeasureError):
        sfdr_db(tone({}, length=6, cycles=1), 1)
    with pytest.raises(MeasureError):
        sfdr_db(tone({}, length=63, cycles=31), 31)


@pytest.mark.parametrize("text", [
    "",
    "conversions 64\ncycles 31\nperiod 5e-6\n",
    "conversions 64\ncycles thirty\nperiod 5e-6\nfirst 9.5e-6\n",
    "conversions 64.5\ncycles 31\nperiod 5e-6\nfirst 9.5e-6\n",
    "conversions 64\ncycles 31\nperiod 0\nfirst 9.5e-6\n",
    "conversions 64\nconversions 64\ncycles 31\nperiod 5e-6\nfirst 9.5e-6\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_record(str(path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_record(str(tmp_path / "record.txt"))
    assert run_post(tmp_path).returncode == 1
    write_run(tmp_path)
    (tmp_path / "switch.txt").unlink()
    assert run_post(tmp_path).returncode == 1
