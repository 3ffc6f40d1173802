"""PNG of the four phases from a chain run: python3 -m anaphix.plot RUN_FOLDER_OR_FILE OUTPUT.png"""

import os
import sys
import tempfile
from pathlib import Path

from . import chain, waveform

PHASES = (("lt", "PhiT"), ("ltb", "PhiTB"), ("ld", "PhiD"), ("ldb", "PhiDB"))


def find(source):
    source = Path(source)
    if source.is_file():
        return source
    found = sorted(source.rglob("chain.txt"))
    if len(found) != 1:
        raise waveform.MeasurementError(f"{source}: expected one chain.txt, found {len(found)}")
    return found[0]


def netlists(path):
    """What the run simulated: each drawn block extracted where the run's netlists hold its extraction, the
    others as schematics."""
    for folder in path.parents:
        found = folder / "netlists"
        if found.is_dir():
            drawn = sorted(item.name.removesuffix(".spice").replace("_", " ") for item in found.glob("*.spice")
                           if not item.name.endswith(".schematic.spice"))
            return ", ".join(f"extracted {name}" for name in drawn) if drawn else "schematic"
    return "netlists unknown"


def plot(columns, output, title):
    os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="anaphix-mpl-"))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = columns["time"] * 1e9
    figure, axes = plt.subplots(len(PHASES), 1, sharex=True, figsize=(8, 5.5), dpi=90)
    for axis, (name, label) in zip(axes, PHASES):
        axis.plot(time, columns[name], linewidth=0.9)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    path = find(argv[0])
    columns = chain.short_names(waveform.read(path))
    if missing := [name for name, _ in PHASES if name not in columns]:
        raise waveform.MeasurementError(f"{path}: no column for {', '.join(missing)}")
    plot(columns, argv[1], f"Anaphix outputs at the loads ({path.parent.name}, {netlists(path)})")
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
