import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from plot_system import load_waves  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_columns():
    waves = load_waves(CASES / "system_waves_short.txt")
    assert waves["time_us"] == pytest.approx([0.0, 0.001, 0.002, 0.003])
    assert waves["crystal_current"] == pytest.approx([0.0, 2e-6, -3e-6, 4e-6])
    assert list(waves["code"]) == [0, 1, 1, 2]
    assert waves["done"][-1] == pytest.approx(1.8)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="no waveform file"):
        load_waves(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0\n1e-9 oops 1e-9 0 1e-9 0\n")
    with pytest.raises(ValueError):
        load_waves(garbled)


def test_wrong_column_count(tmp_path):
    short = tmp_path / "short.txt"
    np.savetxt(short, [[0, 1, 0, 2], [1e-9, 1, 1e-9, 2]])
    with pytest.raises(ValueError, match="expected 6 columns"):
        load_waves(short)


def test_time_running_backwards(tmp_path):
    backwards = tmp_path / "backwards.txt"
    np.savetxt(backwards, [[2e-9, 0, 2e-9, 0, 2e-9, 0], [1e-9, 0, 1e-9, 0, 1e-9, 0]])
    with pytest.raises(ValueError, match="time does not increase"):
        load_waves(backwards)
