"""Datasheet tables and plots from a sign-off run: python3 -m anaphix.datasheet --run RUN --label LABEL"""

import argparse
import csv
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import codes, frequency, waveform

TOOL = "python3 -m anaphix.datasheet (make datasheet)"
PHASES = (("lt", "PhiT"), ("ltb", "PhiTB"), ("ld", "PhiD"), ("ldb", "PhiDB"))
PHASE_RUNS = ((350e6, 1.2), (30e6, 1.2))
TARGETS_MHZ = (30, 40, 50, 60, 75, 90, 100, 125, 150, 200, 250, 300, 350)
GAP_VT = 0.7
SINGULAR = {"cycles": "cycle"}
PIXELS = (8, 5)
DPI = 100

# sources that the values can't tell
MODEL_FIGURES = {
    "frequency.model_error_pct": "model against the transistors: {netlist}",
    "frequency.period_jitter_ps": "model, estimate from .noise",
    "trim.trim_step_max": "model fitted to the transistors: {netlist}",
}
BENCH_SOURCES = {"logic": "RTL in Icarus", "flow": "routed layout (OpenROAD)"}
# drawn blocks with configurations of their own beside the output stage's, whose runs sit beside the main one
DRAWN_ALONE = ("ring_oscillator", "divider")

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = ["code", "ratio", "frequency_mhz", *(f"gap{code}_ps" for code in codes.GAP_CODES), "jitter_ps"]
SETTING = re.compile(r"^([A-Za-z_]+)=(\S+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class DatasheetError(Exception):
    """An input of the datasheet that is missing, garbled or does not fit the configuration."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    own: bool
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Condition:
    corner: str
    settings: dict
    sample: int | None

    @property
    def folder(self):
        parts = [self.corner, *(f"{key}_{value}" for key, value in self.settings.items())]
        if self.sample is not None:
            parts.append(f"sample_{self.sample}")
        return "_".join(parts)


# configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def _row(table, own, path):
    name = table.get("name")
    if not name or "figure" not in table:
        raise DatasheetError(f"{path}: a [[spec]] row without a name or a figure")
    if "min" not in table and "max" not in table:
        raise DatasheetError(f"{path}: row {name} has neither min nor max")
    return Row(name, table.get("about", name), table["figure"], table.get("min"), table.get("max"),
               table.get("unit", ""), bool(table.get("stretch", False)), own, int(table.get("samples", 0)))


def read_config(path, root="."):
    """Rows of a sign-off configuration, the included (locked) files' first, and its corners' names."""
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows, corners = [], []
    for include in includes:
        included = read_toml(Path(root) / include)
        rows += [_row(table, False, include) for table in included.get("spec", [])]
        corners += [corner["name"] for corner in included.get("corner", [])]
    rows += [_row(table, True, path) for table in config.get("spec", [])]
    corners += [corner["name"] for corner in config.get("corner", [])]
    names = [row.name for row in rows]
    if doubled := sorted({name for name in names if names.count(name) > 1}):
        raise DatasheetError(f"{path}: rows named twice: {', '.join(doubled)}")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    return {row.name: row for row in rows}, corners


# sign-off values

def read_values(path, rows):
    """Every line of a run's spec/values.csv, checked against the configuration's rows."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the run left no values")
    with open(path, newline="") as source:
        lines = list(csv.reader(source))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(VALUE_COLUMNS)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r} where row {name} has {rows[name].unit!r}")
        if not where.strip():
            raise DatasheetError(f"{path}:{number}: no corner or condition")
        found.append(Value(name, where, value, unit, netlist, number))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def margin(row, value):
    """Distance from value to the nearest limit of the row, negative where the limit is missed."""
    distances = []
    if row.high is not None:
        distances.append(row.high - value)
    if row.low is not None:
        distances.append(value - row.low)
    return min(distances)


def worst(row, values):
    """The value of the row with the least margin, and every value that shares it. A tie goes to the first in
    the file."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values")
    least = min(margin(row, value.value) for value in values)
    tied = [value for value in values if margin(row, value.value) == least]
    return tied[0], tied


def parse_where(where, corners):
    """'slow fout=350000000.0 gap_code=0 temp=0 vt=0.7 sample 27' as a corner, settings and a sample."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"condition {where!r} does not start with a corner ({', '.join(corners)})")
    settings, sample, rest = {}, None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif match := SETTING.match(word):
            settings[match[1]] = match[2]
        else:
            raise DatasheetError(f"condition {where!r}: can't read {word!r}")
    return Condition(words[0], settings, sample)


def parse_folder(name, corners):
    """A run folder's name, such as tt_fout_350000000.0_gap_code_3_vt_0.7, as a condition."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            break
    else:
        return None
    settings, sample, key = {}, None, []
    for word in name[len(corner) + 1:].split("_") if name != corner else []:
        try:
            float(word)
        except ValueError:
            key.append(word)
            continue
        if not key:
            return None
        if key == ["sample"]:
            sample = int(word)
        else:
            settings["_".join(key)] = word
        key = []
    return None if key else Condition(corner, settings, sample)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:.2g}"


def quantity(value, unit):
    text = number(value)
    return f"{text} {SINGULAR.get(unit, unit) if text == '1' else unit}".strip()


def limit_text(row):
    def text(limit):
        return f"{limit:g} {row.unit}".strip()

    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {text(row.high)}"
    if row.high is not None:
        return text(row.high) if row.high == 0 else f"{text(row.high)} or less"
    return f"{text(row.low)} or more"


def describe(condition):
    """Settings in words: 350 MHz, gap code 0, 0 C, vt 0.7 V, sample 27."""
    words = []
    for key, text in condition.settings.items():
        value = float(text)
        if key == "fout":
            words.append(f"{value / 1e6:g} MHz")
        elif key == "temp":
            words.append(f"{value:g} C")
        elif key in ("vt", "vdd"):
            words.append(f"{key} {value:g} V")
        elif key == "gap_code":
            words.append(f"gap code {value:g}")
        elif key == "ratio":
            words.append(f"/{value:g}")
        else:
            words.append(f"{key} {text}")
    if condition.sample is not None:
        words.append(f"sample {condition.sample}")
    return ", ".join(words)


# where a figure comes from

class Sources:
    """Whether a run simulated the model, schematics or an extracted layout. A schematic run contains an
    extracted block where the run's netlists/ holds its extraction, and the sequencer where its deck has d_cosim."""

    def __init__(self, run, corners):
        self.run = Path(run)
        self.corners = corners
        folder = self.run / "netlists"
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder; the run left no netlists")
        self.drawn = {path.name.removesuffix(".spice") for path in folder.glob("*.spice")
                      if not path.name.endswith(".schematic.spice")}
        self.folders = {}

    @staticmethod
    def fixed(row):
        """The source of a model or logic row, which its values need not tell."""
        return MODEL_FIGURES.get(row.figure, BENCH_SOURCES.get(row.bench))

    def of(self, row, value):
        fixed = self.fixed(row)
        if fixed and "{netlist}" not in fixed:
            return fixed
        if value.netlist == "layout":
            return "extracted layout"
        # a command bench's cells as the configuration gives them: its folder tells which are extracted
        if value.netlist not in ("schematic", "configured"):
            raise DatasheetError(f"values.csv:{value.line}: netlist {value.netlist!r} is neither schematic, "
                                 "configured nor layout")
        netlist = self.folder(row.bench, parse_where(value.where, self.corners).folder)
        return fixed.format(netlist=netlist) if fixed else netlist

    def folder(self, bench, name):
        folder = self.run / "spec" / bench / name
        if folder not in self.folders:
            cells = folder / "cells.spice"
            if not cells.is_file():
                raise DatasheetError(f"{cells}: no such file, so the run's netlists are unknown")
            defined = set(SUBCIRCUIT.findall(cells.read_text(errors="replace")))
            parts = ["schematic"] + [f"extracted {cell.replace('_', ' ')}" for cell in sorted(self.drawn & defined)]
            if any("d_cosim" in deck.read_text(errors="replace") for deck in folder.glob("*.sp")):
                parts.append("sequencer RTL")
            self.folders[folder] = ", ".join(parts)
        return self.folders[folder]


# inputs of the plots and code tables

def read_codes(path):
    """Ring frequency in MHz at every code, from a frequency run's codes.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the frequency bench left no code table")
    with open(path, newline="") as source:
        lines = list(csv.reader(source))
    if not lines or lines[0] != ["code", "ring_mhz"]:
        raise DatasheetError(f"{path}: the header is not code,ring_mhz")
    ring = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            code, mhz = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}:{number}: can't read {','.join(fields)!r}") from None
        if len(fields) != 2 or code not in codes.CODES or code in ring or not mhz > 0:
            raise DatasheetError(f"{path}:{number}: {','.join(fields)!r} is not a new code with a frequency")
        ring[code] = mhz
    if missing := [code for code in codes.CODES if code not in ring]:
        raise DatasheetError(f"{path}: no frequency for codes {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    return [ring[code] for code in codes.CODES]


def read_model(path):
    """A model table (doc/model/CORNER.csv): its first line, and per (code, ratio) the frequency, gaps and
    jitter."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such model table")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line is not the generator's comment")
    lines = list(csv.reader(text[1:]))
    if not lines or lines[0] != MODEL_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(MODEL_COLUMNS)}")
    table = {}
    for number, fields in enumerate(lines[1:], 3):
        if len(fields) != len(MODEL_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(MODEL_COLUMNS)}")
        try:
            key = int(fields[0]), int(fields[1])
            entry = dict(zip(MODEL_COLUMNS[2:], map(float, fields[2:])))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {','.join(fields)!r}") from None
        if key[0] not in codes.CODES or key[1] not in codes.RATIOS or key in table:
            raise DatasheetError(f"{path}:{number}: code {key[0]} at /{key[1]} is not a new setting")
        if not all(math.isfinite(figure) for figure in entry.values()):
            raise DatasheetError(f"{path}:{number}: a figure is not finite")
        table[key] = entry
    if len(table) != len(codes.CODES) * len(codes.RATIOS):
        raise DatasheetError(f"{path}: {len(table)} settings where every code at every ratio makes "
                             f"{len(codes.CODES) * len(codes.RATIOS)}")
    return text[0].lstrip("# ").strip(), table


def read_figures(path, names):
    """Figures that a post script printed as 'name = number', None where it printed 'none'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise DatasheetError(f"{path}:{number}: {match[1]} printed twice")
        if match[2] == "none":
            found[match[1]] = None
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match[1]} = {match[2]!r} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def nearest_setting(ring_mhz, target):
    """Code and ratio whose output frequency is nearest target (relative), the smaller ratio on a tie."""
    return min(((code, ratio) for ratio in codes.RATIOS for code in codes.CODES),
               key=lambda setting: (abs(ring_mhz[setting[0]] / setting[1] / target - 1), setting[1], setting[0]))


def output_runs(run, corners):
    """Run folders of the outputs bench by condition."""
    folder = Path(run) / "spec" / "outputs"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; the run has no outputs bench")
    found = {}
    for path in sorted(folder.iterdir()):
        condition = parse_folder(path.name, corners) if path.is_dir() else None
        if condition is not None:
            found[path] = condition
    if not found:
        raise DatasheetError(f"{folder}: no run folders")
    return found


def phase_run(runs, corner, fout, vt):
    """The plain run (no gap code, temperature or sample) at corner and fout whose vt is nearest."""
    plain = [(path, condition) for path, condition in runs.items()
             if condition.corner == corner and condition.sample is None and set(condition.settings) == {"fout", "vt"}
             and float(condition.settings["fout"]) == fout]
    if not plain:
        raise DatasheetError(f"outputs: no run at {corner} and {fout / 1e6:g} MHz")
    return min(plain, key=lambda item: abs(float(item[1].settings["vt"]) - vt))


def gap_runs(runs, corners, vt=GAP_VT):
    """gap_min_ps, overlap_ps and pulse_errors of the runs at vt with a gap code (0 where none is set), by corner,
    fout and gap code. Runs with another temperature or a mismatch sample stay out."""
    found = {}
    for path, condition in runs.items():
        keys = set(condition.settings) - {"gap_code", "ratio"}
        if condition.sample is not None or keys != {"fout", "vt"} or float(condition.settings["vt"]) != vt:
            continue
        gap_code = int(float(condition.settings.get("gap_code", 0)))
        fout = float(condition.settings["fout"])
        figures = read_figures(path / "post.log", ("gap_min_ps", "overlap_ps", "pulse_errors"))
        found[condition.corner, fout, gap_code] = figures | {"folder": path.name}
    if missing := [corner for corner in corners if not any(key[0] == corner for key in found)]:
        raise DatasheetError(f"outputs: no gap runs at vt {vt:g} V at {', '.join(missing)}")
    return found


# writing

def header(label):
    return f".. generated by {TOOL} from the {label}; do not edit\n\n"


def list_table(title, columns, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for cells in [columns, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


def row_table(rows, values, sources, corners, title):
    """One line per row: limit, worst, margin, corner, condition and source."""
    lines = []
    for row in rows:
        name = f"{row.about} ({row.name}{', a stretch row that gates nothing' if row.stretch else ''})"
        measured = values.get(row.name, [])
        if not measured:
            lines.append([name, limit_text(row), "not measured in this run", "", "", "",
                          (sources.fixed(row) or "").split(":")[0]])
            continue
        first, tied = worst(row, measured)
        left = margin(row, first.value)
        where = parse_where(first.where, corners)
        if len(tied) == len(measured) and len(measured) > 1:
            corner = ", ".join(dict.fromkeys(parse_where(value.where, corners).corner for value in tied))
            condition = f"all {len(measured)} runs alike"
        else:
            corner = where.corner
            condition = describe(where)
            if len(tied) > 1:
                more = f"{len(tied) - 1} more at the same value"
                condition = f"{condition}, and {more}" if condition else f"this and {more}"
        found = ", ".join(dict.fromkeys(sources.of(row, value) for value in measured))
        margin_text = quantity(left, row.unit) if left >= 0 else f"**missed by {quantity(-left, row.unit)}**"
        lines.append([name, limit_text(row), quantity(first.value, row.unit), margin_text,
                      corner, condition, found])
    columns = ["Row", "Limit", "Worst", "Margin", "Corner", "Condition", "Source"]
    return list_table(title, columns, lines, widths=[30, 12, 9, 11, 9, 17, 12])


def ring_table(ring, model, source, label):
    """Ring frequency at every fourth code and the last, transistors beside the model, at each corner."""
    shown = sorted({*range(0, len(codes.CODES), 4), codes.CODES[-1]})
    columns = ["Code"]
    for corner in ring:
        columns += [f"{corner}, transistors (MHz)"] + ([f"{corner}, model (MHz)"] if model else [])
    lines = []
    for code in shown:
        cells = [str(code)]
        for corner, mhz in ring.items():
            cells.append(f"{mhz[code]:.1f}")
            if model:
                cells.append(f"{model[corner][1][code, 2]['frequency_mhz'] * 2:.1f}")
        lines.append(cells)
    return list_table(f"Ring frequency at every fourth code, transistors from the frequency bench ({source}) of the "
                      f"{label}", columns, lines)


def code_table(corner, ring, model, targets, source, label):
    """For each target output frequency, the nearest code and ratio by the transistor runs, with the model's
    frequency, shortest gap and jitter at that setting."""
    columns = ["Target (MHz)", "Code", "Ratio", "Transistors (MHz)"]
    if model:
        columns += ["Model (MHz)", "Model error", "Gap code 0, model (ps)", "Jitter, model (ps rms)"]
    lines = []
    for target in targets:
        code, ratio = nearest_setting(ring, target)
        transistors = ring[code] / ratio
        cells = [f"{target:g}", str(code), f"/{ratio}", f"{transistors:.2f}"]
        if model:
            entry = model[1][code, ratio]
            error = round(100 * (entry["frequency_mhz"] / transistors - 1), 2) + 0.0
            cells += [f"{entry['frequency_mhz']:.2f}", f"{error:+.2f} %", f"{entry['gap0_ps']:.0f}",
                      f"{entry['jitter_ps']:.3f}"]
        lines.append(cells)
    return list_table(f"Settings nearest each target at {corner}, transistors from the frequency bench ({source}) of "
                      f"the {label}", columns, lines)


def figure_text(image, alt, caption):
    return f".. figure:: {image}\n   :alt: {alt}\n\n   {caption}\n"


def start_matplotlib():
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="anaphix-mpl-"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, label):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by {TOOL} from the {label}"})


def plot_frequency(ring, model, path, label):
    plt = start_matplotlib()
    figure, (left, right) = plt.subplots(1, 2, figsize=PIXELS)
    colours = {corner: f"C{index}" for index, corner in enumerate(ring)}
    for corner, mhz in ring.items():
        left.plot(list(codes.CODES), mhz, color=colours[corner], label=f"{corner}, transistors")
        if model:
            left.plot(list(codes.CODES), [model[corner][1][code, 2]["frequency_mhz"] * 2 for code in codes.CODES],
                      linestyle="none", marker=".", markersize=3, color=colours[corner], label=f"{corner}, model")
        for ratio in codes.RATIOS:
            right.plot(list(codes.CODES), [f / ratio for f in mhz], color=colours[corner],
                       label=corner if ratio == codes.RATIOS[0] else None)
    for level in (frequency.LOW_BAND, frequency.HIGH_BAND):
        right.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    right.set_yscale("log")
    left.set_title("Ring", fontsize=10)
    right.set_title("Output at /2, /4, /8 and /16", fontsize=10)
    for axis in (left, right):
        axis.set_xlabel("ring code")
        axis.set_ylabel("frequency (MHz)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    save(figure, path, label)
    plt.close(figure)


def stretches(points):
    """Points split where the gap code skips, so a line joins neighbouring codes only."""
    found = []
    for point in points:
        if found and point[0] == found[-1][-1][0] + 1:
            found[-1].append(point)
        else:
            found.append([point])
    return found


def plot_gaps(gaps, corners, path, label):
    plt = start_matplotlib()
    figure, axis = plt.subplots(figsize=PIXELS)
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    styles = ("o-", "s--", "^:", "v-.")
    for index, fout in enumerate(sorted({key[1] for key in gaps}, reverse=True)):
        for corner in corners:
            points = sorted((gap_code, figures["gap_min_ps"]) for (where, at, gap_code), figures in gaps.items()
                            if where == corner and at == fout and figures["gap_min_ps"] is not None)
            for number, stretch in enumerate(stretches(points)):
                axis.plot(*zip(*stretch), styles[index % len(styles)], color=colours[corner],
                          label=f"{corner}, {fout / 1e6:g} MHz" if number == 0 else None)
    for (corner, fout, gap_code), figures in gaps.items():
        if figures["gap_min_ps"] is not None and figures["overlap_ps"]:
            axis.plot(gap_code, figures["gap_min_ps"], "x", color="black", markersize=10)
        elif figures["gap_min_ps"] is not None and figures["pulse_errors"]:
            axis.plot(gap_code, figures["gap_min_ps"], "o", color="black", markersize=11, fillstyle="none")
    axis.set_yscale("log")
    axis.set_xlabel("gap code")
    axis.set_ylabel("shortest gap at 10 % of vt (ps)")
    axis.set_title(f"Gap at the loads, vt {GAP_VT:g} V", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, path, label)
    plt.close(figure)


def plot_phases(columns, path, title, label):
    plt = start_matplotlib()
    figure, axes = plt.subplots(len(PHASES), 1, sharex=True, figsize=PIXELS)
    time = columns["time"] * 1e9
    for axis, (name, phase) in zip(axes, PHASES):
        axis.plot(time, columns[name], linewidth=0.9)
        axis.set_ylabel(f"{phase} (V)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    axes[-1].set_xlabel("time (ns)")
    save(figure, path, label)
    plt.close(figure)


def runs_text(keys):
    """(corner, fout, gap code) keys in words: gap codes 4 and 5 at slow and 350 MHz."""
    grouped = {}
    for corner, fout, gap_code in sorted(keys):
        grouped.setdefault((corner, fout), []).append(str(gap_code))
    parts = [f"gap code{'s' if len(found) > 1 else ''} {together(found)} at {corner} and {fout / 1e6:g} MHz"
             for (corner, fout), found in grouped.items()]
    return together(parts, ", and ")


def together(words, last=" and "):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + last + words[-1]


def gap_notes(gaps):
    """Sentences on the runs that the gap plot can't show as a plain point."""
    notes = []
    if silent := [key for key, figures in gaps.items() if figures["gap_min_ps"] is None]:
        notes.append(f"No gap was printed, so no point is drawn, at {runs_text(silent)}.")
    if overlapped := [key for key, figures in gaps.items() if figures["overlap_ps"]]:
        worst = max(gaps[key]["overlap_ps"] for key in overlapped)
        notes.append(f"The phases overlapped by up to {number(worst)} ps (black cross) at {runs_text(overlapped)}.")
    if broken := [key for key, figures in gaps.items() if figures["pulse_errors"]]:
        notes.append("Some periods had not exactly one pulse per phase (circled where a gap was printed) at "
                     f"{runs_text(broken)}.")
    return " ".join(notes)


def measured_text(figures):
    words = {"gap_min_ps": "shortest gap", "edge_max_ps": "slowest 10 to 90 % edge", "skew_max_ps": "complement skew"}
    found = [f"{words[name]} {number(value)} ps" for name, value in figures.items() if value is not None]
    missing = [words[name] for name, value in figures.items() if value is None]
    text = f"The run measured: {', '.join(found)}." if found else ""
    if missing:
        text += f" It printed no {' or '.join(missing)}."
    return text.strip()


def write(path, text):
    path.write_text(text)


def stage_table(stage_run, stage_config, root, label, explicit, block="output stage"):
    """The rows of a drawn block's own configuration, or a sentence saying that the run has none."""
    values_path = Path(stage_run) / "spec" / "values.csv"
    if not Path(stage_run).is_dir() and not explicit:
        print(f"note: {stage_run} does not exist, so the {block}'s own table says it was not run", file=sys.stderr)
        return f"The {block}'s own configuration was not part of this run, so its table is not generated here.\n"
    rows, corners = read_config(stage_config, root)
    values = group(read_values(values_path, rows))
    sources = Sources(stage_run, corners)
    return row_table(rows.values(), values, sources, corners, f"Rows of the {block}'s own configuration ({label})")


def spread(values, worst):
    """The worst of values (worst is min or max), their mean and their standard deviation."""
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} samples are too few for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return worst(values), mean, sigma


def mismatch_table(values, run, corners, label, row="gap"):
    """Gap and complement skew over the mismatch samples of the gap row, the skew read from each sample's run."""
    samples = [(value, parse_where(value.where, corners)) for value in values.get(row, [])]
    samples = [(value, condition) for value, condition in samples if condition.sample is not None]
    if not samples:
        raise DatasheetError(f"row {row} has no mismatch samples in the run")
    skews = []
    for value, condition in samples:
        figures = read_figures(Path(run) / "spec" / "outputs" / condition.folder / "post.log", ("skew_max_ps",))
        if figures["skew_max_ps"] is None:
            raise DatasheetError(f"{condition.folder}: the skew was not measured")
        skews.append(figures["skew_max_ps"])
    condition = samples[0][1]
    where = describe(Condition(condition.corner, condition.settings, None))
    lines = []
    for name, found, pick in (("Gap", [value.value for value, _ in samples], min), ("Complement skew", skews, max)):
        worst, mean, sigma = spread(found, pick)
        lines.append([name, f"{worst:.1f} ps", f"{mean:.1f} ps", f"{sigma:.1f} ps"])
    title = f"Mismatch, {len(samples)} samples at {condition.corner}, {where} ({label})"
    return list_table(title, ["Figure", "Worst", "Mean", "Sigma"], lines)


def group(values):
    found = {}
    for value in values:
        found.setdefault(value.row, []).append(value)
    return found


def verdict(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the run has no report")
    try:
        found = json.loads(path.read_text()).get("verdict")
    except (json.JSONDecodeError, AttributeError):
        found = None
    if not isinstance(found, str) or not found:
        raise DatasheetError(f"{path}: no verdict")
    return found


def generate(run, label, out, config="signoff/anaphix.toml", stage_config="signoff/output_stage.toml",
             stage_run=None, model_folder=None, root=".", targets=TARGETS_MHZ):
    """Every generated file, written into out only once all of them are made, so a missing input leaves the
    files of the last generation as they were."""
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".datasheet-", dir=out.parent))
    try:
        make(run, label, work, out.name, config, stage_config, stage_run, model_folder, root, targets)
        for path in sorted(work.iterdir()):
            os.replace(path, out / path.name)
            print(f"wrote {out / path.name}")
    finally:
        shutil.rmtree(work, ignore_errors=True)


def make(run, label, out, images, config, stage_config, stage_run, model_folder, root, targets):
    explicit = stage_run is not None
    stage_run = Path(stage_run) if explicit else run.parent / "output_stage"
    top = header(label)

    # rows
    rows, corners = read_config(Path(root) / config, root)
    values = group(read_values(run / "spec" / "values.csv", rows))
    sources = Sources(run, corners)
    specified = [row for row in rows.values() if not row.own]
    own = [row for row in rows.values() if row.own]
    stage = stage_table(stage_run, Path(root) / stage_config, root, label, explicit)
    states = f"signoff's own verdict on this run: SIGNOFF {verdict(run)}"
    if explicit or stage_run.is_dir():
        states += f", and on the output stage's: SIGNOFF {verdict(stage_run)}"
    write(out / "run.rst", top + f"The tables and plots below come from the {label} ({states}).\n")
    write(out / "rows.rst", top + row_table(specified, values, sources, corners,
                                            f"Rows of the specification ({label})"))
    write(out / "own_rows.rst", top + row_table(own, values, sources, corners,
                                                f"The project's own rows ({label})"))
    write(out / "stage_rows.rst", top + stage)
    for cell in DRAWN_ALONE:
        block = cell.replace("_", " ")
        cell_run = run.parent / cell
        table = stage_table(cell_run, Path(root) / "signoff" / f"{cell}.toml", root, label, False, block)
        if cell_run.is_dir():
            table += f"\nsignoff's own verdict on the {block}'s run: SIGNOFF {verdict(cell_run)}.\n"
        write(out / f"{cell}_rows.rst", top + table)
    for row in (row for row in rows.values() if row.samples and row.bench == "outputs"):
        write(out / "mismatch.rst", top + mismatch_table(values, run, corners, label, row.name))

    # code tables
    ring = {corner: read_codes(run / "spec" / "frequency" / corner / "codes.csv") for corner in corners}
    model = None
    if model_folder is not None:
        model = {corner: read_model(Path(model_folder) / f"{corner}.csv") for corner in corners}
    ring_source = ", ".join(dict.fromkeys(sources.folder("frequency", corner) for corner in corners))
    note = ""
    if model is None:
        note = "The model's tables were not given when these tables were generated, so they have no model columns.\n\n"
        print("note: no model tables, so the code tables have no model columns", file=sys.stderr)
    write(out / "ring.rst", top + note + ring_table(ring, model, ring_source, label))
    for corner in corners:
        text = top + note + code_table(corner, ring[corner], model and model[corner], targets, ring_source, label)
        if model:
            text += f"\nThe model's table for {corner} says of itself: {model[corner][0]}.\n"
        write(out / f"codes_{corner}.rst", text)

    # plots
    plot_frequency(ring, model, out / "frequency.png", label)
    caption = (f"Ring and output frequency against the ring code at {', '.join(corners)}, from the frequency bench "
               f"({ring_source}) of the {label}.")
    if model:
        caption += " The dots are the model's ring frequency from its tables in doc/model."
    caption += (f" The dashed lines mark {frequency.LOW_BAND:g} and {frequency.HIGH_BAND:g} MHz.")
    write(out / "frequency.rst", top + figure_text(f"{images}/frequency.png", "Frequency against code", caption))

    runs = output_runs(run, corners)
    gaps = gap_runs(runs, corners)
    plot_gaps(gaps, corners, out / "gaps.png", label)
    netlists = ", ".join(dict.fromkeys(sources.folder("outputs", figures["folder"]) for figures in gaps.values()))
    caption = (f"Shortest gap against the gap code at vt {GAP_VT:g} V, from the outputs bench "
               f"({netlists}, clock from a source) of the {label}. "
               + gap_notes(gaps))
    write(out / "gaps.rst", top + figure_text(f"{images}/gaps.png", "Gap against gap code", caption.strip()))

    text = top
    for fout, vt in PHASE_RUNS:
        corner = "tt" if "tt" in corners else corners[0]
        path, condition = phase_run(runs, corner, fout, vt)
        columns = waveform.read(path / "outputs.txt", [name for name, _ in PHASES])
        figures = read_figures(path / "post.log", ("gap_min_ps", "edge_max_ps", "skew_max_ps"))
        name = f"phases_{fout / 1e6:g}mhz.png"
        title = f"{corner}, {describe(condition)}"
        plot_phases(columns, out / name, title, label)
        caption = (f"The four phases at the loads at {title}, gap code 0, from the outputs bench "
                   f"({sources.folder('outputs', path.name)}, clock from a source) of the {label}. "
                   + measured_text(figures))
        text += figure_text(f"{images}/{name}", f"Phases at {fout / 1e6:g} MHz", caption) + "\n"
    write(out / "phases.rst", text.rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split(":")[0])
    parser.add_argument("--run", required=True, help="the sign-off run's folder, such as build/signoff/anaphix")
    parser.add_argument("--label", required=True, help="words naming the run, for every table and caption")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--config", default="signoff/anaphix.toml")
    parser.add_argument("--stage-config", default="signoff/output_stage.toml")
    parser.add_argument("--stage-run", help="the output stage's run (default: output_stage beside --run)")
    parser.add_argument("--model", help="folder of the model's tables CORNER.csv")
    parser.add_argument("--no-model", action="store_true", help="leave the model's columns out, and say so")
    arguments = parser.parse_args(argv)
    if bool(arguments.model) == arguments.no_model:
        parser.error("give either --model FOLDER or --no-model")
    try:
        generate(arguments.run, arguments.label, arguments.out, arguments.config, arguments.stage_config,
                 arguments.stage_run, arguments.model)
    except (DatasheetError, waveform.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
