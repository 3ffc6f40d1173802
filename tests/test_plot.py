from anaphix import plot


def run_folder(tmp_path, stage):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / stage).write_text("* netlist\n")
    run = tmp_path / "spec" / "chain" / "tt"
    run.mkdir(parents=True)
    return run / "chain.txt"


def test_the_title_names_the_extracted_stage(tmp_path):
    assert plot.netlists(run_folder(tmp_path, "output_stage.spice")) == "extracted output stage"


def test_the_title_names_every_extracted_block(tmp_path):
    folder = run_folder(tmp_path, "ring_oscillator.spice")
    (tmp_path / "netlists" / "divider.spice").write_text("* netlist\n")
    (tmp_path / "netlists" / "nonoverlap.schematic.spice").write_text("* netlist\n")
    assert plot.netlists(folder) == "extracted divider, extracted ring oscillator"


def test_the_title_names_the_schematic(tmp_path):
    assert plot.netlists(run_folder(tmp_path, "output_stage.schematic.spice")) == "schematic"


def test_a_file_outside_a_run_is_unknown(tmp_path):
    assert plot.netlists(tmp_path / "chain.txt") == "netlists unknown"
