"""Tests of the peaking-range and setting-change measurements on responses with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import post_peak_change  # noqa: E402
import post_peaking  # noqa: E402

FREQ = np.logspace(6, 10, 401)
FIRST_OHM = 8700.0
FIRST_POLE_HZ = 360e6
FINAL_OHM = 1900.0
CTLE_POLE_HZ = 5e9
# zeros of the eight settings, from the flattest to the steepest
ZEROS_HZ = [3000e6, 1500e6, 900e6, 650e6, 500e6, 420e6, 360e6, 320e6]


def one_pole(pole_hz, freq=FREQ):
    return 1 / (1 + 1j * freq / pole_hz)


def ctle(zero_hz, freq=FREQ):
    return 4e-4 * (1 + 1j * freq / zero_hz) / (1 + 1j * freq / CTLE_POLE_HZ)


def boost_db(zero_hz):
    return 20 * math.log10(abs(ctle(zero_hz, 600e6)) / abs(ctle(zero_hz, 1e6)))


def write_setting(path, zero_hz):
    """A setting's file as the bench writes it: OUTP, OUTN and V1, each as frequency, real and imaginary."""
    v1 = -FIRST_OHM * one_pole(FIRST_POLE_HZ)
    diff = -v1 * ctle(zero_hz) * FINAL_OHM
    columns = [FREQ, 0.2 * diff.real, 0.2 * diff.imag, FREQ, -0.8 * diff.real, -0.8 * diff.imag, FREQ, v1.real, v1.imag]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def bench_folder(tmp_path):
    for code, zero in enumerate(ZEROS_HZ):
        write_setting(tmp_path / f"peaking_{code}.txt", zero)
    write_setting(tmp_path / "peaking_given.txt", ZEROS_HZ[5])
    return tmp_path


def test_level_of_one_pole():
    gain = np.abs(one_pole(500e6))
    expected = 20 * math.log10(abs(one_pole(500e6, 100e6)) / abs(one_pole(500e6, 1e6)))
    assert measure.level_db(FREQ, gain, 100e6, 1e6) == pytest.approx(expected, abs=0.005)
    assert expected == pytest.approx(-0.170, abs=0.001)


def test_level_of_a_zero_rises():
    gain = np.abs(ctle(300e6))
    assert measure.level_db(FREQ, gain, 600e6, 1e6) == pytest.approx(boost_db(300e6), abs=0.01)
    assert boost_db(300e6) == pytest.approx(6.94, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_deviation_either_way(sign):
    # a pole at 500 MHz droops 1.34 dB at 300 MHz; its inverse rises as much
    gain = np.abs(one_pole(500e6)) ** sign
    assert measure.largest_deviation_db(FREQ, gain, 1e6, 300e6) == pytest.approx(10 * math.log10(1 + 0.36), abs=0.03)


def test_largest_deviation_needs_its_band():
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation_db(FREQ, np.abs(one_pole(500e6)), 1e6, 20e9)


def test_steps_keep_their_sign():
    assert list(measure.steps([1.0, 3.0, 2.5])) == pytest.approx([2.0, -0.5])
    with pytest.raises(measure.MeasureError):
        measure.steps([1.0])


def test_setting_figures_of_known_ctle(bench_folder):
    freq, chain, per_volt = post_peaking.load(bench_folder / "peaking_6.txt")
    figures = post_peaking.setting_figures(freq, chain, per_volt)
    assert figures["boost_db"] == pytest.approx(boost_db(ZEROS_HZ[6]), abs=0.01)
    expected_rise = 20 * math.log10(abs(ctle(ZEROS_HZ[6], 50e6) * one_pole(FIRST_POLE_HZ, 50e6))
                                    / abs(ctle(ZEROS_HZ[6], 1e6) * one_pole(FIRST_POLE_HZ, 1e6)))
    assert figures["rise_db"] == pytest.approx(expected_rise, abs=0.005)


@pytest.mark.parametrize("steps", [[0.9, 0.4, 0.7, 0.5, 0.8, 0.6, 0.3], [0.3, 0.6, 0.8, 0.5, 0.7, 0.4, 0.9]])
def test_range_figures_pick_worst_steps_in_both_orders(steps):
    boosts = np.concatenate([[2.0], 2.0 + np.cumsum(steps)])
    rises = list(np.linspace(-0.2, 0.1, 8))
    if steps[0] > steps[-1]:
        rises.reverse()
    settings = [{"boost_db": boost, "peak_db": 0.1 * code, "rise_db": rise}
                for code, (boost, rise) in enumerate(zip(boosts, rises))]
    figures = post_peaking.range_figures(settings)
    assert figures["step_max_db"] == pytest.approx(0.9)
    assert figures["step_min_db"] == pytest.approx(0.3)
    assert figures["top_boost_db"] == pytest.approx(2.0 + sum(steps))
    assert figures["flat_peak_db"] == pytest.approx(0.0)
    assert figures["lf_rise_max_db"] == pytest.approx(0.2)


def test_range_figures_show_a_step_down():
    boosts = [1, 2, 3, 2.8, 4, 5, 6, 7]
    figures = post_peaking.range_figures([{"boost_db": b, "peak_db": 0, "rise_db": 0} for b in boosts])
    assert figures["step_min_db"] == pytest.approx(-0.2)


def test_post_peaking_figures(bench_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder))
    assert measure.run_post("post_peaking", post_peaking.main) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    boosts = [boost_db(zero) for zero in ZEROS_HZ]
    assert float(printed["top_boost_db"]) == pytest.approx(boosts[-1], abs=0.01)
    assert float(printed["step_max_db"]) == pytest.approx(max(np.diff(boosts)), abs=0.01)
    assert float(printed["step_min_db"]) == pytest.approx(min(np.diff(boosts)), abs=0.01)
    assert int(printed["default_setting"]) == 5
    dense = np.logspace(6, math.log10(300e6), 2001)
    given = np.abs(ctle(ZEROS_HZ[5], dense) * one_pole(FIRST_POLE_HZ, dense))
    expected = np.max(np.abs(20 * np.log10(given / given[0])))
    assert expected > 0.3
    assert float(printed["default_droop_db"]) == pytest.approx(expected, abs=0.01)


def test_given_setting_must_match_one(bench_folder):
    write_setting(bench_folder / "peaking_given.txt", 800e6)
    with pytest.raises(measure.MeasureError):
        post_peaking.main(bench_folder)


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_post_peaking_fails_on_bad_input(bench_folder, broken):
    path = bench_folder / "peaking_3.txt"
    if broken == "missing":
        path.unlink()
    else:
        path.write_text("frequency real imaginary\n1e6 nan\n")
    with pytest.raises(measure.MeasureError):
        post_peaking.main(bench_folder)


def settling_wave(time, kicks):
    """A level of 0.9 V with an exponential kick after each (start, amplitude, time constant)."""
    value = np.full(time.shape, 0.9)
    for start, amplitude, tau in kicks:
        after = time > start + 1e-12
        value[after] += amplitude * np.exp(-(time[after] - start) / tau)
    return value


def write_change(path, outp, outn, time):
    np.savetxt(path, np.column_stack([time, outp, time, outn]))


@pytest.mark.parametrize("slow_first", [True, False])
def test_setting_change_takes_the_slowest(tmp_path, monkeypatch, capsys, slow_first):
    time = np.linspace(0, 800e-9, 40001)
    first, second = sorted(post_peak_change.STEPS.values())
    slow, fast = (first, second) if slow_first else (second, first)
    outp = settling_wave(time, [(first, 0.1, 2e-9), (second, 0.1, 2e-9)])
    outn = settling_wave(time, [(slow, -0.3, 4e-9), (fast, -0.3, 1e-9)])
    write_change(tmp_path / "peak_change.txt", outp, outn, time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_post("post_peak_change", post_peak_change.main) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    slow_name = "flattest" if slow_first else "steepest"
    assert float(printed[f"{slow_name}_outn_ns"]) == pytest.approx(4 * math.log(0.3 / 0.015), abs=0.05)
    assert float(printed[f"{slow_name}_outp_ns"]) == pytest.approx(2 * math.log(0.1 / 0.015), abs=0.05)
    # the difference carries both kicks, so it settles last, between the two
    assert 4 * math.log(0.3 / 0.015) <= float(printed["settle_ns"]) <= 4 * math.log(0.4 / 0.015) + 0.05


def test_setting_change_refuses_an_unsettled_output(tmp_path):
    time = np.linspace(0, 800e-9, 40001)
    outp = settling_wave(time, [(550e-9, 0.5, 200e-9)])
    write_change(tmp_path / "peak_change.txt", outp, np.full(time.shape, 0.9), time)
    with pytest.raises(measure.MeasureError):
        post_peak_change.main(tmp_path)


def test_setting_change_needs_the_whole_run(tmp_path):
    time = np.linspace(0, 600e-9, 30001)
    write_change(tmp_path / "peak_change.txt", np.full(time.shape, 0.9), np.full(time.shape, 0.9), time)
    with pytest.raises(measure.MeasureError):
        post_peak_change.main(tmp_path)
    with pytest.raises(measure.MeasureError):
        post_peak_change.main(tmp_path / "missing")
