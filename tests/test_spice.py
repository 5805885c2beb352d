import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spice  # noqa: E402
from model.spice import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
RAW = (CASES / "state_raw.txt").read_text()
F = 24e6


def sampled(cycles=30, per_cycle=50, jitter=False):
    time = np.linspace(0, cycles / F, cycles * per_cycle + 1)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, time.size - 2) / (F * per_cycle)
    return time


# fundamental and arm impedance

@pytest.mark.parametrize("jitter, tolerance", [(False, 1e-9), (True, 3e-3)])
def test_fundamental_amplitude_and_phase(jitter, tolerance):
    time = sampled(jitter=jitter)
    value = 0.3 + 1.5 * np.cos(2 * math.pi * F * time + 0.4) + 0.2 * np.cos(6 * math.pi * F * time)
    phasor = spice.fundamental(time, value, F, 20)
    assert abs(phasor) == pytest.approx(1.5, rel=tolerance)
    assert np.angle(phasor) == pytest.approx(0.4, abs=tolerance)


def test_arm_impedance_of_known_load():
    # voltage leads the arm current by 90 degrees through an inductive 200 + j500 ohm
    time = sampled()
    current = 1e-3 * np.sin(2 * math.pi * F * time)
    voltage = 0.2 * np.sin(2 * math.pi * F * time) + 0.5 * np.cos(2 * math.pi * F * time)
    impedance = spice.arm_impedance(time, voltage, current, F, 24)
    assert impedance.real == pytest.approx(200, rel=1e-3)
    assert impedance.imag == pytest.approx(500, rel=1e-3)


def test_arm_impedance_sign_of_a_passive_resistor():
    # the arm current leaves xin, so a 300 ohm resistor across xin-xout gives v = -300 i
    time = sampled()
    current = 2e-3 * np.cos(2 * math.pi * F * time)
    impedance = spice.arm_impedance(time, -300 * current, current, F, 24)
    assert impedance.real == pytest.approx(-300, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 1e-6, 100), np.ones(99)),
    (np.linspace(0, 1e-6, 100), np.full(100, np.nan)),
    (np.linspace(0, 0.5e-6, 100), np.ones(100)),
    (np.zeros(100), np.ones(100)),
])
def test_fundamental_refuses_bad_records(time, value):
    with pytest.raises(BenchError):
        spice.fundamental(time, value, F, 20)


# crossings

def test_crossings_of_a_ramp_in_both_directions():
    time = np.linspace(0, 4e-9, 5)
    value = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert spice.crossings(time, value, 1.5) == pytest.approx([1.5e-9])
    assert spice.crossings(time, value, 1.5, rising=False) == pytest.approx([2.5e-9])


def test_crossings_of_a_sine_at_a_level():
    time = np.arange(0, 3 / F, 1e-11)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * F * time)
    # sin rises through 0.5 at asin(-4/9) and every period after
    first = (math.asin(0.5 / 0.9 - 1) + 2 * math.pi) / (2 * math.pi * F)
    assert spice.crossings(time, value, 0.5) == pytest.approx(first - 1 / F + np.arange(1, 4) / F, abs=1e-13)


# ngspice files

def test_read_raw_ascii():
    state = spice.read_raw_ascii(RAW)
    assert list(state) == ["time", "v(xin)", "xbias.pb"]
    assert state["v(xin)"][-1] == 0.55
    assert state["xbias.pb"][0] == 0.62


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("0.63", "abc"),
                                  RAW.replace("Flags: real", "Flags: complex"), "", RAW.split("Values:")[0]])
def test_read_raw_ascii_refuses_garbled_files(text):
    with pytest.raises(BenchError):
        spice.read_raw_ascii(text)


def test_node_conditions():
    lines = spice.node_conditions(spice.read_raw_ascii(RAW)).splitlines()
    assert lines == [".ic v(xin)=0.55", ".ic v(xbias.pb)=0.63"]
    with pytest.raises(BenchError):
        spice.node_conditions({"time": np.array([0.0])})


def test_read_wrdata(tmp_path):
    path = tmp_path / "two.data"
    path.write_text("".join(f"{t} {t * 2} {t} {t * 3}\n" for t in (1.0, 2.0, 3.0)))
    time, (first, second) = spice.read_wrdata(path, 2)
    assert list(time) == [1.0, 2.0, 3.0]
    assert list(second) == [3.0, 6.0, 9.0]
    with pytest.raises(BenchError):
        spice.read_wrdata(path, 3)
    with pytest.raises(BenchError):
        spice.read_wrdata(tmp_path / "missing.data", 1)


def test_crystal_values_of_the_bench_model(tmp_path):
    assert spice.crystal_values() == pytest.approx((11e-3, 4e-15, 60.0))
    broken = tmp_path / "crystal.spice"
    broken.write_text(".subckt crystal xin xout\nlm xin m1 11m\n.ends\n")
    with pytest.raises(BenchError):
        spice.crystal_values(broken)


LIBRARY = """* cells
.subckt cell_a A Y
X0 Y A 0 0 nfet w=1 l=1
.ends

.subckt cell_ab A B Y
X0 Y A 0 0 nfet w=1 l=1
.ends
"""


def test_kit_cells_copies_whole_blocks_by_exact_name(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    text = spice.kit_cells(["cell_ab", "cell_a"], tmp_path, library).read_text()
    assert text.count(".subckt") == 2 and text.count(".ends") == 2
    assert ".subckt cell_a A Y\nX0 Y A 0 0 nfet w=1 l=1\n.ends" in text
    with pytest.raises(BenchError, match="no subcircuit cell_b"):
        spice.kit_cells(["cell_b"], tmp_path, library)
    with pytest.raises(BenchError):
        spice.kit_cells(["cell_a"], tmp_path, tmp_path / "missing.spice")


# corner and decks

def test_corner_needs_the_signoff_variables(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        spice.corner()
    (tmp_path / "h.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(BenchError, match="does not exist"):
        spice.corner()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    assert spice.corner()["temp"] == -40.0 and spice.corner()["name"] == "slow_cold"


def test_deck_head_without_klu_for_noise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    head = spice.deck_head("noise", 1.62, 125, options="", crystal=False)
    assert "klu" not in head and "crystal" not in head
    assert ".temp 125" in head and ".param vdd=1.62" in head
    assert "klu" in spice.deck_head("transient", 1.8, 27)


# runner; these decks hold only a resistor, so each run takes a fraction of a second

DECK = """* runner test
v1 a 0 dc 1
r1 a 0 1k
.temp {temp}
.control
op
{extra}
.endc
"""


def test_ngspice_accepts_a_clean_run(tmp_path):
    text = spice.ngspice(DECK.format(temp=27, extra="wrdata out.data v(a)"), "clean", tmp_path, 27, ["out.data"])
    assert "Doing analysis at TEMP" in text
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT


@pytest.mark.parametrize("temp, extra, message", [
    (27, "", "wrote no out.data"),
    (125, "wrdata out.data v(a)", "not 27"),
    (27, "wrdata out.data v(b)", "ngspice failed"),
])
def test_ngspice_refuses_a_bad_run(tmp_path, temp, extra, message):
    with pytest.raises(BenchError, match=message):
        spice.ngspice(DECK.format(temp=temp, extra=extra), "bad", tmp_path, 27, ["out.data"])


def test_read_numbers_takes_the_last_print_and_refuses_garbage():
    text = "crystal_ua = 12.5\nnoise line\ncrystal_ua = 22.53\ncore_off_ua = 3.4e-3\n"
    assert spice.read_numbers(text, ("crystal_ua", "core_off_ua")) == {"crystal_ua": 22.53, "core_off_ua": 3.4e-3}
    with pytest.raises(spice.BenchError, match="no value printed for growth_5us_pct"):
        spice.read_numbers(text, ("growth_5us_pct",))
    for garbled in ("crystal_ua = 2x\n", "crystal_ua = nan\n"):
        with pytest.raises(spice.BenchError):
            spice.read_numbers(garbled, ("crystal_ua",))
