"""Anaphix model: frequency, gap and period jitter at every ring, divide and gap code, from block simulations.

Period jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are
silent in transient.
"""

import argparse
import csv
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import codes

FIXED_STAGES = 9
STAGES_PER_ELEMENT = 2
LONG_GAP_PERIODS = {6: 2, 7: 4}
TAP_GAPS = range(6)
BAND_DECADES = 1
CORNERS = ("tt", "slow", "fast")


class ModelError(Exception):
    """Figures that do not fix the model, or a question that it cannot answer."""


def _checked(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError(f"{what} must be finite and positive, not {values}")
    return values


# ring period

@dataclass(frozen=True)
class Ring:
    fixed: float
    element: float
    trim: tuple

    def period(self, code):
        if code not in codes.CODES:
            raise ModelError(f"ring code {code} is outside 0..63")
        coarse, fine = divmod(code, 4)
        return self.fixed + coarse * self.element + self.trim[fine]

    def frequency(self, code, ratio):
        if ratio not in codes.RATIOS:
            raise ModelError(f"divide ratio {ratio} is not one of {codes.RATIOS}")
        return 1 / (ratio * self.period(code))

    def steps(self):
        """Period steps from code 0 to code 4 as fractions of one element: three trim steps and the step into the
        first element."""
        ends = [*self.trim, self.element]
        return [(later - earlier) / self.element for earlier, later in zip(ends, ends[1:])]


def fit_ring(periods):
    """Least-squares fit of T_fixed, T_element and T_trim[1..3] to measured periods (seconds, by code). The codes
    must hold every trim step and two coarse values."""
    if not periods:
        raise ModelError("no ring periods to fit")
    chosen = sorted(periods)
    if any(code not in codes.CODES for code in chosen):
        raise ModelError(f"ring codes {chosen} are not all within 0..63")
    measured = np.array(_checked([periods[code] for code in chosen], "ring periods"))
    design = np.array([[1.0, code // 4] + [float(code % 4 == fine) for fine in (1, 2, 3)] for code in chosen])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ModelError(f"ring codes {chosen} do not fix every parameter: they need each trim step and two coarse values")
    fixed, element, *trim = np.linalg.lstsq(design, measured, rcond=None)[0]
    if not element > 0:
        raise ModelError(f"the fitted element delay is {element:.4g} s")
    return Ring(float(fixed), float(element), (0.0, *(float(value) for value in trim)))


def worst_error(predicted, measured):
    """Worst |predicted / measured - 1| in percent over the keys of measured, which predicted must share."""
    if not measured or set(predicted) != set(measured):
        raise ModelError("the model and the transistors do not cover the same settings")
    keys = sorted(measured)
    values = _checked([predicted[key] for key in keys], "model values")
    references = _checked([measured[key] for key in keys], "transistor values")
    return max(abs(value / reference - 1) for value, reference in zip(values, references)) * 100


# gap

@dataclass(frozen=True)
class Gaps:
    taps: tuple
    offset: float

    def gap(self, gap_code, ring_period):
        if gap_code in LONG_GAP_PERIODS:
            return LONG_GAP_PERIODS[gap_code] * ring_period + self.offset
        if gap_code not in TAP_GAPS:
            raise ModelError(f"gap code {gap_code} is outside 0..7")
        return self.taps[gap_code] + self.offset


def fit_gaps(core, loads):
    """Tap delays D(g) from the gaps at pt and pd (seconds, by gap code 0 to 5), and the output stage's offset from
    the gaps at the loads of the same runs."""
    if set(core) != set(TAP_GAPS) or set(loads) != set(TAP_GAPS):
        raise ModelError(f"gaps are needed at codes 0 to 5 on both pt, pd and the loads, not {sorted(core)} and {sorted(loads)}")
    taps = _checked([core[code] for code in TAP_GAPS], "gaps at pt and pd")
    at_loads = [float(loads[code]) for code in TAP_GAPS]
    if not all(math.isfinite(value) for value in at_loads):
        raise ModelError(f"gaps at the loads must be finite, not {at_loads}")
    return Gaps(tuple(taps), float(np.mean(np.subtract(at_loads, taps))))


# jitter

@dataclass(frozen=True)
class Stage:
    """Noise voltage at the switching threshold, and the slews through it, of one stage with its load."""

    sigma_v: float
    slew_rise: float
    slew_fall: float

    def variance(self):
        """Timing variance of one rising and one falling edge."""
        return self.sigma_v ** 2 * (1 / self.slew_rise ** 2 + 1 / self.slew_fall ** 2)


def edge_band(slew_rise, slew_fall, vdd):
    """Frequencies between which a stage's noise is integrated: the edge rate and a decade above. Slower noise
    builds up only in the steady state of the biased stage, whose gain a switching stage never reaches, and the
    next stage hardly follows noise much faster than its own edges."""
    slew = float(np.mean(_checked([slew_rise, slew_fall, vdd], "slews and vdd")[:2]))
    low = slew / (2 * math.pi * vdd)
    return low, low * 10 ** BAND_DECADES


def band_noise(frequency, density, low, high):
    """RMS noise voltage of a density in V/sqrt(Hz) over low..high, which the sweep must cover. Between the swept
    points the density is taken as a power law."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("a noise spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density)) and np.all(frequency > 0)
            and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise ModelError("a noise spectrum must have rising positive frequencies and positive finite densities")
    if not 0 < low < high or low < frequency[0] or high > frequency[-1]:
        raise ModelError(f"the band {low:.4g} to {high:.4g} Hz is not inside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(points), np.log(frequency), 2 * np.log(density)))
    total = 0.0
    for start, stop, first, last in zip(points, points[1:], power, power[1:]):
        ratio = stop / start
        slope = math.log(last / first) / math.log(ratio) + 1
        total += first * start * (math.log(ratio) if abs(slope) < 1e-9 else (ratio ** slope - 1) / slope)
    return math.sqrt(total)


def ring_stages(code):
    return FIXED_STAGES + STAGES_PER_ELEMENT * (code // 4)


def period_jitter(stage, buffers, code, ratio):
    """Period jitter in seconds rms at one code and ratio."""
    return math.sqrt(ratio * ring_stages(code) * stage.variance() + sum(buffer.variance() for buffer in buffers))


# settings

def nearest_setting(target, frequencies):
    """The (code, ratio) whose frequency is nearest target on a log scale, preferring the smaller ratio and then the
    smaller code. Fails for a target outside the range of frequencies."""
    if not frequencies:
        raise ModelError("no frequencies to choose from")
    if not (math.isfinite(target) and target > 0):
        raise ModelError(f"{target} Hz is not a frequency")
    lowest, highest = min(frequencies.values()), max(frequencies.values())
    if not lowest <= target <= highest:
        raise ModelError(f"no code reaches {target / 1e6:.4g} MHz: the range is {lowest / 1e6:.4g} to {highest / 1e6:.4g} MHz")
    return min(frequencies, key=lambda key: (abs(math.log(frequencies[key] / target)), key[1], key[0]))


@dataclass(frozen=True)
class Model:
    corner: str
    vdd: float
    vt: float
    temp: float
    ring: Ring
    gaps: Gaps
    stage: Stage
    buffers: tuple

    def frequency(self, code, ratio):
        return self.ring.frequency(code, ratio)

    def gap(self, gap_code, code):
        return self.gaps.gap(gap_code, self.ring.period(code))

    def jitter(self, code, ratio):
        return period_jitter(self.stage, self.buffers, code, ratio)

    def frequencies(self):
        return {(code, ratio): self.frequency(code, ratio) for code in codes.CODES for ratio in codes.RATIOS}

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, found):
        try:
            return cls(str(found["corner"]), float(found["vdd"]), float(found["vt"]), float(found["temp"]),
                       Ring(float(found["ring"]["fixed"]), float(found["ring"]["element"]), tuple(map(float, found["ring"]["trim"]))),
                       Gaps(tuple(map(float, found["gaps"]["taps"])), float(found["gaps"]["offset"])),
                       Stage(**{key: float(value) for key, value in found["stage"].items()}),
                       tuple(Stage(**{key: float(value) for key, value in buffer.items()}) for buffer in found["buffers"]))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"not a model: {error!r}") from None


def load(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    model = Model.from_dict(found.get("model", {}) if isinstance(found, dict) else {})
    if len(model.ring.trim) != 4 or len(model.gaps.taps) != len(TAP_GAPS):
        raise ModelError(f"{path}: the model needs four trim values and six tap delays")
    return model


# tables

COLUMNS = ["code", "ratio", "frequency_mhz", *(f"gap{gap}_ps" for gap in codes.GAP_CODES), "jitter_ps"]


def table_rows(model):
    rows = []
    for code in codes.CODES:
        for ratio in codes.RATIOS:
            gaps = [f"{model.gap(gap, code) * 1e12:.1f}" for gap in codes.GAP_CODES]
            rows.append([code, ratio, f"{model.frequency(code, ratio) / 1e6:.4f}", *gaps, f"{model.jitter(code, ratio) * 1e12:.3f}"])
    return rows


def write_table(model, path, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# generated by python3 -m anaphix.model table from {source}; corner {model.corner}, vdd {model.vdd:g} V, "
                  f"{model.temp:g} C, gaps at the loads at vt {model.vt:g} V, jitter an estimate from .noise\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table_rows(model))


def read_table(path):
    """Rows of a model table as dicts of numbers, with its first (generated) line left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("# generated"):
        raise ModelError(f"{path}: the first line does not say that the table is generated")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        raise ModelError(f"{path}: the columns are {reader.fieldnames}, not {COLUMNS}")
    rows = []
    for number, row in enumerate(reader, 3):
        try:
            rows.append({name: float(row[name]) for name in COLUMNS})
        except (TypeError, ValueError):
            raise ModelError(f"{path}:{number}: not a number in {row}") from None
        if not all(math.isfinite(value) for value in rows[-1].values()):
            raise ModelError(f"{path}:{number}: a value is not finite")
    if {(row["code"], row["ratio"]) for row in rows} != {(code, ratio) for code in codes.CODES for ratio in codes.RATIOS}:
        raise ModelError(f"{path}: the table does not hold every code at every ratio exactly once")
    return rows


# command line

def project_path(path):
    """path as the project names it: relative to the working folder where it lies inside it, else from its build/
    folder on (a clean clone's run), since a generated file never names a machine path."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        pass
    parts = path.parts
    if "build" in parts:
        return Path(*parts[parts.index("build"):]).as_posix()
    raise ModelError(f"{path} lies outside the project and outside any build folder")


def _table(arguments):
    models = {}
    for path in arguments.runs:
        model = load(path)
        if model.corner in models:
            raise ModelError(f"two runs of corner {model.corner}")
        models[model.corner] = (model, path)
    missing = [corner for corner in CORNERS if corner not in models]
    if missing:
        raise ModelError(f"no frequency run of corner {', '.join(missing)}")
    for corner, (model, path) in models.items():
        source = project_path(path) + (f" of the {arguments.label}" if arguments.label else "")
        write_table(model, Path(arguments.folder) / f"{corner}.csv", source)
        print(f"wrote {Path(arguments.folder) / f'{corner}.csv'}")


def _pick(arguments):
    rows = read_table(Path(arguments.tables) / f"{arguments.corner}.csv")
    frequencies = {(int(row["code"]), int(row["ratio"])): row["frequency_mhz"] * 1e6 for row in rows}
    code, ratio = nearest_setting(arguments.frequency, frequencies)
    found = frequencies[code, ratio]
    print(f"ring code {code}, /{ratio}: {found / 1e6:.2f} MHz ({100 * (found / arguments.frequency - 1):+.2f} %) at {arguments.corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m anaphix.model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="write a model table for each corner from the frequency bench's model.json")
    table.add_argument("folder")
    table.add_argument("runs", nargs="*")
    table.add_argument("--label", help="words naming the run, such as the commit of a clean-clone CI run")
    pick = commands.add_parser("pick", help="ring code and divide ratio for a frequency")
    pick.add_argument("--corner", default="tt")
    pick.add_argument("--frequency", type=float, required=True)
    pick.add_argument("--tables", default="doc/model")
    arguments = parser.parse_args(argv)
    try:
        (_table if arguments.command == "table" else _pick)(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
