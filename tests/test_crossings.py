"""Known-answer tests of the crossings table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


# Figures from logs

def test_figures_of_a_log():
    figures = crossings.read_figures(CASES / "crossing_bias_op.log")
    assert figures["vcm_v"] == pytest.approx(0.92111)
    assert figures["driver_gm_us"] == pytest.approx(293.39)
    assert "v" not in figures and len(figures) == 8


def test_figures_missing_log():
    with pytest.raises(crossings.CrossingError, match="no such file"):
        crossings.read_figures(CASES / "no_such.log")


def test_figures_garbled_log():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_figures(CASES / "crossing_garbled.log")


def test_figures_printed_twice():
    with pytest.raises(crossings.CrossingError, match="printed twice"):
        crossings.read_figures(CASES / "crossing_twice.log")


# Conditions for a working block

def test_bias_works():
    print("bias at ss_cold_hv from its log")
    assert crossings.faults("bias_op", crossings.read_figures(CASES / "crossing_bias_op.log")) == []


def test_bias_faults():
    figures = crossings.read_figures(CASES / "crossing_bias_op.log")
    assert crossings.faults("bias_op", figures | {"vcm_v": 1.6}) == ["vcm out of window"]
    assert crossings.faults("bias_op", figures | {"m1_ua": 0.01}) == ["loop dead"]
    assert crossings.faults("bias_op", figures | {"m2_vds": 0.1}) == ["M2 in triode"]
    with pytest.raises(crossings.CrossingError, match="no figure m5_vdsat"):
        crossings.faults("bias_op", {k: v for k, v in figures.items() if k != "m5_vdsat"})


@pytest.mark.parametrize("code, f3db, spare", [
    (0, 40.4, True), (0, 39.6, False), (7, 39.6, True), (7, 40.4, False), (3, 42.0, True), (3, 38.0, True)])
def test_trim_end_code_spare(code, f3db, spare):
    found = crossings.faults("ac", {"code": code, "f3db_mhz": f3db})
    assert (found == []) == spare, found


def test_startup_faults():
    assert crossings.faults("bias_startup", {"settle_fast_us": 0.05, "settle_slow_us": 0}) == []
    assert crossings.faults("bias_startup", {"settle_fast_us": 99, "settle_slow_us": 1.5}) == [
        "unsettled after the 100 ns ramp", "settles after 1 us (1 ms ramp)"]


def test_ota_gm_off_replica():
    good = {"full_g": 310e-6, "full_cmr": 0.07, "one_g": 295e-6, "one_cmr": 0.07}
    assert crossings.faults("ota_ac", good) == []
    assert crossings.faults("ota_ac", good | {"one_g": 340e-6}) == ["CMFF-only OTA gm off the replica's by over 10%"]
    assert crossings.faults("ota_ac", good | {"full_g": 265e-6}) == ["full OTA gm off the replica's by over 10%"]


def test_cmloop_faults():
    assert crossings.faults("cmloop", {"code": 3, "pm_deg": 48.9}) == []
    with pytest.raises(crossings.CrossingError):
        crossings.faults("cmloop", {"code": 3})


def test_rows_held_at_crossings_are_judged():
    names = {row["name"] for row in crossings.judged_rows()}
    assert {"group_delay", "cm_phase_margin", "group_delay_ss_cold_hv", "cm_phase_margin_ff_cold_rchigh"} <= names
    assert "group_delay_mode1" not in names and "hd3_mode1_ss_hot_rclow" not in names


def test_unknown_bench():
    with pytest.raises(crossings.CrossingError):
        crossings.faults("hd", {})


# Verdicts and the written table

def test_row_verdicts():
    verdicts = crossings.rows_met((CASES / "crossing_sim.out").read_text())
    assert verdicts["f3db"][0] is True
    assert verdicts["group_delay"][0] is False
    assert verdicts["hd3"][0] is False
    assert set(verdicts) == {"f3db", "group_delay", "hd3"}


def test_judge_missing_run(tmp_path):
    figures, works, rows = crossings.judge("ac", tmp_path, "ss_cold_hv", {})
    assert works.startswith("no: ") and "no such file" in works and rows == "not measured"


def test_judge_ac_run(tmp_path):
    run = tmp_path / "spec" / "ac" / "fs_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text("No. of Data Rows : 401\nf3 = 5.3e7\nf3 = 4.8e7\n")
    (run / "post.log.cmd").write_text("python3 -m bessel.post ac\n")
    (run / "post.log").write_text("code = 7\nf3db_mhz = 40.9\nf3db_untrimmed_mhz = 52.1\ngd_dev_pct = 4.4\n")
    verdicts = {"f3db": (True, "met"), "group_delay": (True, "met")}
    figures, works, rows = crossings.judge("ac", tmp_path, "fs_hot", verdicts)
    assert figures == "code 7, f3db 40.90 MHz, untrimmed 52.10 MHz, group delay 4.40 %"
    assert works == "no: trim at end code 7 with no half step to spare"
    assert rows == "f3db met, group_delay met"


def test_rows_kept_at_their_own_corners():
    output = ("row group_delay, missed on the schematic: 6.8 % (at most 6) at ff_hot_lv\n"
              "row group_delay_ss_cold_hv, missed on the schematic: 6.8 % (at most 6) at ff_hot_lv\n"
              "row f3db, met on the schematic: 40.9 MHz (at least 37.6, at most 42.4) at ff_hot_lv\n")
    assert set(crossings.bench_rows(output, "ac", "ff_hot_lv")) == {"group_delay", "f3db"}
    assert set(crossings.bench_rows(output, "ac", "ss_cold_hv")) == {"group_delay", "group_delay_ss_cold_hv", "f3db"}
    assert crossings.bench_rows(output, "cmloop", "ff_hot_lv") == {}


def test_section_replaced():
    text = f"Intro\n\n{crossings.BEGIN}\nold table\n{crossings.END}\n\nAfter\n"
    section = crossings.render([("ff_hot_lv", "ota_op", "least Vds - Vdsat 12 mV", "yes", "no row")])
    written = crossings.replace_section(text, section)
    assert written.startswith("Intro\n\n" + crossings.BEGIN) and written.endswith(crossings.END + "\n\nAfter\n")
    assert "old table" not in written
    assert "   * - ff_hot_lv\n     - ota_op\n     - least Vds - Vdsat 12 mV\n     - yes\n     - no row" in written


def test_section_needs_markers():
    with pytest.raises(crossings.CrossingError):
        crossings.replace_section("Intro\n", "table")
    with pytest.raises(crossings.CrossingError):
        crossings.replace_section(f"{crossings.END}\n{crossings.BEGIN}\n", "table")
    with pytest.raises(crossings.CrossingError):
        crossings.replace_section(f"{crossings.BEGIN}\n{crossings.END}\n{crossings.BEGIN}\n", "table")
