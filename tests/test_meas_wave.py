import numpy as np
import pytest

from meas import wave


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_reads_columns(tmp_path):
    path = write(tmp_path / "a.dat", ["time", "x", "y"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    data = wave.read(path)
    assert data.names == ["time", "x", "y"]
    assert np.allclose(data.time, [0, 1e-9, 2e-9])
    assert np.allclose(data["y"], [2, 4, 6])


def test_crossing_times_and_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(wave.crossings(time, values, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(wave.crossings(time, values, 0.25, "fall"), [1.75, 3.75])
    assert len(wave.crossings(time, values, 0.25, "both")) == 4


def test_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 4.0])
    values = np.array([0.0, 0.0, 2.0])
    assert wave.mean(time, values) == pytest.approx(0.75)


@pytest.mark.parametrize("header, rows", [
    (["time", "x"], [[0, 1], [1, float("nan")], [2, 3]]),
    (["time", "x"], [[0, 1], [0, 2], [1, 3]]),
    (["time", "x", "x"], [[0, 1, 1], [1, 2, 2], [2, 3, 3]]),
    (["0.0", "1.0"], [[1, 2], [2, 3], [3, 4]]),
    (["time", "x"], [[0, 1]]),
])
def test_bad_files_fail(tmp_path, header, rows):
    path = write(tmp_path / "bad.dat", header, rows)
    with pytest.raises(wave.MeasureError):
        wave.read(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time x\n0 1\n1\n2 3\n")
    with pytest.raises(wave.MeasureError):
        wave.read(str(path))


def test_missing_file_and_column(tmp_path):
    with pytest.raises(wave.MeasureError):
        wave.read(str(tmp_path / "none.dat"))
    path = write(tmp_path / "a.dat", ["time", "x"], [[0, 1], [1, 2], [2, 3]])
    with pytest.raises(wave.MeasureError):
        wave.read(path).need("y")


def test_run_dir_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(wave.MeasureError):
        wave.run_dir()
