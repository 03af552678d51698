"""Core null ratio tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from clovane.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_null.py"
spec = importlib.util.spec_from_file_location("core_null", SCRIPT)
core_null = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_null)

VIN = np.linspace(-0.06, 0.06, 41)


def sweep(c1, c3, c5=0.0, vin=VIN):
    return {"vin": vin, "vout": c1 * vin + c3 * vin**3 + c5 * vin**5 + 0.2}


def write(path, table):
    rows = ["v-sweep vin vout"]
    rows += [f"{v:.10e} {v:.10e} {y:.10e}" for v, y in zip(table["vin"], table["vout"])]
    path.write_text("\n".join(rows) + "\n")


def test_known_ratio():
    # main: a3 = -60; auxiliary at code 7, cross-coupled: -7 (b1 v + b3 v^3) with b3 = -15
    figures = core_null.null_ratio(sweep(-6.5, -60.0, 800.0), sweep(7 * 0.4, 7 * 15.0))
    assert figures["null_ratio"] == pytest.approx(4.0, rel=1e-6)
    assert figures["main_a3"] == pytest.approx(-60.0, rel=1e-6)
    assert figures["aux_b3"] == pytest.approx(-15.0, rel=1e-6)
    assert figures["aux_b1"] == pytest.approx(-0.4, rel=1e-6)


def test_code_scales_the_step():
    figures = core_null.null_ratio(sweep(-6.5, -60.0), sweep(3.5 * 0.4, 3.5 * 15.0), code=3.5)
    assert figures["null_ratio"] == pytest.approx(4.0, rel=1e-6)


def test_straight_pair_reads_negative():
    figures = core_null.null_ratio(sweep(-6.5, -60.0), sweep(-7 * 0.4, -7 * 15.0))
    assert figures["null_ratio"] == pytest.approx(-4.0, rel=1e-6)


def test_short_sweep_refused():
    short = np.linspace(-0.06, 0.06, 21)
    with pytest.raises(MeasureError, match="21 points"):
        core_null.null_ratio(sweep(-6.5, -60.0, vin=short), sweep(2.8, 105.0))


def test_lopsided_sweep_refused():
    with pytest.raises(MeasureError, match="vin spans"):
        core_null.null_ratio(sweep(-6.5, -60.0), sweep(2.8, 105.0, vin=VIN + 0.01))


def test_vanishing_auxiliary_cubic_reads_far_outside_the_row():
    figures = core_null.null_ratio(sweep(-6.5, -60.0), sweep(2.8, 1e-9))
    assert abs(figures["null_ratio"]) > 1e3


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "main.dat", sweep(-6.5, -60.0))
    write(tmp_path / "aux.dat", sweep(2.8, 105.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_null.main() == 0
    out = capsys.readouterr().out
    assert "null_ratio = 4" in out


def test_main_fails_on_missing_sweep(tmp_path, monkeypatch):
    write(tmp_path / "main.dat", sweep(-6.5, -60.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_null.main() == 1


def test_main_fails_on_garbled_sweep(tmp_path, monkeypatch):
    write(tmp_path / "main.dat", sweep(-6.5, -60.0))
    write(tmp_path / "aux.dat", sweep(2.8, 105.0))
    text = (tmp_path / "aux.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "aux.dat").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_null.main() == 1
