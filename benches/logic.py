#!/usr/bin/env python3
"""Clovane control logic bench."""
import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

from clovane.bench import BenchError, emit, run_bench

RTL = Path("rtl/clovane_ctrl.sv")
TESTBENCH = [Path("rtl/tb/clovane_ctrl_model.sv"), Path("rtl/tb/clovane_ctrl_tb.sv")]
FIGURES = ("failures", "vectors", "reset_unknowns", "reset_vectors")
DONE = "logic: done"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


def parse(text):
    """Counts that the testbench printed, one `name = N` line each, after its last line."""
    values = {}
    lines = text.splitlines()
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    if DONE not in (line.strip() for line in lines):
        raise BenchError(f"the testbench did not reach its end ({DONE!r} missing)")
    return values


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log):
    proc = subprocess.run(command, capture_output=True, text=True)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {proc.returncode}; see {log}")
    return proc.stdout


def simulate(folder, rtl):
    """Compile the decode with its model and testbench, run it, and return the counts."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [rtl, *TESTBENCH]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    print(f"logic: compiling {rtl.resolve()} with its model and testbench", flush=True)
    image = folder / "clovane_ctrl_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
        folder / "iverilog.log")

    print(f"logic: running the testbench in {folder}", flush=True)
    output = run([tool("vvp"), "-n", str(image)], folder / "vvp.log")
    for line in output.splitlines():
        if not FIGURE_LINE.match(line):
            print(line, flush=True)
    return parse(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="decode source (default: %(default)s)")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or run through signoff")
    emit(simulate(Path(folder), args.rtl))


if __name__ == "__main__":
    run_bench("logic", main)
