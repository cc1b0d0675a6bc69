from pathlib import Path

import numpy as np
import pytest

from reed_sentry import waves

CASES = Path(__file__).parent / "cases"


def test_read_known_file():
    data = waves.read_wrdata(CASES / "ramp_wrdata.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][2] == 2.0


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "garbled_wrdata.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "empty.txt")


def test_crossings_interpolate_and_keep_their_edge():
    data = waves.read_wrdata(CASES / "ramp_wrdata.txt")
    time, signal = data["time"], data["v(a)"]
    assert waves.first_crossing(time, signal, 1.5, "rise") == pytest.approx(1.5e-6)
    assert waves.first_crossing(time, signal, 1.5, "fall") == pytest.approx(2.5e-6)
    assert waves.first_crossing(time, signal, 1.5, "rise", after=2e-6) is None
    with pytest.raises(ValueError):
        waves.first_crossing(time, signal, 1.5, "up")


def test_mean_and_value():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 2.0])
    assert waves.mean_between(time, signal, 0.0, 2.0) == pytest.approx(1.5)
    assert waves.mean_between(time, signal, 1.0, 2.0) == pytest.approx(2.0)
    assert waves.value_at(time, signal, 0.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        waves.mean_between(time, signal, 1.0, 3.0)
    with pytest.raises(ValueError):
        waves.value_at(time, signal, -1.0)
