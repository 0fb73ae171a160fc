#!/usr/bin/env python3
"""Plots the burst bench: the whole timeline and the eye of the first burst."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import light_source  # noqa: E402
import post_burst  # noqa: E402

# the end-code copies are drawn from 100 ns before their EN falls
SHOWN_FROM = 0.5e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the burst bench, holding main.txt and the end-code files")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"plot_burst: reading the front ends in {args.run}", flush=True)
    folder = pathlib.Path(args.run)
    main_end = post_burst.FrontEnd(folder / "main.txt")
    figure, (top, middle, eye) = plt.subplots(3, 1, figsize=(8, 8), gridspec_kw={"height_ratios": [2, 1, 2]})

    # Draw the end codes on the searched front end's time axis, with their first wake aligned.
    shift = post_burst.EN_RISE - post_burst.SHORT_SLEEP_EN_RISE
    traces = [("searched code", main_end.time, main_end.diff, main_end.current)]
    for code in (0, 63):
        front_end = post_burst.FrontEnd(folder / f"code{code}.txt")
        # Their own power-up is left out, so that only the sleep and the wake share the axis.
        inside = (front_end.time >= SHOWN_FROM) & (front_end.time + shift <= main_end.time[-1])
        traces.append((f"code {code}", front_end.time[inside] + shift, front_end.diff[inside],
                       front_end.current[inside]))
    for label, axis, diff, current in traces:
        top.plot(axis * 1e6, diff * 1e3, linewidth=0.8, label=label)
        middle.plot(axis * 1e6, current * 1e3, linewidth=0.8)
    top.set_ylim(-150, 250)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.legend(loc="upper left", fontsize=8)
    middle.set_ylabel("supply (mA)")
    middle.set_xlabel("time (us)")

    # fold the first burst on two unit intervals
    time, diff = main_end.time, main_end.diff
    unit = light_source.UNIT
    step = unit / 160
    grid = post_burst.BURST_START + np.arange(0, (post_burst.BURST_BITS // 2 * 2 - 2) * unit, step)
    traces = np.interp(grid, time, diff).reshape(-1, 320)
    for trace in traces:
        eye.plot(np.arange(320) * step * 1e12, trace * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    eye.set_xlabel("time in two unit intervals (ps)")
    eye.set_ylabel("OUTP - OUTN (mV)")
    if args.title:
        top.set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"plot_burst: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
