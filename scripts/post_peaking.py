#!/usr/bin/env python3
"""Peaking range figures from the peaking bench."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTINGS = 8
REFERENCE_HZ = 1e6
RISE_HZ = 50e6
INBAND_HZ = 100e6
DROOP_TOP_HZ = 300e6
BOOST_HZ = 600e6
GROUP_DELAY_TOP_HZ = 600e6
# Two runs of one setting agree to the solver's last digits; two settings differ by far more.
SAME = 1e-6


def load(path):
    """Frequency, the differential output per ampere at IN, and the same per volt at V1, from one file."""
    freq, p_real, p_imag, freq_n, n_real, n_imag, freq_v1, v1_real, v1_imag = measure.read_columns(path, 9)
    if not (np.array_equal(freq, freq_n) and np.array_equal(freq, freq_v1)):
        raise measure.MeasureError(f"{path}: the vectors were written on different frequencies")
    chain = (p_real - n_real) + 1j * (p_imag - n_imag)
    v1 = v1_real + 1j * v1_imag
    if np.any(v1 == 0):
        raise measure.MeasureError(f"{path}: V1 is zero at some frequency")
    return freq, chain, chain / v1


def setting_figures(freq, chain, ctle):
    """Figures of one setting: the chain's own, and the CTLE's boost at 600 MHz."""
    magnitude = np.abs(chain)
    level = measure.midband(freq, magnitude, REFERENCE_HZ)
    return {
        "bw_mhz": measure.bandwidth(freq, magnitude, REFERENCE_HZ) / 1e6,
        "peak_db": 20 * math.log10(magnitude.max() / level),
        "inband_db": measure.level_db(freq, magnitude, INBAND_HZ, REFERENCE_HZ),
        "boost_db": measure.level_db(freq, np.abs(ctle), BOOST_HZ, REFERENCE_HZ),
        "gd_ripple_ps": measure.group_delay_ripple(freq, np.angle(chain), REFERENCE_HZ, GROUP_DELAY_TOP_HZ) * 1e12,
        "rise_db": measure.level_db(freq, magnitude, RISE_HZ, REFERENCE_HZ),
    }


def range_figures(settings):
    """Figures over the whole range, from each setting's figures in code order."""
    if len(settings) != SETTINGS:
        raise measure.MeasureError(f"expected {SETTINGS} settings, found {len(settings)}")
    steps = measure.steps([figures["boost_db"] for figures in settings])
    return {
        "flat_peak_db": settings[0]["peak_db"],
        "top_boost_db": settings[-1]["boost_db"],
        "step_max_db": float(steps.max()),
        "step_min_db": float(steps.min()),
        "lf_rise_max_db": max(abs(figures["rise_db"]) for figures in settings),
    }


def given_setting(given, responses):
    """The code whose response is the one that the deck was given."""
    matches = [code for code, response in enumerate(responses)
               if response.shape == given.shape and np.allclose(response, given, rtol=SAME, atol=0)]
    if len(matches) != 1:
        raise measure.MeasureError(f"the given response matches {len(matches)} settings, not one")
    return matches[0]


def main(folder):
    print(f"post_peaking: reading {folder / 'peaking_given.txt'} and {SETTINGS} settings", file=sys.stderr)
    freq, given, _ = load(folder / "peaking_given.txt")
    settings, responses = [], []
    for code in range(SETTINGS):
        freq_code, chain, ctle = load(folder / f"peaking_{code}.txt")
        if not np.array_equal(freq, freq_code):
            raise measure.MeasureError(f"setting {code} was swept on other frequencies")
        settings.append(setting_figures(freq, chain, ctle))
        responses.append(chain)

    for code, figures in enumerate(settings):
        for name, value in figures.items():
            print(f"setting{code}_{name} = {value:.6g}")
    for name, value in range_figures(settings).items():
        print(f"{name} = {value:.6g}")
    print(f"default_setting = {given_setting(given, responses)}")
    print(f"default_droop_db = {measure.largest_deviation_db(freq, np.abs(given), REFERENCE_HZ, DROOP_TOP_HZ):.6g}")


if __name__ == "__main__":
    sys.exit(measure.run_post("post_peaking", main))
