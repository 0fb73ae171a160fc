#!/usr/bin/env python3
"""Logic bench: the offset search testbench and reset test in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
# testbench module and the figure that it prints
BENCHES = [("offset_search_tb", "failures"), ("offset_search_reset_tb", "reset_unknowns")]


class BenchError(Exception):
    pass


def design_sources():
    sources = sorted(path for path in RTL.glob("*.sv") if not path.stem.endswith("_tb"))
    if not sources:
        raise BenchError(f"no design sources in {RTL}")
    return sources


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


def compile_bench(top, folder):
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    sources = [RTL / f"{top}.sv", *design_sources()]
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program),
               *(str(path.relative_to(ROOT)) for path in sources)]
    print(f"run_logic: compiling {top}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is missing ({error})") from error

    # keep the compiler's messages beside the run
    messages = result.stdout + result.stderr
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + messages)
    sys.stderr.write(messages)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on {top} with exit code {result.returncode}")
    return program


def run_bench(top, program, folder):
    log_path = folder / f"{top}.log"
    print(f"run_logic: running {top}", file=sys.stderr, flush=True)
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
        raise BenchError(f"vvp exited with code {code} on {top}; see {log_path}")
    return log_path.read_text()


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, name in BENCHES:
            program = compile_bench(top, folder)
            figures[name] = parse_figure(run_bench(top, program, folder), name, top)
    except BenchError as error:
        print(f"run_logic: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
