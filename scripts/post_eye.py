#!/usr/bin/env python3
"""Vertical eye opening from the eye bench."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import light_source  # noqa: E402
import measure  # noqa: E402


def differential(path):
    time, outp, time_n, outn = measure.read_columns(path, 4)
    if not np.array_equal(time, time_n):
        raise measure.MeasureError(f"{path}: the two outputs were written at different times")
    # more light gives a higher OUTP - OUTN
    return time, outp - outn


def opening(time, value, source):
    start, count, _ = light_source.SOURCES[source]
    latencies = [light_source.UNIT * k for k in range(4)]
    return measure.eye_opening(time, value, measure.prbs7(count), light_source.UNIT, start, latencies)


def main(folder):
    print(f"post_eye: reading {folder / 'eye.txt'}", file=sys.stderr)
    time, value = differential(folder / "eye.txt")
    share, delay = opening(time, value, "light_eye")
    print(f"opening_pct = {100 * share:.4g}")
    print(f"sample_delay_ps = {delay * 1e12:.4g}")


if __name__ == "__main__":
    sys.exit(measure.run_post("post_eye", main))
