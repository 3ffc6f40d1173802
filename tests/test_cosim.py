"""The host of the whole-circuit benches, run with the sequencer in Icarus beside a behavioural ring."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from anaphix import cosim

ROOT = Path(__file__).resolve().parent.parent
TOP = Path(__file__).parent / "cases" / "cosim_top.v"
LINE = re.compile(r"^(load|end) code (\d+) div (\d) gap (\d) refused ([01])$")

# a direct write, then walks up, down and the short walk down that once met a busy that fell too early
WORDS = [cosim.Word(1, 31, 2, 0), cosim.Word(1, 40, 8, 4), cosim.Word(1, 6, 4, 4), cosim.Word(1, 2, 2, 1)]


def run_host(words, folder, root=ROOT):
    """The codes at each load while running and at the end, as (moment, code, ratio, gap code, refused)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    (folder / "chain_logic.v").write_text(cosim.host(words, 3e-9))
    rtl = [str(root / path) for path in cosim.RTL]
    subprocess.run(["iverilog", "-g2012", "-I", str(root / cosim.INCLUDE), "-o", "top.vvp", str(TOP),
                    "chain_logic.v", *rtl], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "top.vvp"], cwd=folder, check=True, capture_output=True, text=True).stdout
    found = []
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            moment, code, div, gap_code, refused = match.groups()
            found.append((moment, int(code), 2 << int(div), int(gap_code), int(refused)))
    return found


def test_host_loads_each_word_once_the_last_is_at_the_outputs(tmp_path):
    found = run_host(WORDS, tmp_path)
    settings = [(word.code, word.ratio, word.gap_code) for word in WORDS]
    assert [moment for moment, *_ in found] == ["load"] * (len(WORDS) - 1) + ["end"]
    assert [tuple(line[1:4]) for line in found] == settings
    assert not any(line[4] for line in found)
