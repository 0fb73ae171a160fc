#!/usr/bin/env python3
"""Transimpedance, bandwidth and group-delay ripple of each input network of the T-coil study."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import post_ac  # noqa: E402

NETWORKS = ("plain", "series", "tcoil")


def main(folder):
    for network in NETWORKS:
        path = folder / f"ac_{network}.txt"
        print(f"post_tcoil: reading {path}", file=sys.stderr)
        for name, value in post_ac.figures(path).items():
            print(f"{name}_{network} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(measure.run_post("post_tcoil", main))
