#!/usr/bin/env python3
"""Logic bench: the offset search testbench on the RTL and on the synthesised cells, and the reset test, in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
FLOW = ROOT / "flow" / "run.sh"
NETLIST = pathlib.Path("results/sky130hd/offset_search/base/1_2_yosys.v")
KIT_MODELS = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
# Each flop and latch of the kit's models switches 1 ns after its clock or reset edge, near the slow
# corner's clock-to-Q, while the gates switch at once.
CLOCK_TO_Q = "#1"
# testbench module, the view that it runs on, and the figure that it prints
RUNS = [("offset_search_tb", "rtl", "failures"), ("offset_search_tb", "cells", "failures"),
        ("offset_search_reset_tb", "rtl", "reset_unknowns")]
VIEWS = {"rtl": "the RTL", "cells": "the synthesised kit cells with clock-to-Q delays"}


class BenchError(Exception):
    pass


def design_sources():
    sources = sorted(path for path in RTL.glob("*.sv") if not path.stem.endswith("_tb"))
    if not sources:
        raise BenchError(f"no design sources in {RTL}")
    return sources


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = [pathlib.Path(pdk) / KIT_MODELS / name for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return models


def parse_figure(text, name, top):
    """The count printed once as 'NAME = N' by a run that reached its last line."""
    lines = text.splitlines()
    if f"{top} finished" not in (line.strip() for line in lines):
        raise BenchError(f"{top} did not reach its end")
    found = [line.strip() for line in lines if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} lines of {name}, expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise BenchError(f"unparsed line from {top}: {found[0]!r}")
    return int(match.group(1))


def synthesise(folder):
    """The search logic as kit cells, synthesised by the flow from the RTL of this tree."""
    out = folder / "synth"
    log_path = folder / "synth.log"
    print(f"run_logic: synthesising into {out}", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        try:
            code = subprocess.run(["bash", str(FLOW), str(out), "synth"], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        except FileNotFoundError as error:
            raise BenchError(f"bash is missing ({error})") from error
    netlist = out / NETLIST
    if code != 0 or not netlist.is_file():
        raise BenchError(f"synthesis failed with exit code {code}; see {log_path}")
    return netlist


def compile_bench(top, view, folder, netlist=None):
    program = folder / f"{top}.{view}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
    if view == "rtl":
        sources = [RTL / f"{top}.sv", *design_sources()]
    elif view == "cells":
        if netlist is None:
            raise BenchError(f"no netlist for the {view} run of {top}")
        command += ["-DFUNCTIONAL", f"-DUNIT_DELAY={CLOCK_TO_Q}"]
        sources = [RTL / f"{top}.sv", netlist, *kit_models()]
    else:
        raise BenchError(f"unknown view '{view}'")
    command += [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path) for path in sources]
    print(f"run_logic: compiling {top} on {VIEWS[view]}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is missing ({error})") from error

    # keep the compiler's messages beside the run
    messages = result.stdout + result.stderr
    (folder / f"{top}.{view}.compile.log").write_text(" ".join(command) + "\n" + messages)
    sys.stderr.write(messages)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on {top} ({view}) with exit code {result.returncode}")
    return program


def run_bench(top, view, program, folder):
    log_path = folder / f"{top}.{view}.log"
    print(f"run_logic: running {top} on {VIEWS[view]}", file=sys.stderr, flush=True)
    try:
        process = subprocess.Popen(["vvp", "-n", program.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is missing ({error})") from error

    # echo the run as it goes
    with open(log_path, "w") as log:
        for line in process.stdout:
            log.write(line)
            sys.stderr.write(line)
            sys.stderr.flush()
    code = process.wait()
    if code != 0:
        raise BenchError(f"vvp exited with code {code} on {top} ({view}); see {log_path}")
    return log_path.read_text()


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        netlist = synthesise(folder) if any(view == "cells" for _, view, _ in RUNS) else None
        for top, view, name in RUNS:
            program = compile_bench(top, view, folder, netlist)
            count = parse_figure(run_bench(top, view, program, folder), name, top)
            print(f"run_logic: {top} on {VIEWS[view]} gives {name} {count}", file=sys.stderr, flush=True)
            figures.append((name, count))
    except BenchError as error:
        print(f"run_logic: error: {error}", file=sys.stderr)
        return 1

    # one line for each run, each judged on its own
    for name, count in figures:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
