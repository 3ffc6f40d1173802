"""Sequencer flow: OpenROAD from RTL to the routed layout, then slack at the slow and fast corners and violations."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "anaphix" / "base"
LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCKS = ("q16", "sclk")
CHECKS = {"setup": "max", "hold": "min"}
LAYOUT_KEYS = {"die_um": 2, "cells": 1, "registers": 1, "antenna_nets": 1}
ELECTRICAL = re.compile(r"^max (slew|fanout|cap) violation count (\d+)\s*$", re.MULTILINE)

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
POINT = {
    "start": re.compile(r"^Startpoint: (\S+)", re.MULTILINE),
    "end": re.compile(r"^Endpoint: (\S+)", re.MULTILINE),
    "group": re.compile(r"^Path Group: (\S.*?)\s*$", re.MULTILINE),
    "kind": re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE),
}


class FlowError(Exception):
    """A flow step failed, or one of its reports is missing or can't be read."""


@dataclass
class TimingPath:
    group: str
    start: str
    end: str
    slack: float


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise FlowError(f"{path} is missing") from None


def read_paths(path, kind):
    """The paths of an OpenSTA report_checks report of path type kind (max or min). The report must hold a path
    of every clock."""
    text = read_text(path)
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip() or len(blocks) < 2:
        raise FlowError(f"{path} holds no timing path")
    paths = []
    for block in blocks[1:]:
        fields = {name: pattern.findall(block) for name, pattern in POINT.items()}
        slacks = SLACK.findall(block)
        if any(len(found) != 1 for found in fields.values()) or len(slacks) != 1:
            start = fields["start"][0] if fields["start"] else "an unnamed start"
            raise FlowError(f"{path}: the path from {start} can't be read")
        if fields["kind"][0] != kind:
            raise FlowError(f"{path}: a path of type {fields['kind'][0]} where {kind} was asked for")
        text_slack, verdict = slacks[0]
        if text_slack.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"{path}: slack {text_slack} marked {verdict}")
        paths.append(TimingPath(fields["group"][0], fields["start"][0], fields["end"][0], float(text_slack)))
    missing = set(CLOCKS) - {timing_path.group for timing_path in paths}
    if missing:
        raise FlowError(f"{path} has no path of {', '.join(sorted(missing))}")
    return paths


def read_drc(path):
    """Violations in a detailed router's DRC report. The router leaves the report empty when there are none."""
    count, boxes = 0, 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif line[0] in " \t" and count:
            boxes += line.strip().startswith("bbox = ")
        else:
            raise FlowError(f"{path}, line {number}: {line.strip()!r} is no violation")
    if boxes != count:
        raise FlowError(f"{path}: {count} violations with {boxes} boxes")
    return count


def read_layout(path):
    """Die size in um, cell and register counts and nets with antenna violations, from layout.tcl's summary."""
    found = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] not in LAYOUT_KEYS or words[0] in found or len(words) != 1 + LAYOUT_KEYS[words[0]]:
            raise FlowError(f"{path}: {line.strip()!r} can't be read")
        try:
            found[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise FlowError(f"{path}: {line.strip()!r} can't be read") from None
    if set(found) != set(LAYOUT_KEYS):
        raise FlowError(f"{path} lacks {', '.join(sorted(set(LAYOUT_KEYS) - set(found)))}")
    return found


def read_electrical(path):
    """Slew, fanout and capacitance violations from the flow's own final report."""
    found = {}
    for limit, count in ELECTRICAL.findall(read_text(path)):
        if limit in found:
            raise FlowError(f"{path} gives the {limit} count twice")
        found[limit] = int(count)
    if set(found) != {"slew", "fanout", "cap"}:
        raise FlowError(f"{path} lacks a slew, fanout or capacitance count")
    return found


def worst(paths):
    """The path with the least slack, from {corner: [TimingPath]}, as (corner, path)."""
    return min(((corner, timing_path) for corner, found in paths.items() for timing_path in found),
               key=lambda pair: pair[1].slack)


def run(command, log, **environment):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env={**os.environ, **environment})
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} stopped with exit code {done.returncode}; see {log}")


def flow(rtl, work):
    """Run the flow into work and return (results, reports) folders."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"ANAPHIX_RTL={rtl}", "NUM_CORES=1", "finish"], work / "flow.log")
    return work / "results" / STAGE, work / "reports" / STAGE


def judge(results, reports, work):
    """Timing at each corner, one corner a session, and the layout's summary."""
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for needed in (odb, spef):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")

    paths = {check: {} for check in CHECKS}
    for corner, library in CORNERS.items():
        folder = work / "timing" / corner
        folder.mkdir(parents=True, exist_ok=True)
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "timing.tcl")], folder / "timing.log",
            TIMING_LIBERTY=str(liberty / library), TIMING_ODB=str(odb), TIMING_SPEF=str(spef),
            TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_OUT=str(folder))
        for check, kind in CHECKS.items():
            paths[check][corner] = read_paths(folder / f"{check}.rpt", kind)

    folder = work / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "layout.tcl")], folder / "layout.log",
        LAYOUT_LIBERTY=str(liberty / TYPICAL), LAYOUT_ODB=str(odb), LAYOUT_OUT=str(folder))
    layout = read_layout(folder / "layout.txt")
    electrical = read_electrical(reports / "6_finish.rpt")
    drc = read_drc(reports / "5_route_drc.rpt")
    return paths, layout, electrical, drc


def report(paths, layout, electrical, drc):
    print(f"setup_slack_ns = {worst(paths['setup'])[1].slack:.3f}")
    print(f"hold_slack_ns = {worst(paths['hold'])[1].slack:.3f}")
    antennas = int(layout["antenna_nets"][0])
    print(f"violations = {drc + antennas}")
    for corner in CORNERS:
        for check in CHECKS:
            for timing_path in sorted(paths[check][corner], key=lambda found: found.slack):
                print(f"{corner} {check}, {timing_path.group}: {timing_path.slack:.3f} ns "
                      f"from {timing_path.start} to {timing_path.end}")
    width, height = layout["die_um"]
    print(f"routing: {drc} DRC violations after detailed routing, {antennas} nets with antenna violations")
    print(f"layout: {int(layout['cells'][0])} cells, {int(layout['registers'][0])} of them registers, "
          f"die {width:.2f} x {height:.2f} um")
    print(f"flow's final report: {electrical['slew']} slew, {electrical['cap']} capacitance and "
          f"{electrical['fanout']} fanout violations")


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime, own.ru_stime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=Path(os.environ.get("ANAPHIX_RTL", ROOT / "rtl")),
                        help="folder of sequencer.sv and legality.svh (default: $ANAPHIX_RTL or rtl)")
    parser.add_argument("--work", type=Path, help="build folder (default: $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--picture", type=Path, help="also draw the routed layout into this PNG")
    arguments = parser.parse_args()
    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ
                              else ROOT / "build" / "flow")
    rtl, work = arguments.rtl.resolve(), work.resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise FlowError(f"{name} is not set")
    if not (rtl / "sequencer.sv").is_file():
        raise FlowError(f"{rtl / 'sequencer.sv'} is missing")

    results, reports = flow(rtl, work)
    report(*judge(results, reports, work))
    if arguments.picture:
        run([sys.executable, str(ROOT / "layout" / "picture.py"), str(results / "6_final.gds"),
             str(arguments.picture.resolve()), "700"], work / "picture.log")

    user, system = cpu_seconds()
    print(f"CPU time: {user + system:.1f} s for the whole run (user {user:.1f} s, sys {system:.1f} s)")
    print(f"build folder: {work}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
