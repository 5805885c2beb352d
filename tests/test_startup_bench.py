import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import startup  # noqa: E402
from model.blocks import AMPLITUDES, Blocks  # noqa: E402

spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "bench" / "startup.py")
startup_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_bench)

FREQ = 24e6


def typical_blocks():
    amplitudes = np.array(AMPLITUDES)
    count = amplitudes.size
    return Blocks(corner="typical", temp=27.0, ring_hz=np.linspace(40e6, 13.6e6, 64), v1=1.14, k=0.82, rd=19.6,
                  x_drive=-437.0, amplitudes=amplitudes,
                  rn_boost=850 / (1 + (amplitudes / 4e-4) ** 2) - 20, x_boost=np.full(count, -1000.0),
                  rn_steady=580 / (1 + (amplitudes / 4e-4) ** 2) - 20, x_steady=np.full(count, -900.0),
                  noise_boost=2.3e-17, noise_steady=1.25e-17, filter_tau=0.39e-6)


# envelope of the whole start-up run

def test_envelope_follows_a_growing_sine():
    time = np.arange(0, 4e-6, 0.2e-9)
    amplitude = 1e-6 * np.exp(time / 1e-6)
    middles, peaks = startup_bench.envelope(time, amplitude * np.sin(2 * np.pi * FREQ * time + 0.4))
    assert middles.size == 95
    assert np.diff(middles) == pytest.approx(1 / FREQ)
    # the largest sample of a period sits within half a period of its middle
    assert peaks == pytest.approx(1e-6 * np.exp(middles / 1e-6), rel=0.025)
    assert peaks[-1] / peaks[0] == pytest.approx(np.exp(94 / FREQ / 1e-6), rel=0.05)


def test_envelope_starts_at_the_reset_release():
    time = np.arange(-1e-6, 2e-6, 0.2e-9)
    current = np.where(time < 0, 5e-6, 1e-6) * np.cos(2 * np.pi * FREQ * time)
    middles, peaks = startup_bench.envelope(time, current)
    assert middles[0] == pytest.approx(0.5 / FREQ)
    assert peaks == pytest.approx(1e-6, rel=1e-3)


# printed figures

def test_model_figures_of_a_corner():
    figures = startup_bench.corner_startup(typical_blocks(), startup.Crystal.from_deck(), 1, startup.BOOST_TIME)
    assert figures["speedup"] == pytest.approx(figures["noinj_us"] / figures["startup_us"])
    assert 0 < figures["chirp_us"] < figures["startup_us"] < figures["noinj_us"]
    # the short chirp is the recommended one here, so the two model chirps agree
    current, length = startup_bench.short_chirp(typical_blocks(), startup.Crystal.from_deck())
    assert current == pytest.approx(figures["injected_ua"], rel=1e-9)
    assert length == pytest.approx(figures["chirp_us"], rel=1e-9)


def test_no_figure_is_printed_twice():
    model = startup_bench.corner_startup(typical_blocks(), startup.Crystal.from_deck(), 1, startup.BOOST_TIME)
    names = (list(model) + ["alc_tau_us"] + list(startup_bench.CIRCUIT_FIGURES)
             + ["model_crystal_ua", "model_chirp_us", "agreement_pct"])
    assert len(names) == len(set(names))


def test_steady_figure_is_the_steady_bias_crossing_of_rm():
    blocks = typical_blocks()
    crystal = startup.Crystal.from_deck()
    figures = startup_bench.corner_startup(blocks, crystal, 1, startup.BOOST_TIME)
    # 580 / (1 + (a / 0.4 mA)^2) - 20 = Rm
    expected = 0.4 * np.sqrt(580 / (crystal.rm + 20) - 1)
    assert figures["steady_ma"] == pytest.approx(expected, rel=0.02)
    steady = startup.Amplifier(blocks.amplitudes, blocks.rn_steady, "steady").steady_amplitude(crystal.rm)
    assert figures["steady_ma"] == pytest.approx(steady * 1e3, rel=1e-12)


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    circuit = {name: 1.0 + index for index, name in enumerate(startup_bench.CIRCUIT_FIGURES)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(startup_bench, "corner", lambda: {"name": "typical", "vdd": 1.8, "temp": 27.0})
    monkeypatch.setattr(startup_bench, "whole_circuit", lambda folder, run: circuit)
    monkeypatch.setattr(startup_bench, "measure_in_run", lambda folder: typical_blocks())
    startup_bench.bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    model = startup_bench.corner_startup(typical_blocks(), startup.Crystal.from_deck(), startup.RECOMMENDED_CYCLES,
                                         startup.BOOST_TIME)
    names = list(model) + list(circuit) + ["alc_tau_us", "model_crystal_ua", "model_chirp_us", "agreement_pct"]
    assert sorted(printed) == sorted(names)
    assert float(printed["alc_tau_us"]) == pytest.approx(0.39)
    assert float(printed["steady_ma"]) == pytest.approx(model["steady_ma"], rel=1e-4)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["startup.py"])
    assert startup_bench.main() == 1
    assert "run through signoff" in capsys.readouterr().err


def test_circuit_figures_are_those_the_deck_prints():
    deck = (ROOT / "bench" / "system.sp").read_text()
    for name in startup_bench.CIRCUIT_FIGURES:
        assert f'echo "{name} = $&{name}"' in deck
