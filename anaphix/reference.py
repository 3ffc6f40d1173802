"""Reference deck of the CPU budget: the first cut's ring at code 63, slow corner, timed on one core."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

# The commit whose frequency bench the budget was measured with, and the deck as that bench wrote it
FIRST_CUT = "0a78acc"
FILES = ("ring_oscillator.spice", "gates.spice", "divider.spice")
STOP = 17.5e-9
STEP = "5p"
REFERENCE_SECONDS = 57.0   # the same deck on the machine that measured 376 CPU-minutes for the first cut
BUDGET_MINUTES = 188.0     # half of those 376


class ReferenceError(Exception):
    """The first cut's netlists could not be read, or ngspice failed."""


def kit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise ReferenceError(f"no ngspice set-up of the kit in {models}")
    return models


def header(models):
    corners = [("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
               ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")]
    lines = [f".lib {models / 'models' / name} {section}" for name, section in corners]
    return "\n".join(lines + [".temp 85", ".param vdd=1.08"])


def deck(models):
    sel = " ".join(f"sel{k}" for k in range(1, 16))
    controls = "\n".join(f"v{node} {node}_src 0 {{vdd}}\nr{node} {node}_src {node} 100"
                         for node in [*(f"sel{k}" for k in range(1, 16)), "trim1", "trim2", "trim3"])
    return f"""* ring oscillator at code 63, the CPU budget's reference deck
{header(models)}
.include ring_oscillator.spice
.include divider.spice
vdd vdd 0 {{vdd}}
ven en_src 0 pulse 0 {{vdd}} 100p 50p 50p 1 2
ren en_src en 100
{controls}
xring en {sel} trim1 trim2 trim3 ring vdd 0 ring_oscillator
xenb en enb vdd 0 inv wn=1u wp=2u
xfirst ring enb out2 vdd 0 divider_toggle wn=0.6u wp=0.9u
xtap out2 tap2 vdd 0 inv wn=0.6u wp=1.2u
xwire tap2 0 cparasitic c=2f
.control
save v(ring) v(tap2)
tran {STEP} {STOP:.4g}
meas tran first when v(ring)=0.54 rise=1
meas tran second when v(ring)=0.54 rise=2
let period = second - first
print period
.endc
.end
"""


def prepare(folder, root):
    """The deck, the first cut's netlists and the kit's ngspice set-up in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        shown = subprocess.run(["git", "show", f"{FIRST_CUT}:spice/{name}"], cwd=root, capture_output=True, text=True)
        if shown.returncode != 0:
            raise ReferenceError(f"git show {FIRST_CUT}:spice/{name}: {shown.stderr.strip()}")
        (folder / name).write_text(shown.stdout)
    models = kit()
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as setup:
        setup.write("set num_threads=1\n")
    (folder / "reference.sp").write_text(deck(models))


def run(folder):
    """CPU seconds (user plus sys) of one ngspice run of the deck in folder, of that process alone."""
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    with open(folder / "reference.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "reference.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or "period" not in text or "failed" in text.lower():
        raise ReferenceError(f"ngspice failed; see {folder / 'reference.log'}")
    return usage.ru_utime + usage.ru_stime


def budget(seconds):
    """CI's CPU budget in minutes on a machine where the reference deck takes seconds."""
    return BUDGET_MINUTES * seconds / REFERENCE_SECONDS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build/reference"))
    parser.add_argument("--repeat", type=int, default=3)
    arguments = parser.parse_args()
    prepare(arguments.folder, Path.cwd())
    times = [run(arguments.folder) for _ in range(arguments.repeat)]
    for seconds in times:
        print(f"reference_s = {seconds:.1f}")
    middle = sorted(times)[len(times) // 2]
    print(f"budget_cpu_minutes = {budget(middle):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReferenceError, OSError) as error:
        sys.exit(f"reference: {error}")
