"""Tests of the model bench's fits, on responses with known answers."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(6, 10, 201)


def case(name):
    freq, real, imag = measure.read_columns(CASES / name, 3)
    return freq, real + 1j * imag


def test_one_pole_gives_back_its_pole():
    freq, gain = case("ac_pole_500mhz.txt")
    fit = run_model.fit_response(freq, gain, zeros=0, poles=1)
    assert fit["poles"][0] == pytest.approx(500e6, rel=0.01)
    assert fit["gain"] == pytest.approx(2800, rel=0.001)


def test_zero_below_its_pole():
    gain = run_model.response(FREQ, 225e-6, zeros=[200e6], poles=[800e6])
    fit = run_model.fit_response(FREQ, gain, zeros=1, poles=1)
    assert fit["zeros"][0] == pytest.approx(200e6, rel=0.01)
    assert fit["poles"][0] == pytest.approx(800e6, rel=0.01)


def test_zero_above_its_pole():
    gain = run_model.response(FREQ, 225e-6, zeros=[800e6], poles=[200e6])
    fit = run_model.fit_response(FREQ, gain, zeros=1, poles=1)
    assert fit["zeros"][0] == pytest.approx(800e6, rel=0.01)
    assert fit["poles"][0] == pytest.approx(200e6, rel=0.01)


def test_pole_pair_of_butterworth():
    freq, gain = case("ac_butterworth_800mhz.txt")
    fit = run_model.fit_response(freq, gain, zeros=0, poles=0, pair=True)
    natural, q = fit["pair"]
    assert natural == pytest.approx(800e6, rel=0.01)
    assert q == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_first_stage_form_with_inverted_sign():
    gain = -run_model.response(FREQ, 8600, zeros=[1.4e9], poles=[2.9e9], pair=(540e6, 0.48))
    fit = run_model.fit_response(FREQ, gain, zeros=1, poles=1, pair=True)
    assert fit["gain"] == pytest.approx(-8600, rel=0.001)
    assert fit["pair"][0] == pytest.approx(540e6, rel=0.01)
    assert fit["pair"][1] == pytest.approx(0.48, rel=0.01)
    assert fit["zeros"][0] == pytest.approx(1.4e9, rel=0.01)
    assert fit["poles"][0] == pytest.approx(2.9e9, rel=0.01)


def test_ctle_form_with_three_sections():
    zeros, poles = [25e6, 235e6, 1.2e9], [29e6, 575e6, 1.96e9]
    gain = run_model.response(FREQ, 225e-6, zeros=zeros, poles=poles)
    fit = run_model.fit_response(FREQ, gain, zeros=3, poles=3)
    assert fit["zeros"] == pytest.approx(zeros, rel=0.01)
    assert fit["poles"] == pytest.approx(poles, rel=0.01)
    assert fit["gain"] == pytest.approx(225e-6, rel=0.001)


def test_response_of_another_form_fails():
    freq, gain = case("ac_butterworth_800mhz.txt")
    with pytest.raises(measure.MeasureError):
        run_model.fit_response(freq, gain, zeros=0, poles=1)


def test_response_with_nan_fails():
    gain = run_model.response(FREQ, 2800, poles=[500e6])
    gain[50] = np.nan
    with pytest.raises(measure.MeasureError):
        run_model.fit_response(FREQ, gain, zeros=0, poles=1)


def test_missing_response_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run_model.complex_columns(tmp_path / "model_first_stage.txt", 1)


def test_garbled_response_file_fails():
    with pytest.raises(measure.MeasureError):
        run_model.complex_columns(CASES / "garbled.txt", 1)


def test_responses_on_different_frequencies_fail(tmp_path):
    path = tmp_path / "model_final_stage.txt"
    np.savetxt(path, np.column_stack([FREQ, np.ones(201), np.zeros(201), 2 * FREQ, np.ones(201), np.zeros(201)]))
    with pytest.raises(measure.MeasureError):
        run_model.complex_columns(path, 2)


def test_power_law_integral_is_exact():
    freq = np.logspace(6, 9, 61)
    assert run_model.integrate_power_law(freq, np.full(61, 2.0)) == pytest.approx(2 * (1e9 - 1e6), rel=1e-9)
    assert run_model.integrate_power_law(freq, 3.0 / freq) == pytest.approx(3 * math.log(1000), rel=1e-9)


def test_noise_fit_gives_back_white_and_flicker():
    freq = np.logspace(6, 9, 61)
    white, flicker = 4e-23, 8e-17
    shape = np.ones(61)
    power = white * (1e9 - 1e6) + flicker * math.log(1000)
    density = np.sqrt(white + flicker / freq)
    fitted = run_model.fit_noise(freq, density, math.sqrt(power), shape)
    assert fitted[0] == pytest.approx(white, rel=0.01)
    assert fitted[1] == pytest.approx(flicker, rel=0.01)


def test_noise_fit_without_flicker():
    freq = np.logspace(6, 9, 61)
    shape = run_model.response(freq, 1.0, poles=[700e6])
    white = 3e-23
    power = run_model.integrate_power_law(freq, white * np.abs(shape) ** 2)
    fitted = run_model.fit_noise(freq, np.full(61, math.sqrt(white) / 2), math.sqrt(power), shape)
    assert fitted == pytest.approx((white, 0.0), rel=0.01)


def write_wake(path, tau):
    time = np.arange(0, 160e-9, 20e-12)
    after = np.clip(time - run_model.EN_RISE, 0, None)
    current = 3.6e-3 * (1 - np.exp(-after / tau)) * (time >= run_model.EN_RISE)
    outp = np.full(time.shape, 0.88)
    np.savetxt(path, np.column_stack([time, outp, time, outp, time, current]))


@pytest.mark.parametrize("tau", [8e-9, 16e-9])
def test_wake_of_first_order_restart(tmp_path, tau):
    path = tmp_path / "model_wake.txt"
    write_wake(path, tau)
    wake = run_model.wake_time(path)
    assert wake == pytest.approx(tau * math.log(100), rel=0.01)
    assert run_model.wake_tau(wake) == pytest.approx(tau, rel=0.01)


def test_wake_with_one_front_end_missing_fails(tmp_path):
    path = tmp_path / "model_wake.txt"
    np.savetxt(path, np.column_stack([FREQ, FREQ, FREQ, FREQ]))
    with pytest.raises(measure.MeasureError):
        run_model.wake_time(path)


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nin_v = 8.826325e-01\ntz_mid              =  3.65e+03\n"
                   "bad = nan\n")
    values = run_model.printed(log)
    assert run_model.need(values, "in_v", "run") == pytest.approx(0.8826325)
    assert run_model.need(values, "tz_mid", "run") == pytest.approx(3650)
    with pytest.raises(measure.MeasureError):
        run_model.need(values, "bad", "run")
    with pytest.raises(measure.MeasureError):
        run_model.need(values, "outp_v", "run")


def test_model_card_needs_every_parameter():
    parameters = {name: 1.0 for name in run_model.CARD}
    assert len(run_model.model_card(parameters)) == len(run_model.CARD) + 1
    del parameters["wake_tau_s"]
    with pytest.raises(measure.MeasureError):
        run_model.model_card(parameters)


def test_bench_fails_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert measure.run_post("run_model", run_model.main) == 1


PARAMETERS = {
    "first_transimpedance_ohm": 8660, "first_pole_hz": 537e6, "first_pole_q": 0.48, "first_zero_hz": 1.45e9,
    "first_far_pole_hz": 2.94e9, "ctle_transconductance_s": 225e-6, "ctle_low_zero_hz": 25e6,
    "ctle_low_pole_hz": 28.5e6, "ctle_zero_hz": 235e6, "ctle_pole_hz": 575e6, "ctle_second_zero_hz": 1.2e9,
    "ctle_second_pole_hz": 1.96e9, "final_transimpedance_ohm": 1867, "final_pole_hz": 3.16e9,
    "final_pole_q": 0.79, "outp_swing_share": 0.124, "input_bias_v": 0.88, "input_offset_a": -1.8e-6,
    "output_common_mode_v": 0.88, "supply_current_a": 3.65e-3, "wake_tau_s": 7.9e-9,
    "noise_white_a2_hz": 3.2e-23, "noise_flicker_a2": 7.5e-17,
}


def test_model_follows_its_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed to compile and simulate the model"
    osdi = tmp_path / "armwake.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(ROOT / "model" / "armwake.va")], check=True,
                   capture_output=True)
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join([
        "Model against its equations", *run_model.model_card(PARAMETERS),
        "vdd vdd 0 1.8", "ven en 0 1.8", "iin 0 in dc 0 ac 1", "cpd in 0 350f",
        "ndut in outp outn en vdd 0 armwake_fit", ".option sparse", ".control", "set num_threads=1",
        f"pre_osdi {osdi}", "ac dec 20 1meg 10g", "wrdata ac.txt v(outp) v(outn)",
        "noise v(outp, outn) iin dec 10 1meg 1g 1", "setplot noise1", "wrdata noise.txt inoise_spectrum",
        "tran 20p 5n", "let diff = v(outp) - v(outn)", "wrdata tran.txt diff", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)

    # transimpedance
    freq, (outp, outn) = run_model.complex_columns(tmp_path / "ac.txt", 2)
    p = PARAMETERS
    expected = (run_model.response(freq, p["first_transimpedance_ohm"], [p["first_zero_hz"]],
                                   [p["first_far_pole_hz"]], (p["first_pole_hz"], p["first_pole_q"]))
                * run_model.response(freq, p["ctle_transconductance_s"],
                                     [p["ctle_low_zero_hz"], p["ctle_zero_hz"], p["ctle_second_zero_hz"]],
                                     [p["ctle_low_pole_hz"], p["ctle_pole_hz"], p["ctle_second_pole_hz"]])
                * run_model.response(freq, p["final_transimpedance_ohm"],
                                     pair=(p["final_pole_hz"], p["final_pole_q"])))
    # The 1 Ohm virtual ground and 350 fF at IN add a pole near 450 GHz.
    expected = expected * run_model.response(freq, 1.0, poles=[1 / (2 * math.pi * 1.0 * 350e-15)])
    np.testing.assert_allclose(outp - outn, expected, rtol=1e-3)
    np.testing.assert_allclose(outp / (outp - outn), p["outp_swing_share"], rtol=1e-3)

    # input-referred noise
    noise_freq, density = measure.read_columns(tmp_path / "noise.txt", 2)
    np.testing.assert_allclose(density ** 2, p["noise_white_a2_hz"] + p["noise_flicker_a2"] / noise_freq,
                               rtol=0.01)

    # silent transient at the dark level
    _, diff = measure.read_columns(tmp_path / "tran.txt", 2)
    transimpedance = p["first_transimpedance_ohm"] * p["ctle_transconductance_s"] * p["final_transimpedance_ohm"]
    np.testing.assert_allclose(diff, transimpedance * p["input_offset_a"], rtol=1e-6)
