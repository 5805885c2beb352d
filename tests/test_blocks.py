import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.spice import BenchError, fundamental  # noqa: E402

CASES = Path(__file__).parent / "cases"
F = 24e6
TAU = 0.39e-6


def example():
    count = len(blocks.AMPLITUDES)
    return Blocks(corner="typical", temp=27.0, ring_hz=np.linspace(40e6, 13.6e6, 64), v1=1.14, k=0.82, rd=19.6,
                  x_drive=-437.0, amplitudes=np.array(blocks.AMPLITUDES), rn_boost=np.linspace(850, -30, count),
                  x_boost=np.full(count, -1000.0), rn_steady=np.linspace(580, -35, count),
                  x_steady=np.full(count, -900.0), noise_boost=2.3e-17, noise_steady=1.25e-17, filter_tau=TAU)


# period from crossings

def square_crossings(period, count, start=3e-9, high=0.45):
    """Crossings of a square wave with its high time a share of the period, rising first."""
    times, rising = [], []
    for index in range(count):
        cycle, falling = divmod(index, 2)
        times.append(start + cycle * period + falling * high * period)
        rising.append(not falling)
    return np.array(times), np.array(rising)


def test_period_fit_ignores_the_duty_cycle():
    times, rising = square_crossings(31.25e-9, 7, high=0.43)
    assert blocks.period_fit(times, rising) == pytest.approx(31.25e-9, rel=1e-12)
    times, rising = square_crossings(108e-9, 5, high=0.5)
    assert blocks.period_fit(times, rising) == pytest.approx(108e-9, rel=1e-12)


def test_period_fit_starting_on_a_falling_edge():
    times, rising = square_crossings(50e-9, 8, high=0.55)
    assert blocks.period_fit(times[1:], rising[1:]) == pytest.approx(50e-9, rel=1e-12)


def test_period_fit_averages_jitter():
    rng = np.random.default_rng(3)
    times, rising = square_crossings(40e-9, 41)
    times = times + rng.normal(0, 20e-12, times.size)
    assert blocks.period_fit(times, rising) == pytest.approx(40e-9, rel=2e-3)


@pytest.mark.parametrize("count", [4, 0])
def test_period_fit_needs_two_whole_periods(count):
    times, rising = square_crossings(40e-9, count)
    with pytest.raises(BenchError, match="fewer than 2 whole periods"):
        blocks.period_fit(times, rising)


def test_period_fit_refuses_a_missing_edge():
    times, rising = square_crossings(40e-9, 7)
    keep = np.arange(7) != 3
    with pytest.raises(BenchError, match="alternate"):
        blocks.period_fit(times[keep], rising[keep])


def test_edges_of_a_sampled_square():
    time = np.arange(0, 200e-9, 50e-12)
    value = np.where((time % 40e-9) >= 22e-9, 1.8, 0.0)
    value = np.convolve(value, np.ones(5) / 5, mode="same")
    times, rising = blocks.edges(time, value, 0.9)
    assert rising[0] and not rising[1]
    assert blocks.period_fit(times[1:-1], rising[1:-1]) == pytest.approx(40e-9, rel=1e-6)


def test_window_periods_names_the_window_that_fails():
    times, rising = square_crossings(40e-9, 20, start=0.0)
    periods = blocks.window_periods(times, rising, [(-1e-9, 150e-9), (150e-9, 400e-9)])
    assert periods == pytest.approx([40e-9, 40e-9], rel=1e-12)
    with pytest.raises(BenchError, match="window 1"):
        blocks.window_periods(times, rising, [(-1e-9, 150e-9), (150e-9, 200e-9)])


# schedules

def test_code_schedule_holds_every_code_long_enough():
    top, bottom = 25e-9, 75e-9
    starts, windows, stop = blocks.code_schedule(top, bottom)
    assert len(starts) == len(windows) == 64
    assert starts[0] == 0 and windows[0][0] == blocks.RING_START
    assert np.all(np.diff(starts) > 0) and stop == windows[-1][1]
    for code in range(1, 64):
        period = top + (bottom - top) * code / 63
        start, end = windows[code]
        assert start == pytest.approx(starts[code] + blocks.RING_SETTLE * period)
        # half a period to the first crossing, then two whole periods, with the margin left over
        assert end - start >= (0.5 + blocks.RING_SPAN) * period * 1.04
    with pytest.raises(BenchError):
        blocks.code_schedule(75e-9, 25e-9)


def test_bit_sources_step_the_code():
    starts = [0.0, 100e-9, 200e-9, 300e-9]
    text = blocks.bit_sources(starts, [0, 1, 2, 3], 400e-9, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vbit0"].endswith("pwl(0 0 1e-07 0 1.005e-07 1.8 2e-07 1.8 2.005e-07 0 3e-07 0 3.005e-07 1.8 4e-07 1.8)")
    assert lines["vbit1"].endswith("pwl(0 0 2e-07 0 2.005e-07 1.8 4e-07 1.8)")
    assert lines["vbit5"].endswith("pwl(0 0 4e-07 0)")
    assert "xbit3 bit3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2" in lines.values()


def test_settle_cycles_round_five_constants_up_to_whole_cycles():
    # 5 x 0.39 us is under the 3 us floor (72 cycles), 1 us gives exactly 120, 0.61 us 73.2
    assert blocks.settle_cycles(TAU) == 72
    assert blocks.settle_cycles(1.0e-6) == 120
    assert blocks.settle_cycles(0.61e-6) == 74
    for tau in (0.0, -1e-6, float("nan")):
        with pytest.raises(BenchError, match="not a positive number"):
            blocks.settle_cycles(tau)


def test_rn_schedule_holds_each_amplitude_five_filter_constants():
    points, windows = blocks.rn_schedule(TAU)
    period = 1 / F
    assert len(windows) == len(blocks.AMPLITUDES)
    assert points[0] == (0.0, 0.0)
    times, values = zip(*points)
    for index, (amplitude, (start, end)) in enumerate(zip(blocks.AMPLITUDES, windows)):
        assert end - start == pytest.approx(blocks.RN_WINDOW_CYCLES * period)
        # reached at a whole cycle, then held unchanged through the settle and the window
        reached = times[2 * index + 1]
        assert values[2 * index + 1] == amplitude
        assert reached / period == pytest.approx(round(reached / period), abs=1e-9)
        # the 3 us floor, since five filter time constants are less, and less than one cycle over
        hold = max(5 * TAU, blocks.MIN_HOLD)
        assert hold * (1 - 1e-9) <= start - reached < hold + period
        assert np.interp(np.linspace(reached, end, 50), times, values) == pytest.approx(np.full(50, amplitude))
        # each step starts from the one below
        if index:
            assert times[2 * index] == windows[index - 1][1]


def test_rn_grid_length_follows_the_time_constant():
    # each amplitude takes a ramp cycle (two for the first), its hold and an 8-cycle window
    count = len(blocks.AMPLITUDES)
    for tau, hold in ((TAU, 72), (1.0e-6, 120)):
        stop = blocks.rn_schedule(tau)[1][-1][1]
        assert stop * F == pytest.approx(count * (1 + hold + blocks.RN_WINDOW_CYCLES) + 1)


def test_grid_resolves_the_knee_between_0_1_and_1_ma():
    amplitudes = np.array(blocks.AMPLITUDES)
    inside = amplitudes[(amplitudes >= 1e-4 * (1 - 1e-9)) & (amplitudes <= 1e-3 * (1 + 1e-9))]
    assert inside.size >= 21
    steps = np.diff(np.log10(inside))
    assert np.max(steps) <= 1 / 20 + 1e-9
    # forty a decade through the knee, 0.25 to 0.63 mA
    knee = (inside[1:] > 0.26e-3) & (inside[1:] <= 0.64e-3)
    assert np.max(steps[knee]) <= 1 / 40 + 1e-9
    assert amplitudes[0] == 5e-6 and amplitudes[-1] > 2e-3


def test_a_ramp_over_whole_cycles_leaves_no_charge():
    period = 1 / F
    time = np.linspace(0, 6 * period, 60001)
    for phase in (0.0, 0.7, math.pi / 2):
        envelope = np.interp(time, [0, blocks.RAMP_CYCLES * period, 6 * period], [0, 1, 1])
        current = envelope * np.cos(2 * math.pi * F * time - phase)
        charge = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
        late = time > 3 * period
        assert abs(charge[late].mean()) < 1e-4 / (2 * math.pi * F)


# driver as a source

def test_thevenin_cancels_the_mixing_term():
    impedance, mixed, open_voltage = 19.6 - 437j, 4.1 + 1.5j, 0.94 * np.exp(0.3j)
    currents = blocks.injected_phasors()
    loaded = open_voltage + impedance * currents + mixed * np.conj(currents)
    assert blocks.thevenin(open_voltage, loaded, currents) == pytest.approx(impedance, abs=1e-9)
    # either phase alone is off by the mixing term
    assert abs(blocks.thevenin(open_voltage, loaded[:1], currents[:1]) - impedance) > 4


def test_thevenin_refuses_bad_input():
    with pytest.raises(BenchError):
        blocks.thevenin(1.0, [1.0], [0.0])
    with pytest.raises(BenchError):
        blocks.thevenin(1.0, [1.0, 2.0], [1e-6])


def test_injected_phasors_match_the_deck_currents():
    time = np.linspace(0, 10 / F, 10001)
    for phasor, phase in zip(blocks.injected_phasors(), (0.0, math.pi / 2)):
        current = blocks.TEST_CURRENT * np.cos(2 * math.pi * F * time - phase)
        assert fundamental(time, current, F, 8) == pytest.approx(phasor, abs=1e-12)


def test_driver_deck_currents_match_the_phasors(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = blocks.driver_deck(1.8, 27)
    assert "btest_in xout_in xin_in i=v(vtest_node)*cos(2*pi*24000000*time - 0)" in deck
    assert "btest_quad xout_quad xin_quad i=v(vtest_node)*cos(2*pi*24000000*time - 1.57079632679)" in deck
    assert "btest_open" not in deck


def test_driver_source_from_synthetic_waveforms(tmp_path, monkeypatch):
    # a 1.14 V square on xout, an open arm voltage of -0.82 of its fundamental, and 20 - 440j ohm
    time = np.linspace(0, (blocks.DRIVER_SETTLE_CYCLES + blocks.DRIVER_WINDOW_CYCLES) / F, 76001)
    phase = 2 * math.pi * F * time
    square = 0.9 + 0.9 * np.sign(np.cos(phase))
    v1 = 4 / math.pi * 0.9
    impedance = 20 - 440j
    open_arm = np.real(-0.82 * v1 * np.exp(1j * phase))
    loaded = [open_arm + np.real(impedance * current * np.exp(1j * phase)) for current in blocks.injected_phasors()]
    columns = [time, square, time, open_arm, time, loaded[0], time, loaded[1]]
    np.savetxt(tmp_path / "driver.data", np.column_stack(columns))
    monkeypatch.setattr(blocks, "ngspice", lambda *args, **kwargs: "")
    monkeypatch.setattr(blocks, "driver_deck", lambda vdd, temp: "")
    found_v1, k, found = blocks.driver_source(1.8, 27, tmp_path)
    assert found_v1 == pytest.approx(v1, rel=2e-3)
    assert k == pytest.approx(0.82, rel=2e-3)
    assert found == pytest.approx(impedance, abs=0.5)


# amplifier

def test_arm_curves_of_a_known_amplifier():
    # Rn = 800 ohm falling as 1/(1 + (a/1 mA)^2) and a capacitive -1000 ohm. The arm current
    # leaves xin, so across xin-xout the amplifier shows -Z: Rn + 1000j.
    points, windows = blocks.rn_schedule(TAU)
    time = np.linspace(0, windows[-1][1], round(windows[-1][1] * F) * 200 + 1)
    amplitude = np.interp(time, *zip(*points))
    rn = 800 / (1 + (amplitude / 1e-3) ** 2)
    phase = 2 * math.pi * F * time
    voltage = amplitude * (rn * np.cos(phase) - 1000 * np.sin(phase))
    found_rn, found_x = blocks.arm_curves(time, voltage, windows)
    expected = 800 / (1 + (np.array(blocks.AMPLITUDES) / 1e-3) ** 2)
    assert found_rn == pytest.approx(expected, rel=1e-3)
    assert found_x == pytest.approx(np.full(len(expected), -1000.0), rel=1e-3)


def test_arm_curves_refuse_a_short_run():
    points, windows = blocks.rn_schedule(TAU)
    time = np.linspace(0, windows[-2][1], 100001)
    with pytest.raises(BenchError, match="before the window"):
        blocks.arm_curves(time, np.cos(2 * math.pi * F * time), windows)


def test_noise_densities_from_a_printout():
    boost, steady = blocks.noise_densities((CASES / "noise_print.txt").read_text())
    assert boost == pytest.approx(4.8e-9 ** 2)
    assert steady == pytest.approx(3.5e-9 ** 2)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_r.xbias_boost.xrs.x0.rbody_thermal = 5.845537303187e-10",
     "onoise_r.xbias_boost.xrs.x0.rbody_thermal = 0.0", "without noise"),
    ("current_boost = 0.000331217", "current_boost = 1e-9", "draws"),
    ("onoise_spectrum = 4.8e-09", "", "no onoise_spectrum"),
])
def test_noise_densities_refuse_a_bad_printout(old, new, message):
    text = (CASES / "noise_print.txt").read_text()
    with pytest.raises(BenchError, match=message):
        blocks.noise_densities(text.replace(old, new))


@pytest.mark.parametrize("deck, copies", [
    (lambda: blocks.rn_deck(1.8, 27, TAU), ("boost", "steady")),
    (lambda: blocks.noise_deck(1.8, 27), ("boost", "steady")),
    (lambda: blocks.driver_deck(1.8, 27), ("open", "in", "quad")),
    (lambda: blocks.chirp_core(1.8), ("",)),
])
def test_amplifier_decks_hold_the_regulator(monkeypatch, deck, copies):
    # xo_alc sits on xin and xout beside every amplifier, fed by xo_bias's alc_bias, steering its
    # amp_ctl, and on the same en, hold and boost
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    lines = {line.split()[0]: line.split()[1:] for line in deck().splitlines() if line.startswith("x")}
    for copy in copies:
        suffix = f"_{copy}" if copy else ""
        bias, amp, alc = lines[f"xbias{suffix}"], lines[f"xamp{suffix}"], lines[f"xalc{suffix}"]
        assert (bias[-1], amp[-1], alc[-1]) == ("xo_bias", "xo_amp", "xo_alc")
        assert len(bias) == 8 and len(alc) == 9
        vdda, vss, en, hold, xin, xout, alc_bias, amp_ctl = alc[:8]
        assert (vdda, vss) == tuple(bias[:2]) == tuple(amp[:2])
        assert (en, hold) == (amp[5], amp[6]) and en == bias[2] and amp[7] == bias[3]
        assert (xin, xout) == (amp[3], amp[4]) and amp[2] == bias[4]
        assert (alc_bias, amp_ctl) == (bias[5], bias[6]) and amp_ctl != amp[2]


# regulator filter

FILTER_PRINT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tau_steady_us = 3.887281451732e-01
tau_boost_us = 3.905370597286e-01
tau_us = 3.905370597286e-01
"""


def test_filter_deck_takes_the_cells_from_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    lines = blocks.filter_deck(1.8, 27).splitlines()
    assert lines[0].startswith("* naichirp regulator filter")
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == ['.include "/h.spice"', '.include "/n.spice"']
    assert ".param vdd=1.8" in lines and ".temp 27" in lines
    assert "print tau_steady_us tau_boost_us tau_us" in lines
    # ngspice() adds the deck's end
    assert ".endc" in lines and ".end" not in lines


def test_filter_deck_refuses_an_include_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "filter.sp"
    deck.write_text('title\n.include "../design/xo_alc.spice"\n.include "models.spice"\n.end\n')
    with pytest.raises(BenchError, match="other than the design"):
        blocks.filter_deck(1.8, 27, deck)
    with pytest.raises(BenchError):
        blocks.filter_deck(1.8, 27, tmp_path / "missing.sp")


def test_filter_tau_from_a_printout(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "filter_deck", lambda vdd, temp: "")
    monkeypatch.setattr(blocks, "ngspice", lambda *args, **kwargs: FILTER_PRINT)
    assert blocks.filter_tau(1.8, 27, tmp_path) == pytest.approx(0.3905370597286e-6, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("tau_us = 3.905370597286e-01", "", "no value printed for tau_us"),
    ("tau_steady_us = 3.887281451732e-01", "tau_steady_us = -3.887281451732e-01", "not all positive"),
    ("tau_boost_us = 3.905370597286e-01", "tau_boost_us = nan", "tau_boost_us printed as nan"),
])
def test_filter_tau_refuses_a_bad_printout(tmp_path, monkeypatch, old, new, message):
    monkeypatch.setattr(blocks, "filter_deck", lambda vdd, temp: "")
    monkeypatch.setattr(blocks, "ngspice", lambda *args, **kwargs: FILTER_PRINT.replace(old, new))
    with pytest.raises(BenchError, match=message):
        blocks.filter_tau(1.8, 27, tmp_path)


def test_noise_deck_does_not_select_klu(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    assert "klu" not in blocks.noise_deck(1.8, 27).lower()


# summary

def test_summary_finds_the_steady_amplitude_between_grid_points():
    item = example()
    # linear in log amplitude, so 60 ohm falls at exactly 10^-0.325 mA at boost and 10^-0.525 mA at steady
    item.rn_boost = 27.5 - 100 * np.log10(item.amplitudes / 1e-3)
    item.rn_steady = 7.5 - 100 * np.log10(item.amplitudes / 1e-3)
    figures = blocks.summary(item, 60.0)
    assert figures["steady_boost_ma"] == pytest.approx(10 ** -0.325, rel=1e-9)
    assert figures["steady_steady_ma"] == pytest.approx(10 ** -0.525, rel=1e-9)
    assert figures["ring_top_mhz"] == pytest.approx(40.0)
    assert figures["ring_bottom_mhz"] == pytest.approx(13.6)
    assert figures["noise_boost_nv"] == pytest.approx(math.sqrt(2.3e-17) * 1e9)
    assert figures["alc_tau_us"] == pytest.approx(0.39)


def test_summary_fails_without_a_crossing_of_rm():
    item = example()
    item.rn_boost = np.full(item.amplitudes.size, 300.0)
    with pytest.raises(BenchError, match="boost"):
        blocks.summary(item, 60.0)
    item = example()
    with pytest.raises(BenchError, match="boost"):
        blocks.summary(item, 900.0)


# json

def test_json_round_trip(tmp_path):
    item = example()
    item.to_json(tmp_path / "blocks.json")
    back = Blocks.from_json(tmp_path / "blocks.json")
    assert back.corner == "typical"
    assert back.ring_hz == pytest.approx(item.ring_hz)
    assert back.rn_steady == pytest.approx(item.rn_steady)
    assert back.x_drive == -437.0
    assert back.filter_tau == TAU


def test_json_round_trip_without_the_filter_run(tmp_path):
    item = example()
    item.filter_tau = None
    item.to_json(tmp_path / "blocks.json")
    assert Blocks.from_json(tmp_path / "blocks.json").filter_tau is None


def broken(tmp_path, change):
    example().to_json(tmp_path / "blocks.json")
    data = json.loads((tmp_path / "blocks.json").read_text())
    change(data)
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("rd"), "missing rd"),
    (lambda data: data.update(ring_hz=data["ring_hz"][:63]), "63 values, not 64"),
    (lambda data: data.update(x_boost=data["x_boost"][:-1]), f"x_boost has {len(blocks.AMPLITUDES) - 1} values"),
    (lambda data: data.update(v1=-1.14), "v1 is -1.14, not positive"),
    (lambda data: data.update(rd=0.0), "rd is 0.0, not positive"),
    (lambda data: data.update(noise_boost=float("nan")), "noise_boost"),
    (lambda data: data["ring_hz"].__setitem__(5, float("inf")), "ring_hz holds a value that is not finite"),
    (lambda data: data["amplitudes"].__setitem__(3, data["amplitudes"][2]), "amplitudes must increase"),
    (lambda data: data.update(k="0.82"), "k is '0.82', not a number"),
    (lambda data: data.update(corner=""), "corner"),
    (lambda data: data.update(extra=1), "unknown extra"),
    (lambda data: data.pop("filter_tau"), "missing filter_tau"),
    (lambda data: data.update(filter_tau=0.0), "filter_tau is 0.0, not a positive number"),
    (lambda data: data.update(filter_tau="0.39e-6"), "filter_tau is '0.39e-6', not a number"),
])
def test_from_json_refuses(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        Blocks.from_json(broken(tmp_path, change))


def test_from_json_of_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError):
        Blocks.from_json(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{ring_hz: ")
    with pytest.raises(BenchError):
        Blocks.from_json(tmp_path / "garbled.json")


def test_noise_densities_refuse_a_garbled_value():
    text = (CASES / "noise_print.txt").read_text().replace("onoise_spectrum = 4.8e-09", "onoise_spectrum = nan(ind)")
    with pytest.raises(BenchError, match="onoise_spectrum at boost"):
        blocks.noise_densities(text)
