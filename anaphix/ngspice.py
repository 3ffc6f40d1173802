"""Runs the decks of the command benches in the folder that signoff gives them."""

import os
import re
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^[ \t]*(error|fatal)\b(?![ \t]*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|could not find|meas.*failed|syntax error|"
                    r"non-increasing pwl",
                    re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)


class SimulationError(Exception):
    """ngspice stopped, or reported an error or a failed measure. log holds the run's log where there was one."""

    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log


def signoff_files():
    """The corner's header and the bench's cells, as signoff passes them to a command."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def deck(title, body, includes=()):
    """A deck that loads the corner, the cells and any level above them."""
    header, netlist, _ = signoff_files()
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *(f".include {path}" for path in includes)]
    return "\n".join(lines + [body.strip(), ".end", ""])


# The divider's first stage loads the ring in several benches, as in the circuit. Its subcircuits come from their
# own files, because a drawn divider reaches a bench as one flat netlist.
FIRST_STAGE = ("spice/gates.spice", "spice/divider_toggle.spice")


def first_stage(root=None):
    """The files that define the divider's toggle stage and the shared gates, for a deck's includes."""
    root = Path.cwd() if root is None else Path(root)
    found = [root / name for name in FIRST_STAGE]
    for path in found:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return found


def run(text, name):
    """Run one deck in the bench's folder and return its log. Any error raises SimulationError."""
    _, _, folder = signoff_files()
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() if found else ""
        reason = reason or f"exit code {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {folder / (name + '.log')}", log)
    return log


def values(log, names):
    """The last printed value of each name; a name that was never printed raises SimulationError."""
    found = {match[1].lower(): match[2] for match in VALUE.finditer(log)}
    result = {}
    for name in names:
        try:
            result[name] = float(found[name.lower()])
        except (KeyError, ValueError):
            raise SimulationError(f"no number printed for {name}") from None
    return result
