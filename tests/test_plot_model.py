import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.blocks import AMPLITUDES, Blocks  # noqa: E402

spec = importlib.util.spec_from_file_location("plot_model", ROOT / "bench" / "plot_model.py")
plot_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_model)

PNG = b"\x89PNG\r\n\x1a\n"


def corner(name, temp, top_hz=40e6, bottom_hz=13.6e6):
    amplitudes = np.array(AMPLITUDES)
    count = amplitudes.size
    return Blocks(corner=name, temp=temp, ring_hz=np.linspace(top_hz, bottom_hz, 64), v1=1.14, k=0.82, rd=19.6,
                  x_drive=-437.0, amplitudes=amplitudes,
                  rn_boost=850 / (1 + (amplitudes / 4e-4) ** 2) - 20, x_boost=np.full(count, -1000.0),
                  rn_steady=580 / (1 + (amplitudes / 4e-4) ** 2) - 20, x_steady=np.full(count, -900.0),
                  noise_boost=2.3e-17, noise_steady=1.25e-17)


def written(tmp_path, *corners):
    paths = []
    for blocks in corners:
        path = tmp_path / f"{blocks.corner}.json"
        blocks.to_json(path)
        paths.append(str(path))
    return paths


def test_three_plots(tmp_path):
    paths = written(tmp_path, corner("slow_hot", 125.0, 29e6, 9.4e6), corner("typical", 27.0))
    assert plot_model.main(["--out", str(tmp_path / "doc"), *paths]) == 0
    for name in plot_model.FILES:
        data = (tmp_path / "doc" / name).read_bytes()
        assert data.startswith(PNG)
        assert 5_000 < len(data) < 100_000


def test_corner_order(tmp_path):
    paths = written(tmp_path, corner("fast_hot", 125.0), corner("corner_x", 27.0), corner("typical", 27.0),
                    corner("slow_cold", -40.0))
    assert [blocks.corner for blocks in plot_model.load(paths)] == ["typical", "slow_cold", "fast_hot", "corner_x"]


def test_corner_given_twice(tmp_path, capsys):
    first = written(tmp_path, corner("typical", 27.0))[0]
    second = tmp_path / "again.json"
    corner("typical", 27.0).to_json(second)
    assert plot_model.main(["--out", str(tmp_path), first, str(second)]) == 1
    assert "typical is given twice" in capsys.readouterr().err


def test_log_points_in_us_and_ua():
    times, amplitudes = plot_model.positive(np.array([0.0, 2e-6, 5e-6]), np.array([0.0, 3e-6, 1e-3]))
    assert times == pytest.approx([2.0, 5.0])
    assert amplitudes == pytest.approx([3.0, 1000.0])


def test_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "typical", "temp": 27.0, "ring_hz": [4')
    assert plot_model.main(["--out", str(tmp_path / "doc"), str(garbled)]) == 1
    assert "garbled.json" in capsys.readouterr().err
    assert not (tmp_path / "doc" / plot_model.FILES[0]).exists()


def test_missing_file(tmp_path, capsys):
    assert plot_model.main(["--out", str(tmp_path), str(tmp_path / "absent.json")]) == 1
    assert "absent.json" in capsys.readouterr().err
