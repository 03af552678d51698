"""Crossings table tests"""

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


@pytest.fixture
def run(tmp_path):
    """A copy of the known run, with its wall times set: 100 s for rf_gain, 37 s for startup."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "crossings", folder)
    for output, seconds in (("spec/rf_gain/ss_low_hot/command.log", 100), ("spec/startup/sf_1v71_cold/run.log", 37)):
        os.utime(folder / (output + ".cmd"), (1000, 1000))
        os.utime(folder / output, (1000 + seconds, 1000 + seconds))
    return folder


def by_place(runs):
    return {(one["bench"], one["corner"]): one for one in runs}


# ---- a known run

def test_known_run_figures_and_verdicts(run):
    report, runs, extracted, unreadable = table.collect(run / "crossings.toml", run)
    assert report["verdict"] == "FAIL" and report["version"] == "1.6c"
    assert extracted == [] and unreadable == []
    places = by_place(runs)
    assert list(places) == [("rf_gain", "ss_low_hot"), ("startup", "sf_1v71_cold"), ("startup", "fs_1v89_hot"),
                            ("startup", "sf_1v89_hot")]

    gain = places["rf_gain", "ss_low_hot"]
    assert gain["figures"]["cg_db"] == pytest.approx(5.89092, rel=1e-9)
    assert gain["figures"]["cg_minus_test_db"] == pytest.approx(-0.542788, rel=1e-9)
    assert list(gain["figures"])[:3] == ["cg_db", "cg_pred_db", "cg_minus_test_db"]
    assert gain["seconds"] == pytest.approx(100)
    assert [row["status"] for row in gain["rows"]] == ["pass", "fail"]
    assert table.result(gain) == "missed: aux_sweep_load_margin 0.09943 V (≥ 0.1 V)"


def test_deck_output_skips_meas_lines(run):
    _, runs, _, _ = table.collect(run / "crossings.toml", run)
    start = by_place(runs)["startup", "sf_1v71_cold"]
    assert start["figures"] == {"swing_ratio": 0.873, "cross_frac": 0.738333, "duty_min": 0.535}
    assert start["seconds"] == pytest.approx(37)
    assert table.result(start) == "missed: lo_startup 0.873 (≥ 0.9)"


def test_failed_run_is_kept_with_its_reason(run):
    _, runs, _, _ = table.collect(run / "crossings.toml", run)
    broken = by_place(runs)["startup", "fs_1v89_hot"]
    assert broken["figures"] == {} and broken["output"] is None
    assert table.result(broken) == "failed: lo_startup has no value (see Misses)"
    assert broken["rows"][0]["text"] == "1 of 1 runs gave no value: at fs_1v89_hot, ngspice: timestep too small"


def test_row_with_no_value_reads_failed_not_missed(run):
    _, runs, _, _ = table.collect(run / "crossings.toml", run)
    unsettled = by_place(runs)["startup", "sf_1v89_hot"]
    assert unsettled["figures"] == {"vcm_rf_v": 0.409502, "vcm_rf_dev_mv": 669.389}
    assert table.result(unsettled) == "failed: lo_startup has no value (see Misses)"
    assert unsettled["notes"] == ["startup: VCM_RF lies 669.389 mV from its DC value (10 mV allowed): no swing_ratio"]


def test_passives_labels():
    assert table.passives({"res": "low", "cap": "low"}) == "low"
    assert table.passives({}) == "typical"
    assert table.passives({"res": "low", "cap": "high"}) == "res low, cap high"


def test_page_keeps_every_run_and_fails_on_misses(run):
    page = run / "page.rst"
    code = table.main([str(run / "crossings.toml"), str(run), str(page), "--command", "signoff run x.toml"])
    text = page.read_text()
    assert code == 1
    assert text.startswith("Test page\n=========\n\nHand-written part.\n")
    assert "Old figures." not in text
    assert "**0.09943**" in text and "**0.873**" in text
    assert text.count("   * - ") == 4 + 2  # four runs and two headers
    assert "timestep too small" in text
    assert "``lo_startup.sf_1v89_hot`` (startup at sf_1v89_hot), failed" in text
    assert "The bench printed: startup: VCM_RF lies 669.389 mV" in " ".join(text.split())
    assert "whose verdict was FAIL" in text and "They are from the schematic" in text


def test_page_names_an_extracted_block(run):
    config = run / "crossings.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\nparasitics = "c"\n')
    _, _, extracted, _ = table.collect(config, run)
    assert extracted == [("core", "c")]
    page = run / "page.rst"
    table.main([str(config), str(run), str(page), "--command", "x"])
    text = " ".join(page.read_text().split())
    assert "the extracted layout of core (C parasitics) and the schematic of every other block" in text
    assert "They are from the schematic" not in text


# ---- garbled or missing input

def test_garbled_report_fails(run):
    shutil.copy(CASES / "crossings_garbled" / "report.json", run / "report.json")
    with pytest.raises(table.CrossingsError, match="garbled"):
        table.load_report(run)


def test_garbled_report_leaves_the_page(run):
    shutil.copy(CASES / "crossings_garbled" / "report.json", run / "report.json")
    page = run / "page.rst"
    before = page.read_text()
    assert table.main([str(run / "crossings.toml"), str(run), str(page), "--command", "x"]) == 2
    assert page.read_text() == before


def test_report_with_a_figure_that_is_no_number_fails(run):
    text = (run / "report.json").read_text().replace('"spec.lo_startup.sf_1v71_cold": 0.873', '"spec.lo_startup.sf_1v71_cold": "0.873"')
    (run / "report.json").write_text(text)
    with pytest.raises(table.CrossingsError, match="garbled"):
        table.load_report(run)


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(table.CrossingsError, match="no report"):
        table.load_report(run)


def test_garbled_figure_line_fails():
    text = (CASES / "crossings_garbled" / "command.log").read_text()
    with pytest.raises(table.CrossingsError, match="code has no number"):
        table.parse_figures(text, "command.log")


def test_garbled_run_output_is_listed_and_fails(run):
    shutil.copy(CASES / "crossings_garbled" / "command.log", run / "spec/rf_gain/ss_low_hot/command.log")
    _, runs, _, unreadable = table.collect(run / "crossings.toml", run)
    assert len(unreadable) == 1 and "code has no number" in unreadable[0]
    assert by_place(runs)["rf_gain", "ss_low_hot"]["figures"] == {}


def test_figure_printed_twice_differently_fails():
    with pytest.raises(table.CrossingsError, match="twice"):
        table.parse_figures("cg_db = 5.9\ncg_db = 6.1\n", "command.log")


def test_page_without_marker_fails(run):
    page = run / "page.rst"
    page.write_text("No marker here.\n")
    assert table.main([str(run / "crossings.toml"), str(run), str(page), "--command", "x"]) == 2
    assert page.read_text() == "No marker here.\n"


def test_row_over_several_corners_is_refused(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "a"\n[[corner]]\nname = "b"\n'
                      '[[spec]]\nname = "r"\nfigure = "rf_gain.cg_db"\nmin = 3\ncorners = ["a", "b"]\n')
    with pytest.raises(table.CrossingsError, match="one corner"):
        table.load_config(config)


# ---- the model's columns

def model_run(corner, figures, status="pass"):
    rows = [{"name": f"model_code_gap.{corner}", "bench": "model", "figure": "code_gap", "min": None, "max": 1,
             "unit": "", "corners": [corner], "status": status, "text": "", "value": figures.get("code_gap")}]
    return {"bench": "model", "corner": corner, "settings": {"process": "ss", "vdd": 1.71, "temp": 85},
            "figures": figures, "seconds": 200.0, "output": None, "notes": [], "rows": rows}


def cells(lines, corner):
    start = lines.index(f"   * - {corner}")
    return [line.removeprefix("     - ") for line in lines[start + 1:] if line.startswith("     - ")]


def test_model_table_shows_the_rule_beside_its_rows():
    print("crossings_table: model columns, a run with the rule and one where it refused")
    ruled = model_run("ss_low_hot", {"code": 5, "code_model": 6, "code_gap": 1, "iip3_code3_dbm": 1.5, "code_rule": 6,
                                     "k_dc": 5.37, "rule_loss_db": 0.0, "trim_loss_db": 1.25})
    refused = model_run("ff_high_cold", {"code": 3, "code_model": 3, "code_gap": 0, "rule_refused": 1}, "fail")
    lines = table.table("model", [ruled, refused])
    header = cells(lines, "Crossing")
    assert header[4:12] == ["code_gap (≤ 1)", "code", "code_model", "code_rule", "k_dc", "rule_refused",
                            "rule_loss_db", "trim_loss_db"]
    assert not any("iip3_code3" in name for name in header)
    assert cells(lines, "ss_low_hot")[4:12] == ["1", "5", "6", "6", "5.37", "—", "0", "1.25"]
    assert cells(lines, "ff_high_cold")[4:12] == ["**0**", "3", "3", "—", "—", "1", "—", "—"]


def test_other_benches_show_every_printed_figure(run):
    _, runs, _, _ = table.collect(run / "crossings.toml", run)
    header = cells(table.table("startup", [by_place(runs)["startup", "sf_1v71_cold"]]), "Crossing")
    assert header[5:8] == ["cross_frac", "duty_min", "Run (s)"]
