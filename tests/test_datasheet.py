"""Known-answer tests of the datasheet table."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from run_files import RunError, read_config  # noqa: E402

CONFIG = CASES / "datasheet.toml"
VALUES = CASES / "datasheet_values.csv"


@pytest.fixture
def run(tmp_path):
    """A run folder with the values of the case, the benches that it ran and its netlists."""
    for bench in ("ac", "hd", "noise"):
        (tmp_path / "spec" / bench).mkdir(parents=True)
    shutil.copy(VALUES, tmp_path / "spec" / "values.csv")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ota_node.spice").write_text("* ota_node, extracted by Magic\n")
    (tmp_path / "netlists" / "bias.schematic.spice").write_text("* bias\n")
    return tmp_path


def edited(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def summaries(run):
    config = read_config(CONFIG)
    values = datasheet_table.read_values(run / "spec" / "values.csv", config)
    corners = {corner["name"]: corner for corner in config["corners"]}
    return {row["name"]: datasheet_table.summary(row, values.get(row["name"], {}), corners,
                                                 (run / "spec" / row["figure"].split(".")[0]).is_dir())
            for row in config["rows"]}


# Configuration

def test_config_rows_and_project_rows():
    config = read_config(CONFIG)
    assert [corner["name"] for corner in config["corners"]] == ["tt", "ss_cold", "ss_hot"]
    assert [row["name"] for row in config["rows"]] == ["f3db", "hd3_stretch", "hd2", "noise",
                                                       "model_hd3", "out_dc", "hd2_mode1",
                                                       "noise_mode1", "mode_change"]
    assert [row["project"] for row in config["rows"]] == [False] * 5 + [True] * 4


def test_places_of_rows():
    rows = {row["name"]: row for row in read_config(CONFIG)["rows"]}
    corners = ["tt", "ss_cold", "ss_hot"]
    assert datasheet_table.places(rows["f3db"], corners) == corners
    assert datasheet_table.places(rows["hd2"], corners) == [
        "tt sample 1", "tt sample 2", "ss_cold sample 1", "ss_cold sample 2"]
    assert datasheet_table.places(rows["noise"], corners) == ["tt temp=27", "tt temp=85"]
    assert datasheet_table.places(rows["hd2_mode1"], corners) == [
        "ss_cold mode=1 sample 1", "ss_cold mode=1 sample 2"]
    assert datasheet_table.places(rows["noise_mode1"], corners) == [
        "tt mode=1 temp=27", "tt mode=1 temp=85"]


def test_mode_of_rows():
    rows = {row["name"]: row for row in read_config(CONFIG)["rows"]}
    assert [datasheet_table.mode(rows[name]) for name in ("hd2", "hd2_mode1", "noise_mode1")] == [0, 1, 1]


# Figures of each row

def test_two_sided_row(run):
    print("f3db over three corners, worst nearest a bound")
    f3db = summaries(run)["f3db"]
    assert (f3db["min"], f3db["typical"], f3db["max"]) == ("38.92", "39.06", "40.97")
    assert f3db["worst"] == "ss_hot" and f3db["status"] == "met"


def test_two_sided_row_other_order(run):
    # ss_cold now lies 0.4 MHz from the upper bound, nearer than ss_hot's 1.32 from the lower
    edited(run, "f3db,ss_cold,40.97", "f3db,ss_cold,42.0")
    assert summaries(run)["f3db"]["worst"] == "ss_cold"


def test_row_missed_outside_its_bound(run):
    edited(run, "f3db,ss_hot,38.92", "f3db,ss_hot,37.5")
    f3db = summaries(run)["f3db"]
    assert f3db["worst"] == "ss_hot" and f3db["status"] == "missed, 1 of 3 outside"


def test_stretch_row(run):
    hd3 = summaries(run)["hd3_stretch"]
    assert hd3["worst"] == "ss_hot" and hd3["max"] == "-41.52" and hd3["typical"] == "-45.93"
    assert hd3["status"] == "missed, 2 of 3 outside (stretch)"


def test_sample_row(run):
    print("hd2 over two samples at two corners, typical the worst tt sample")
    hd2 = summaries(run)["hd2"]
    assert (hd2["min"], hd2["typical"], hd2["max"]) == ("-53.63", "-43.63", "-41.9")
    assert hd2["worst"] == "ss_cold sample 1" and hd2["status"] == "missed, 2 of 4 outside"


def test_sample_row_other_order(run):
    edited(run, "hd2,tt sample 1,-52.47", "hd2,tt sample 1,-40.5")
    hd2 = summaries(run)["hd2"]
    assert hd2["worst"] == "tt sample 1" and hd2["typical"] == "-40.5" and hd2["max"] == "-40.5"


def test_row_at_two_temperatures(run):
    noise = summaries(run)["noise"]
    assert noise["typical"] == "416.6" and noise["worst"] == "tt temp=85" and noise["status"] == "met"


def test_row_of_a_bench_not_run(run):
    model = summaries(run)["model_hd3"]
    assert model["status"] == "not measured in this run" and model["min"] == ""


def test_rendered_table(run):
    text = datasheet_table.render(read_config(CONFIG), datasheet_table.read_values(
        run / "spec" / "values.csv", read_config(CONFIG)), run, "case run")
    lines = text.splitlines()
    assert lines[0] == (".. Generated by scripts/datasheet_table.py from the sign-off run case run. "
                        "Do not edit by hand.")
    assert ".. list-table:: Performance, case run, node cells extracted, other blocks schematic" in lines
    assert "   * - output DC common mode from vcm (``out_dc``, project row)" in lines
    assert text.count("not measured in this run") == 1
    assert not any(line.endswith(" ") for line in lines)


def test_mode1_column(run):
    """A mode-1 row stands beside the mode-0 row of its figure, and has no row of its own."""
    config = read_config(CONFIG)
    text = datasheet_table.render(config, datasheet_table.read_values(run / "spec" / "values.csv", config),
                                  run, "case run")
    lines = text.splitlines()
    hd2 = lines.index("   * - HD2, worst of the mismatch samples (``hd2``)")
    assert lines[hd2 + 9] == ("     - at most -45: -49.04 to -41.9, worst ss_cold mode=1 sample 1, "
                              "missed, 1 of 2 outside (``hd2_mode1``)")
    assert lines[lines.index("   * - output noise (``noise``)") + 9] == ("     - at most 595.3: 537.5 to 591.9, worst tt mode=1 "
                                             "temp=85, met (``noise_mode1``)")
    assert "   * - HD2 in mode 1 (``hd2_mode1``, project row)" not in lines
    change = lines.index("   * - settling after the mode changes (``mode_change``, project row)")
    assert lines[change + 9] == "     - the row changes the mode both ways"
    assert lines[lines.index("   * - -3 dB frequency after trim (``f3db``)") + 9] == "     - no row in mode 1"


# Inputs that must fail

@pytest.mark.parametrize("old, new, message", [
    ("hd2,tt sample 2,-43.63,dBc,schematic", "hd2,tt sample 2,-43.63,dBc", "4 fields where 5"),
    ("f3db,tt,39.06", "f3db,tt,inf", "not finite"),
    ("f3db,tt,39.06,MHz", "f3db,tt,39.06,kHz", "unit 'kHz'"),
    ("f3db,tt,", "f3db,ff_hot,", "no place 'ff_hot'"),
    ("out_dc,tt,", "out_dc_x,tt,", "no row 'out_dc_x'"),
    ("hd2,tt sample 2,", "hd2,tt sample 3,", "no place 'tt sample 3'"),
    ("f3db,ss_cold,", "f3db,tt,", "given twice"),
    ("row,where,value", "row,place,value", "header"),
])
def test_unparsed_line(run, old, new, message):
    edited(run, old, new)
    with pytest.raises(RunError, match=message):
        summaries(run)


def test_garbled_line_fails():
    with pytest.raises(RunError, match=r"datasheet_garbled.csv:9: value '-43.6.3' is not a number"):
        datasheet_table.read_values(CASES / "datasheet_garbled.csv", read_config(CONFIG))


def test_missing_figure(run):
    edited(run, "noise,tt temp=85,448.6,uVrms,schematic\n", "")
    with pytest.raises(RunError, match="row noise: no figure at tt temp=85"):
        summaries(run)


def test_no_figure_of_a_bench_that_ran(run):
    (run / "spec" / "model").mkdir()
    with pytest.raises(RunError, match="row model_hd3: no figure, although the run has its bench model"):
        summaries(run)


def test_missing_values_file(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="no such file"):
        summaries(run)


def test_script_exit_codes(run, tmp_path):
    print("the script on the case run, then on the garbled values")
    out = tmp_path / "performance.rst"
    command = [sys.executable, str(ROOT / "scripts" / "datasheet_table.py"), str(run), str(out),
               "--config", str(CONFIG)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith(".. Generated by scripts/datasheet_table.py")

    shutil.copy(CASES / "datasheet_garbled.csv", run / "spec" / "values.csv")
    out.unlink()
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1 and "is not a number" in done.stderr and not out.exists()

    shutil.rmtree(run / "netlists")
    shutil.copy(VALUES, run / "spec" / "values.csv")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1 and "no netlists" in done.stderr
