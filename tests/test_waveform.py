import numpy as np
import pytest

from measure.waveform import MeasureError, read_declared, read_wrdata, sample_at


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_reads_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = read_wrdata(path, ["v(a)", "v(b)"])
    assert np.allclose(columns["v(a)"], [1, 3, 5])
    assert np.allclose(columns["v(b)"], [2, 4, 6])
    assert np.allclose(columns["time"], [0, 1e-9, 2e-9])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 abc\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n -1e-9 2\n",
    " v(a) time\n 0 1\n 1 2\n",
])
def test_garbled_input_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"))
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(b)"])


def test_sample_at_interpolates_and_bounds():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert np.allclose(sample_at(time, values, [0.5, 1.5]), [5.0, 20.0])
    with pytest.raises(MeasureError):
        sample_at(time, values, [2.5])


def test_declared_count(tmp_path):
    path = tmp_path / "bench.count"
    path.write_text("levels = 8\n")
    assert read_declared(str(path), "levels") == 8
    with pytest.raises(MeasureError):
        read_declared(str(path), "conversions")
    path.write_text("levels = eight\n")
    with pytest.raises(MeasureError):
        read_declared(str(path), "levels")
    with pytest.raises(MeasureError):
        read_declared(str(tmp_path / "absent"), "levels")


def test_crossings_direction_and_place():
    from measure.waveform import crossings
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 4.0, 0.0])
    assert np.allclose(crossings(time, values, 1.0, rising=True), [0.5, 2.25])
    assert np.allclose(crossings(time, values, 1.0, rising=False), [1.5, 3.75])


def test_printed_values_last_wins_and_refuses_garbage():
    from measure.waveform import printed_values
    text = "a = 1.5\nnoise\nb = 2e-3\na = 2.5\n"
    assert printed_values(text, ["a", "b"]) == [2.5, 0.002]
    for bad in ("a = volts\nb = 1\n", "b = 1\n", "a = nan\nb = 1\n", "a = inf\nb = 1\n"):
        with pytest.raises(MeasureError):
            printed_values(bad, ["a", "b"])


def test_settled_level_ignores_start_up_and_refuses_a_dead_supply():
    from measure.waveform import settled_level
    assert settled_level(np.array([0.0, 0.5, 1.8, 1.8, 1.8, 1.8])) == pytest.approx(1.8)
    with pytest.raises(MeasureError):
        settled_level(np.zeros(10))
