"""Logic bench: the sequencer's self-checking testbench and its reset test, compiled and run with Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = [RTL / "sequencer.sv"]

# bench file, and the figure that it prints and that we pass on
BENCHES = {
    "sequencer_tb": ("failures", RTL / "bench" / "sequencer_tb.sv"),
    "sequencer_reset_tb": ("reset_unknowns", RTL / "bench" / "sequencer_reset_tb.sv"),
}


class LogicError(Exception):
    """A tool is missing, a bench did not compile or run, or its figure is missing."""


def figure(text, name):
    """The count that a bench printed as 'name = N', on a line of its own, exactly once."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines give {name}, expected one")
    found = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise LogicError(f"no count in {lines[0].strip()!r}")
    return int(found[1])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def step(command, folder, log):
    """Run one command in folder, keep its output in log, and raise LogicError unless it exits with 0."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}; see {folder / log}")
    return output


def run_bench(name, folder):
    """Compile and run one bench, and return the figure that it printed."""
    wanted, source = BENCHES[name]
    compiled = folder / f"{name}.vvp"
    step([tool("iverilog"), "-g2012", "-I", str(RTL), "-o", str(compiled), *map(str, DESIGN), str(source)],
         folder, f"{name}.compile.log")
    output = step([tool("vvp"), "-n", str(compiled)], folder, f"{name}.log")
    return wanted, figure(output, wanted)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    results = [run_bench(name, folder) for name in BENCHES]
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
