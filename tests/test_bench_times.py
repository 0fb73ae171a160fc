"""Tests of the bench time table, on run folders with known file times."""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def write(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (1000.0 + seconds, 1000.0 + seconds))


def test_deck_run_and_three_deck_command(tmp_path):
    write(tmp_path / "noise" / "tt" / "run.sp", 0)
    write(tmp_path / "noise" / "tt" / "run.log", 12)
    command = tmp_path / "burst" / "tt"
    write(command / "command.log.cmd", 0)
    for deck, end in (("burst", 300), ("burst_ends", 420), ("burst_sleep", 60)):
        write(command / f"{deck}.run.sp", 1)
        write(command / f"{deck}.log", end)
    write(command / "command.log", 425)

    times = bench_times.bench_times(tmp_path)

    assert times["noise"] == [(12, 12)]
    assert times["burst"] == [(425, 299 + 419 + 59)]


def test_command_without_decks_counts_its_wall_time(tmp_path):
    write(tmp_path / "flow" / "tt" / "command.log.cmd", 0)
    write(tmp_path / "flow" / "tt" / "command.log", 90)
    assert bench_times.bench_times(tmp_path) == {"flow": [(90, 90)]}


def test_deck_without_log_fails(tmp_path):
    write(tmp_path / "ac" / "tt" / "run.sp", 0)
    write(tmp_path / "ac" / "tt" / "ac.txt", 3)
    with pytest.raises(ValueError, match="no log"):
        bench_times.bench_times(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no bench run"):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path / "missing")]) == 1
