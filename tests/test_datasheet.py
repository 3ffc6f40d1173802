import json
import shutil
from pathlib import Path

import numpy as np
import pytest

import synthetic
from anaphix import codes, datasheet
from anaphix.datasheet import Condition, DatasheetError, Row, Value

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = "tests/cases/datasheet_config.toml"
LABEL = "test run"


def rows_and_corners():
    return datasheet.read_config(ROOT / CONFIG, ROOT)


def value(row, where, number, netlist="schematic"):
    return Value(row, where, number, "ps", netlist, 2)


# configuration and values

def test_rows_come_locked_first_then_own():
    rows, corners = rows_and_corners()
    assert list(rows) == ["ring_top", "edge", "model_frequency", "jitter", "overlap"]
    assert corners == ["tt", "slow"]
    assert [row.own for row in rows.values()] == [False, False, False, False, True]
    assert (rows["ring_top"].low, rows["ring_top"].high) == (960, None)
    assert rows["jitter"].stretch


def test_worst_of_each_row_is_known():
    rows, _ = rows_and_corners()
    values = datasheet.group(datasheet.read_values(CASES / "datasheet_values.csv", rows))
    found = {name: datasheet.worst(rows[name], values[name])[0] for name in values}
    assert (found["ring_top"].value, found["ring_top"].where) == (789.5, "slow")
    assert (found["edge"].value, found["edge"].where) == (164.5, "slow fout=350000000.0 temp=85 vt=0.7")
    assert found["overlap"].value == 139.35
    assert datasheet.margin(rows["ring_top"], 789.5) == pytest.approx(-170.5)
    assert datasheet.margin(rows["edge"], 164.5) == pytest.approx(85.5)


@pytest.mark.parametrize("numbers", [(240.0, 260.0), (260.0, 240.0)])
def test_max_row_picks_the_larger_in_either_order(numbers):
    row = Row("edge", "Edge", "outputs.edge_max_ps", None, 250, "ps", False, False)
    first, tied = datasheet.worst(row, [value("edge", f"tt vt={n}", n) for n in numbers])
    assert first.value == 260.0 and len(tied) == 1


@pytest.mark.parametrize("numbers", [(242.0, 276.0), (276.0, 242.0)])
def test_min_row_picks_the_smaller_in_either_order(numbers):
    row = Row("gap", "Gap", "outputs.gap_min_ps", 60, None, "ps", False, False)
    first, tied = datasheet.worst(row, [value("gap", f"slow vt={n}", n) for n in numbers])
    assert first.value == 242.0 and len(tied) == 1


@pytest.mark.parametrize("numbers", [(5.0, 95.0), (95.0, 5.0)])
def test_row_with_both_limits_picks_the_nearer_limit(numbers):
    row = Row("level", "Level", "x.level", 0, 100, "mV", False, False)
    first, _ = datasheet.worst(row, [value("level", f"tt vt={n}", n) for n in numbers])
    assert first.value == 5.0 if numbers[0] == 5.0 else first.value == 95.0
    assert datasheet.margin(row, first.value) == 5.0


def test_tie_goes_to_the_first_and_counts_the_rest():
    row = Row("overlap", "Overlap", "outputs.overlap_ps", None, 0, "ps", False, False)
    first, tied = datasheet.worst(row, [value("overlap", "tt", 0.0), value("overlap", "slow", 0.0)])
    assert first.where == "tt" and len(tied) == 2


def test_missing_values_fail():
    rows, _ = rows_and_corners()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(CASES / "datasheet_no_values.csv", rows)


def test_garbled_value_fails_with_its_line():
    rows, _ = rows_and_corners()
    with pytest.raises(DatasheetError, match=r":3: value '16x4.5' is not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv", rows)


def test_unknown_row_wrong_unit_and_bad_header_fail(tmp_path):
    rows, _ = rows_and_corners()
    cases = {
        "not in the configuration": "row,where,value,unit,netlist\nspeed,tt,1,ps,schematic\n",
        "unit 'ns'": "row,where,value,unit,netlist\nedge,tt,1,ns,schematic\n",
        "the header": "row,where,value\nedge,tt,1\n",
        "no values": "row,where,value,unit,netlist\n",
        "4 fields": "row,where,value,unit,netlist\nedge,tt,1,ps\n",
    }
    for message, text in cases.items():
        path = tmp_path / "values.csv"
        path.write_text(text)
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_values(path, rows)


def test_configuration_without_limits_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "edge"\nfigure = "outputs.edge_max_ps"\n')
    with pytest.raises(DatasheetError, match="neither min nor max"):
        datasheet.read_config(path, tmp_path)


# conditions

def test_condition_reads_settings_and_sample():
    condition = datasheet.parse_where("slow fout=350000000.0 gap_code=0 temp=0 vt=0.7 sample 27", ["tt", "slow"])
    assert condition == Condition("slow", {"fout": "350000000.0", "gap_code": "0", "temp": "0", "vt": "0.7"}, 27)
    assert condition.folder == "slow_fout_350000000.0_gap_code_0_temp_0_vt_0.7_sample_27"
    assert datasheet.describe(condition) == "350 MHz, gap code 0, 0 C, vt 0.7 V, sample 27"
    assert datasheet.parse_folder(condition.folder, ["tt", "slow"]) == condition


def test_folder_of_a_corner_alone():
    assert datasheet.parse_folder("tt", ["tt"]) == Condition("tt", {}, None)
    assert datasheet.parse_folder("tt_fout_30000000.0_gap_code_6_ratio_16_vt_0.7", ["tt"]).settings == {
        "fout": "30000000.0", "gap_code": "6", "ratio": "16", "vt": "0.7"}
    assert datasheet.parse_folder("hot_vt_0.7", ["tt"]) is None


def test_condition_with_an_unknown_corner_or_word_fails():
    with pytest.raises(DatasheetError, match="corner"):
        datasheet.parse_where("hot vt=0.7", ["tt", "slow"])
    with pytest.raises(DatasheetError, match="can't read 'vt:0.7'"):
        datasheet.parse_where("tt vt:0.7", ["tt", "slow"])


def test_numbers_and_limits_in_words():
    assert [datasheet.number(x) for x in (0.0, 1265.75, 19.6758, 3.566, 0.470816, 1.0, -139.35)] == [
        "0", "1266", "19.7", "3.57", "0.47", "1", "-139"]
    rows, _ = rows_and_corners()
    assert datasheet.limit_text(rows["ring_top"]) == "960 MHz or more"
    assert datasheet.limit_text(rows["edge"]) == "250 ps or less"
    assert datasheet.limit_text(rows["overlap"]) == "0 ps"


# post logs, code tables and model tables

def test_post_log_figures_and_none():
    found = datasheet.read_figures(CASES / "datasheet_post.log", ("gap_min_ps", "overlap_ps", "pulse_errors"))
    assert found == {"gap_min_ps": None, "overlap_ps": 139.353, "pulse_errors": 2.0}


def test_garbled_or_missing_post_log_fails():
    with pytest.raises(DatasheetError, match="'2x62.34' is not a number"):
        datasheet.read_figures(CASES / "datasheet_post_garbled.log", ("gap_min_ps",))
    with pytest.raises(DatasheetError, match="no rise_ps"):
        datasheet.read_figures(CASES / "datasheet_post.log", ("gap_min_ps", "rise_ps"))
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_figures(CASES / "datasheet_no_post.log", ("gap_min_ps",))


def test_code_table_and_nearest_setting():
    ring = datasheet.read_codes(CASES / "datasheet_codes.csv")
    assert (ring[0], ring[63]) == (1000.0, 370.0)
    assert datasheet.nearest_setting(ring, 300) == (40, 2)
    # code 60 at /8 and code 20 at /16 both give 50 MHz exactly, and the smaller ratio wins
    assert datasheet.nearest_setting(ring, 50) == (60, 8)
    assert datasheet.nearest_setting(ring, 23.2) == (63, 16)


def test_garbled_or_short_code_table_fails(tmp_path):
    lines = (CASES / "datasheet_codes.csv").read_text().splitlines()
    path = tmp_path / "codes.csv"
    for message, text in (("no frequency for codes \\[63\\]", lines[:-1]),
                          ("can't read", [*lines[:5], "5,fast", *lines[6:]]),
                          ("not a new code", [*lines, "3,970.0"])):
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_codes(path)


def model_table(path, ring, corner="tt"):
    lines = [f"# generated for the datasheet tests; corner {corner}", ",".join(datasheet.MODEL_COLUMNS)]
    for code in codes.CODES:
        for ratio in codes.RATIOS:
            gaps = ",".join(f"{250 + 100 * gap_code:.1f}" for gap_code in codes.GAP_CODES)
            lines.append(f"{code},{ratio},{ring[code] * 1.002 / ratio:.4f},{gaps},0.300")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_table_is_read(tmp_path):
    ring = datasheet.read_codes(CASES / "datasheet_codes.csv")
    comment, table = datasheet.read_model(model_table(tmp_path / "tt.csv", ring))
    assert comment == "generated for the datasheet tests; corner tt"
    assert table[40, 2]["frequency_mhz"] == pytest.approx(300.6)
    assert table[0, 16]["gap7_ps"] == 950.0


def test_garbled_or_short_model_table_fails(tmp_path):
    ring = datasheet.read_codes(CASES / "datasheet_codes.csv")
    lines = model_table(tmp_path / "tt.csv", ring).read_text().splitlines()
    path = tmp_path / "bad.csv"
    for message, text in (("255 settings", lines[:-1]),
                          ("not a number", [*lines[:9], lines[9].replace("0.300", "0.3x"), *lines[10:]]),
                          ("generator's comment", lines[1:]),
                          ("not a new setting", [*lines, lines[2]])):
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(DatasheetError, match=message):
            datasheet.read_model(path)
    with pytest.raises(DatasheetError, match="no such model table"):
        datasheet.read_model(tmp_path / "slow.csv")


# sources

def source_run(tmp_path):
    (tmp_path / "netlists").mkdir(parents=True)
    (tmp_path / "netlists" / "output_stage.spice").write_text("* extracted\n")
    (tmp_path / "netlists" / "divider.schematic.spice").write_text("* schematic\n")
    for bench, folder, cells, deck in (("frequency", "tt", ["divider"], ""),
                                      ("outputs", "tt_vt_0.7", ["nonoverlap", "output_stage"], ""),
                                      ("chain", "tt_vt_0.7", ["divider", "output_stage"], "a1 [x] [y] d_cosim\n")):
        path = tmp_path / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
        if deck:
            (path / "chain.sp").write_text(deck)
    return datasheet.Sources(tmp_path, ["tt"])


def test_sources_tell_schematic_extracted_and_model(tmp_path):
    sources = source_run(tmp_path)
    row = Row("x", "x", "frequency.fmax_mhz", 1, None, "MHz", False, False)
    assert sources.of(row, value("x", "tt", 1.0)) == "schematic"
    row = Row("x", "x", "outputs.edge_max_ps", None, 1, "ps", False, False)
    assert sources.of(row, value("x", "tt vt=0.7", 1.0)) == "schematic, extracted output stage"
    row = Row("x", "x", "chain.errors", None, 0, "", False, False)
    assert sources.of(row, value("x", "tt vt=0.7", 0.0)) == "schematic, extracted output stage, sequencer RTL"
    assert sources.of(row, value("x", "tt vt=0.7", 0.0, "layout")) == "extracted layout"
    row = Row("x", "x", "frequency.model_error_pct", None, 5, "%", False, False)
    assert sources.of(row, value("x", "tt", 0.3)) == "model against the transistors: schematic"
    # a command bench's cells as configured, told by its folder like a schematic run
    row = Row("x", "x", "chain.errors", None, 0, "", False, False)
    assert sources.of(row, value("x", "tt vt=0.7", 0.0, "configured")) == "schematic, extracted output stage, sequencer RTL"


def test_unknown_netlist_or_missing_cells_fail(tmp_path):
    sources = source_run(tmp_path)
    row = Row("x", "x", "outputs.edge_max_ps", None, 1, "ps", False, False)
    with pytest.raises(DatasheetError, match="neither schematic, configured nor layout"):
        sources.of(row, value("x", "tt vt=0.7", 1.0, "magic"))
    with pytest.raises(DatasheetError, match="cells.spice: no such file"):
        sources.of(row, value("x", "tt vt=1.2", 1.0))


# the whole datasheet from a small run

def phase_columns(fout, vt):
    period = 1 / fout
    time = np.arange(0.0, 2 * period, period / 400)
    starts = np.array([0.1, 1.1]) * period
    width = 0.3 * period
    phit = synthetic.pulse_train(time, starts, width, vt)
    phid = synthetic.pulse_train(time, starts + 0.5 * period, width, vt)
    return time, phit, vt - phit, phid, vt - phid


def write_outputs(folder, fout, vt, post):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(".subckt nonoverlap a\n.ends\n.subckt output_stage a\n.ends\n")
    (folder / "post.log").write_text(post)
    lines = [" time v(lt) v(ltb) v(ld) v(ldb)"]
    lines += [" ".join(f"{x:.6e}" for x in sample) for sample in zip(*phase_columns(fout, vt))]
    (folder / "outputs.txt").write_text("\n".join(lines) + "\n")


def make_run(folder, stage=True):
    run = folder / "anaphix"
    rows, corners = rows_and_corners()
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "output_stage.spice").write_text("* extracted\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (run / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    for found in datasheet.read_values(run / "spec" / "values.csv", rows):
        bench = rows[found.row].bench
        path = run / "spec" / bench / datasheet.parse_where(found.where, corners).folder
        path.mkdir(parents=True, exist_ok=True)
        (path / "cells.spice").write_text(".subckt output_stage a\n.ends\n" if bench == "outputs" else "")
        if bench == "outputs":
            overlap = found.value if found.row == "overlap" else 0
            (path / "post.log").write_text(f"gap_min_ps = 468.2\noverlap_ps = {overlap}\npulse_errors = 0\n")
    for corner in corners:
        shutil.copy(CASES / "datasheet_codes.csv", run / "spec" / "frequency" / corner / "codes.csv")
        for gap_code, gap in ((0, "180.5"), (1, "270"), (4, "none")):
            name = f"{corner}_fout_350000000.0" + (f"_gap_code_{gap_code}" if gap_code else "") + "_vt_0.7"
            write_outputs(run / "spec" / "outputs" / name, 350e6, 0.7,
                          f"gap_min_ps = {gap}\noverlap_ps = 0\npulse_errors = {2 if gap == 'none' else 0}\n")
    for fout in (350e6, 30e6):
        write_outputs(run / "spec" / "outputs" / f"tt_fout_{fout}_vt_1.2", fout, 1.2,
                      "gap_min_ps = 136.1\nedge_max_ps = 133.0\nskew_max_ps = 3.16\n")
    if stage:
        stage_run = folder / "output_stage"
        (stage_run / "spec").mkdir(parents=True)
        (stage_run / "netlists").mkdir()
        (stage_run / "report.json").write_text(json.dumps({"verdict": "PASS"}))
        (stage_run / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\nskew,tt fout=350000000.0 vt=0.7,14.4,ps,layout\n")
    return run


def generate(run, out, model=None, **options):
    datasheet.generate(run, LABEL, out, CONFIG, "tests/cases/datasheet_stage.toml", model_folder=model,
                       root=ROOT, **options)


def test_datasheet_from_a_small_run(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "doc" / "datasheet"
    generate(run, out)
    written = sorted(path.name for path in out.iterdir())
    assert written == ["codes_slow.rst", "codes_tt.rst", "divider_rows.rst", "frequency.png", "frequency.rst",
                       "gaps.png", "gaps.rst", "own_rows.rst", "phases.rst", "phases_30mhz.png", "phases_350mhz.png",
                       "ring.rst", "ring_oscillator_rows.rst", "rows.rst", "run.rst", "stage_rows.rst"]
    for path in out.glob("*.rst"):
        assert path.read_text().startswith(f".. generated by {datasheet.TOOL} from the {LABEL}"), path.name
    rows = (out / "rows.rst").read_text()
    assert "   * - Ring, highest frequency (ring_top)\n     - 960 MHz or more\n     - 790 MHz\n" in rows
    assert "**missed by 170 MHz**" in rows
    assert "     - 164 ps\n     - 85.5 ps\n     - slow\n     - 350 MHz, 85 C, vt 0.7 V\n" in rows
    assert "not measured in this run" in rows and "model against the transistors\n" in rows
    assert "**missed by 139 ps**" in (out / "own_rows.rst").read_text()
    assert "extracted layout" in (out / "stage_rows.rst").read_text()
    assert "SIGNOFF OPEN" in (out / "run.rst").read_text()
    assert "no model columns" in (out / "codes_tt.rst").read_text()
    assert "No gap was printed, so no point is drawn, at gap code 4 at slow and 350 MHz, and gap code 4 at tt" in (
        out / "gaps.rst").read_text()
    assert LABEL in (out / "phases.rst").read_text()


def test_datasheet_with_the_model(tmp_path):
    run = make_run(tmp_path)
    ring = datasheet.read_codes(CASES / "datasheet_codes.csv")
    (tmp_path / "model").mkdir()
    for corner in ("tt", "slow"):
        model_table(tmp_path / "model" / f"{corner}.csv", ring, corner)
    generate(run, tmp_path / "out", model=tmp_path / "model")
    table = (tmp_path / "out" / "codes_tt.rst").read_text()
    assert "   * - 300\n     - 40\n     - /2\n     - 300.00\n     - 300.60\n     - +0.20 %\n     - 250\n" in table


def test_missing_inputs_fail_and_keep_the_last_files(tmp_path):
    run = make_run(tmp_path)
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "rows.rst").write_text("last generation\n")
    with pytest.raises(DatasheetError, match="no such model table"):
        generate(run, tmp_path / "out", model=tmp_path / "model")
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["rows.rst"]
    assert (tmp_path / "out" / "rows.rst").read_text() == "last generation\n"
    assert not list(tmp_path.glob(".datasheet-*"))
    (run / "spec" / "frequency" / "slow" / "codes.csv").unlink()
    with pytest.raises(DatasheetError, match="slow/codes.csv: no such file"):
        generate(run, tmp_path / "out")
    with pytest.raises(DatasheetError, match="no such run folder"):
        generate(tmp_path / "elsewhere", tmp_path / "out")


def test_stage_run_absent_is_said_and_named_one_must_exist(tmp_path):
    run = make_run(tmp_path, stage=False)
    generate(run, tmp_path / "out")
    assert "was not part of this run" in (tmp_path / "out" / "stage_rows.rst").read_text()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        generate(run, tmp_path / "out", stage_run=tmp_path / "output_stage")


def test_command_needs_a_choice_about_the_model(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--run", str(tmp_path), "--label", LABEL])
    assert datasheet.main(["--run", str(tmp_path / "none"), "--label", LABEL, "--no-model",
                           "--out", str(tmp_path / "out")]) == 1


# mismatch samples

def test_spread_picks_the_worst_either_way():
    assert datasheet.spread([3.0, 1.0, 2.0], min) == pytest.approx((1.0, 2.0, 1.0))
    assert datasheet.spread([1.0, 3.0, 2.0], max) == pytest.approx((3.0, 2.0, 1.0))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([1.0], min)


def write_samples(run, skews):
    values = []
    for sample, (gap, skew) in enumerate(skews, 1):
        where = f"slow fout=350000000.0 gap_code=0 temp=0 vt=0.7 sample {sample}"
        values.append(datasheet.Value("gap", where, gap, "ps", "schematic", sample + 1))
        folder = run / "spec" / "outputs" / f"slow_fout_350000000.0_gap_code_0_temp_0_vt_0.7_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"gap_min_ps = {gap}\nskew_max_ps = {skew}\n")
    return {"gap": values}


def test_mismatch_table_takes_the_shortest_gap_and_the_largest_skew(tmp_path):
    values = write_samples(tmp_path, [(250.0, 12.0), (230.0, 16.0), (270.0, 8.0)])
    text = datasheet.mismatch_table(values, tmp_path, ["tt", "slow"], LABEL)
    assert "3 samples at slow, 350 MHz, gap code 0, 0 C, vt 0.7 V" in text
    assert "   * - Gap\n     - 230.0 ps\n     - 250.0 ps\n     - 20.0 ps" in text
    assert "   * - Complement skew\n     - 16.0 ps\n     - 12.0 ps\n     - 4.0 ps" in text


def test_mismatch_table_without_samples_or_a_skew_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table({"gap": []}, tmp_path, ["slow"], LABEL)
    values = write_samples(tmp_path, [(250.0, 12.0), (230.0, "none")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(values, tmp_path, ["slow"], LABEL)


def test_a_drawn_block_run_beside_the_main_one_gets_its_table(tmp_path):
    run = make_run(tmp_path)
    ring = tmp_path / "ring_oscillator"
    (ring / "spec").mkdir(parents=True)
    (ring / "netlists").mkdir()
    (ring / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    (ring / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nring_top_typical,tt,1280.4,MHz,layout\nring_top_slow,slow,787.2,MHz,layout\n")
    out = tmp_path / "doc" / "datasheet"
    generate(run, out)
    text = (out / "ring_oscillator_rows.rst").read_text()
    assert "1280" in text and "787" in text and "extracted layout" in text
    assert "SIGNOFF PASS" in text
    assert "was not part of this run" in (out / "divider_rows.rst").read_text()
