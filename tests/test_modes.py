"""Gain-mode record tests."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import modes  # noqa: E402


def _run(folder, bench, corner, text):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_figures_and_refusals_are_read(tmp_path):
    print("modes: figures read as printed, a bench's failure line kept as its refusal")
    _run(tmp_path / "a", "rf_gain", "tt_mode_1.0", "rf_gain: trim\ncg_db = 8.25\ncode = 4\n")
    figures, refusal = modes.read_figures(tmp_path / "a")
    assert figures == {"cg_db": 8.25, "code": 4.0} and refusal is None
    _run(tmp_path / "b", "model", "ss_hot_mode_2.0",
         "model: trim sweeps\nmodel failed: the trim refuses: residue 0.81 step\n")
    figures, refusal = modes.read_figures(tmp_path / "b")
    assert figures == {} and refusal.startswith("model failed: the trim refuses")
    # a missing run reads as no figures, and its cell as blank, never as a number
    assert modes.read_figures(tmp_path / "none") == ({}, None)


def test_page_marks_missing_figures_and_failures():
    results = {("rf_gain", "tt", 1): ({"cg_db": 8.25, "code": 4.0}, None, 0),
               ("model", "tt", 1): ({}, "model failed: no figure", 1)}
    text = modes.page(results, ["tt"], [], "make modes", "today", 10)
    row = next(l for l in text.splitlines() if l.startswith("| tt |") and "8.25" in l)
    assert "no figure" in row
    assert "- model at tt, low power: model failed: no figure" in text
