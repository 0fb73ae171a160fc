#!/usr/bin/env python3
"""Settling after each change of the peaking setting, from the peak_change bench."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

# times of the deck: the steps to the flattest and the steepest setting, and the end
STEPS = {"flattest": 300e-9, "steepest": 550e-9}
END = 800e-9
OUTPUT_BAND = 15e-3
# Each final value is the mean over the last 5 ns before the next step or the end, over which the output
# must move less than 1 mV, so that a slow tail is never taken for a final value.
FINAL_WINDOW = 5e-9
FLAT = 1e-3


def load(path):
    """Time, OUTP and OUTN from the bench's file."""
    time, outp, time_n, outn = measure.read_columns(path, 4)
    if not np.array_equal(time, time_n):
        raise measure.MeasureError(f"{path}: the outputs were written at different times")
    if time[-1] < END:
        raise measure.MeasureError(f"{path}: ends at {time[-1] * 1e9:.4g} ns, before {END * 1e9:.4g} ns")
    return time, outp, outn


def final_value(time, value, end):
    inside = (time >= end - FINAL_WINDOW) & (time < end)
    if not inside.any():
        raise measure.MeasureError(f"no sample lies in the {FINAL_WINDOW * 1e9:g} ns before {end * 1e9:.4g} ns")
    span = value[inside].max() - value[inside].min()
    if span > FLAT:
        raise measure.MeasureError(f"still moving by {span * 1e3:.3g} mV in the {FINAL_WINDOW * 1e9:g} ns "
                                   f"before {end * 1e9:.4g} ns")
    return float(value[inside].mean())


def step_settling(time, waves, start, end):
    """Settling time of each named wave after a step at start, to within the band of its value before end."""
    stop = time[time < end][-1]
    return {name: measure.settle_time(time, value, start, final_value(time, value, end), OUTPUT_BAND, stop)
            for name, value in waves.items()}


def main(folder):
    print(f"post_peak_change: reading {folder / 'peak_change.txt'}", file=sys.stderr)
    time, outp, outn = load(folder / "peak_change.txt")
    waves = {"outp": outp, "outn": outn, "diff": outp - outn}
    edges = sorted(STEPS.values()) + [END]
    worst = {}
    before = final_value(time, waves["diff"], edges[0])
    for (name, start), end in zip(sorted(STEPS.items(), key=lambda item: item[1]), edges[1:]):
        times = step_settling(time, waves, start, end)
        after = final_value(time, waves["diff"], end)
        for wave, value in times.items():
            print(f"{name}_{wave}_ns = {value * 1e9:.4g}")
        print(f"{name}_offset_shift_mv = {abs(after - before) * 1e3:.4g}")
        worst[name] = max(times.values())
        before = after
    print(f"settle_ns = {max(worst.values()) * 1e9:.4g}")


if __name__ == "__main__":
    sys.exit(measure.run_post("post_peak_change", main))
