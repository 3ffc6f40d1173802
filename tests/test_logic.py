import os
import subprocess
import sys
from pathlib import Path

import pytest

from anaphix import logic

CASES = Path(__file__).parent / "cases"


def test_figure_of_a_bench_with_failures():
    text = (CASES / "logic_failed.txt").read_text()
    assert logic.figure(text, "failures") == 3


def test_figure_of_the_reset_test():
    text = "reset released: 0 unknown outputs\nfour sclk edges after release: 2 unknown outputs\nreset_unknowns = 2\n"
    assert logic.figure(text, "reset_unknowns") == 2


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError, match="no count"):
        logic.figure((CASES / "logic_garbled.txt").read_text(), "failures")


def test_missing_figure_fails():
    text = (CASES / "logic_cut.txt").read_text()
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.figure(text, "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 4\n", "failures")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer (input logic rst_n;\nendmodule\n")
    monkeypatch.setattr(logic, "DESIGN", [broken])
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.run_bench("sequencer_reset_tb", tmp_path)


def test_bench_that_stops_fails(tmp_path, monkeypatch):
    bench = tmp_path / "stops.sv"
    bench.write_text("module stops;\n    initial begin\n        $display(\"failures = 0\");\n"
                     "        $fatal(1, \"stopped\");\n    end\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "stops", ("failures", bench))
    with pytest.raises(logic.LogicError, match="vvp exited with 1"):
        logic.run_bench("stops", tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        logic.run_bench("sequencer_tb", tmp_path)


def test_command_without_icarus_prints_no_figure(tmp_path):
    environment = {**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "anaphix.logic"], cwd=logic.ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "iverilog is not installed" in done.stderr


def test_benches_of_the_sequencer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]
    log = (tmp_path / "sequencer_tb.log").read_text()
    assert log.count(" passed\n") == 10
    assert "failed" not in log
