#!/usr/bin/env python3
"""Transimpedance, bandwidth and group-delay ripple from the ac bench."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

MIDBAND_HZ = 1e6
GROUP_DELAY_TOP_HZ = 600e6
# A low-frequency doublet would lift this level above the 1 MHz one and overstate the bandwidth.
INBAND_HZ = 100e6


def figures(path):
    freq, p_real, p_imag, freq_n, n_real, n_imag = measure.read_columns(path, 6)
    if not np.array_equal(freq, freq_n):
        raise measure.MeasureError(f"{path}: the two outputs were written on different frequencies")
    # differential output, OUTP - OUTN, per ampere at IN
    gain = (p_real - n_real) + 1j * (p_imag - n_imag)
    magnitude = np.abs(gain)
    midband = measure.midband(freq, magnitude, MIDBAND_HZ)
    return {
        "tz_dbohm": 20 * math.log10(midband),
        "bw_mhz": measure.bandwidth(freq, magnitude, MIDBAND_HZ) / 1e6,
        "gd_ripple_ps": measure.group_delay_ripple(freq, np.angle(gain), MIDBAND_HZ, GROUP_DELAY_TOP_HZ) * 1e12,
        "peak_db": 20 * math.log10(magnitude.max() / midband),
        "inband_db": 20 * math.log10(measure.midband(freq, magnitude, INBAND_HZ) / midband),
        "bw_inband_mhz": measure.bandwidth(freq, magnitude, INBAND_HZ) / 1e6,
    }


def main(folder):
    print(f"post_ac: reading {folder / 'ac.txt'}", file=sys.stderr)
    for name, value in figures(folder / "ac.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(measure.run_post("post_ac", main))
