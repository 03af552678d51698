"""Datasheet plot tests"""

import importlib.util
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

MODEL = CASES / "plot_datasheet" / "model.json"
RECORDS = CASES / "records"
VIN = np.linspace(-0.06, 0.06, 41)
POLE = 250e6


def edit(source, target, **changes):
    """A copy of a JSON case with some keys changed (a value of None removes the key)."""
    data = json.loads(Path(source).read_text())
    for key, value in changes.items():
        if value is None:
            data.pop(key)
        else:
            data[key] = value
    target.write_text(json.dumps(data))
    return target


def write_if_band(path, header=False, pole=POLE):
    freq = np.logspace(6, 10, 201)
    gain = 12.0 - 10 * np.log10(1 + (freq / pole) ** 2)
    rows = ([" frequency gdb"] if header else []) + [f" {f:e} {g:e} " for f, g in zip(freq, gain)]
    path.write_text("\n".join(rows) + "\n")
    return path


def expected_pole(pole=POLE):
    drop = 3.0 + 10 * math.log10(1 + (1e6 / pole) ** 2)
    return pole * math.sqrt(10 ** (drop / 10) - 1)


def sweep_table(c1, c3, cm=0.8):
    y = c1 * VIN + c3 * VIN**3
    return {"vin": VIN, "atbp": cm + y / 2, "atbn": cm - y / 2, "vcm": np.full(VIN.size, 0.95)}


def write_sweep(path, table):
    rows = ["v-sweep vin atbp atbn vcm"]
    rows += [f"{1.1 * v:.10e} {v:.10e} {p:.10e} {n:.10e} {c:.10e}"
             for v, p, n, c in zip(table["vin"], table["atbp"], table["atbn"], table["vcm"])]
    path.write_text("\n".join(rows) + "\n")


# main pair a1 = 2, a3 = -60; auxiliary b1 = 0.1, b3 = -16 a code step: a3/b3 = 3.75, code 4
SWEEPS = {"main": sweep_table(2.0, -60.0), "aux": sweep_table(-0.7, 112.0),
          "both": sweep_table(2.0 - 0.4, -60.0 + 64.0)}


# ---- model figures

def test_model_series_are_the_figures_by_code():
    figures = plots.read_model(MODEL)
    assert plots.code_series(figures, "iip3") == ([0, 1, 2, 3, 4, 5, 6, 7],
                                                  [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    codes, cg = plots.code_series(figures, "cg")
    assert cg[0] == 10.0 and cg[7] == pytest.approx(6.5)
    assert plots.code_series(figures, "nf")[1][3] == pytest.approx(12.3)
    assert figures["code"] == 4 and figures["code_model"] == 5


def test_model_slope_lines_meet_at_the_intercept():
    figures = plots.read_model(MODEL)
    fund, im3 = plots.slope_lines(figures, [-25.0, -15.0, 5.0])
    # IIP3 5 dBm read at -25 dBm: the product is 2 * 30 dB under the tone there
    assert list(fund) == pytest.approx([0.0, 10.0, 30.0])
    assert list(im3) == pytest.approx([-60.0, -30.0, 30.0])


def test_missing_model_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_model(tmp_path / "model.json")


@pytest.mark.parametrize("change, message", [
    ({"iip3_code3_dbm": None}, "no iip3_code3_dbm"),
    ({"cg_db": "8.0"}, "not a finite number"),
    ({"nf_code0_db": True}, "not a finite number"),
    ({"code": 4.5}, "not a code"),
    ({"code_model": 8}, "not a code"),
])
def test_garbled_model_fails(tmp_path, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_model(edit(MODEL, tmp_path / "model.json", **change))


def test_model_that_is_no_json_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(MODEL.read_text().replace('"cg_db": 8.0', '"cg_db": NaN'))
    with pytest.raises(plots.PlotError, match="cg_db is nan"):
        plots.read_model(path)
    path.write_text(MODEL.read_text()[:-10])
    with pytest.raises(plots.PlotError, match="cannot be read as JSON"):
        plots.read_model(path)


# ---- transistor records

def test_code_sweep_record():
    record = plots.read_record(RECORDS / "code_sweep.json", "code_sweep")
    assert record["code"] == list(range(8)) and record["trim_code"] == 4
    assert record["iip3_dbm"][4] == 7.6 and record["cg_db"][0] == 9.6
    assert record["view"] == "extracted" and record["p_dbm"] == -25.0


def test_slope_record_against_its_fundamental_at_minus_25():
    points = plots.slope_points(plots.read_record(RECORDS / "slope.json", "slope"))
    assert points["fund_slope"] == pytest.approx(1.0) and points["im3_slope"] == pytest.approx(3.0)
    assert list(points["fund"]) == pytest.approx([-10.0, -5.0, 0.0, 5.0])
    # IIP3 7 dBm: the product lies 64 dB under the tone at -25 dBm
    assert list(points["im3"]) == pytest.approx([-94.0, -79.0, -64.0, -49.0])
    assert points["floor"][0] == pytest.approx(-108.0)


def test_absent_record_is_none_but_a_garbled_one_fails(tmp_path):
    assert plots.optional_record(tmp_path / "slope.json", "slope") is None
    path = edit(RECORDS / "slope.json", tmp_path / "slope.json", view="layout")
    with pytest.raises(plots.PlotError, match="view"):
        plots.optional_record(path, "slope")


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_record(tmp_path / "code_sweep.json", "code_sweep")


@pytest.mark.parametrize("kind, change, message", [
    ("code_sweep", {"iip3_dbm": [1.0, 2.0]}, "2 values, not 8"),
    ("code_sweep", {"code": [0, 1, 1, 3, 4, 5, 6, 7]}, "not distinct and ascending"),
    ("code_sweep", {"trim_code": None}, "no trim_code"),
    ("code_sweep", {"iip3": [1.0]}, "unknown iip3"),
    ("code_sweep", {"run": ""}, "not a name"),
    ("slope", {"p_dbm": [-20, -25, -30, -35]}, "rising order"),
    ("slope", {"im3_dbm": [-27, -96, -81, -66]}, r"not below the fundamental at \[-35.0\]"),
    ("slope", {"fund_dbm": [-27, -22, "x", -12]}, r"fund_dbm\[2\] is 'x'"),
    ("slope", {"floor_dbm": [-125, -125]}, "2 values, not 4"),
])
def test_garbled_record_fails(tmp_path, kind, change, message):
    path = edit(RECORDS / f"{kind}.json", tmp_path / f"{kind}.json", **change)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_record(path, kind)


# ---- IF band

@pytest.mark.parametrize("header", [False, True])
def test_if_band_pole(tmp_path, header):
    freq, gain = plots.read_if_band(write_if_band(tmp_path / "if_band.dat", header))
    assert freq.size == 201 and gain[0] == pytest.approx(12.0, abs=1e-3)
    assert plots.pole_hz(freq, gain) == pytest.approx(expected_pole(), rel=3e-3)


def test_if_band_without_a_pole_fails(tmp_path):
    freq, gain = plots.read_if_band(write_if_band(tmp_path / "if_band.dat", pole=1e12))
    with pytest.raises(plots.PlotError, match="never falls 3 dB"):
        plots.pole_hz(freq, gain)


def test_missing_if_band_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_if_band(tmp_path / "if_band.dat")


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:5], "5 points"),
    (lambda lines: lines[:3] + [lines[3] + " 1.0"] + lines[4:], "is not a frequency and a gain"),
    (lambda lines: lines[:3] + [" 2.0e+06 12.0x "] + lines[4:], "is not a frequency and a gain"),
    (lambda lines: lines[1:3] + lines[:1] + lines[3:], "not positive and rising"),
    (lambda lines: lines[60:], "does not reach 1 MHz"),
    (lambda lines: [], "empty file"),
])
def test_garbled_if_band_fails(tmp_path, garble, message):
    path = write_if_band(tmp_path / "if_band.dat")
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError, match=message):
        plots.read_if_band(path)


# ---- trim sweeps

def test_trim_summary_of_known_sweeps():
    summary = plots.trim_summary(SWEEPS, vdd=1.8)
    assert summary["code"] == 4 and summary["ratio"] == pytest.approx(3.75, rel=1e-6)
    assert summary["a3"] == pytest.approx(-60.0, rel=1e-6)
    assert summary["b3"] == pytest.approx(-16.0, rel=1e-6)
    assert summary["c3_both"] == pytest.approx(4.0, rel=1e-4)
    codes, c3 = plots.composite_c3(summary)
    assert c3[0] == pytest.approx(-60.0, rel=1e-6) and c3[7] == pytest.approx(52.0, rel=1e-6)


def test_nonlinear_part_is_the_cubic():
    table = dict(SWEEPS["main"], atbp=SWEEPS["main"]["atbp"] + 0.01)
    vin, rest, cubic, c3 = plots.nonlinear_part(table)
    assert c3 == pytest.approx(-60.0, rel=1e-6)
    assert rest[-1] == pytest.approx(-60.0 * 0.06**3, rel=1e-6)
    assert cubic[0] == pytest.approx(60.0 * 0.06**3, rel=1e-6)


def test_sweeps_in_a_run_folder(tmp_path):
    for name, table in SWEEPS.items():
        write_sweep(tmp_path / f"sweep_{name}.dat", table)
    tables = plots.read_sweeps(tmp_path)
    assert plots.trim_summary(tables, 1.8)["code"] == 4
    (tmp_path / "sweep_both.dat").write_text("v-sweep vin atbp atbn\n0 0 0.8 0.8\n")
    with pytest.raises(plots.PlotError, match="missing column"):
        plots.read_sweeps(tmp_path)
    (tmp_path / "sweep_aux.dat").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_sweeps(tmp_path)


def test_refused_trim_fails():
    straight = dict(SWEEPS, aux=sweep_table(0.7, -112.0))
    with pytest.raises(plots.PlotError, match="aux_straight"):
        plots.trim_summary(straight, vdd=1.8)


def test_supply_from_the_run_header(tmp_path):
    (tmp_path / "header.spice").write_text(".temp -40\n.param vdd=1.71\n")
    assert plots.read_vdd(tmp_path) == 1.71
    (tmp_path / "header.spice").write_text(".temp -40\n")
    with pytest.raises(plots.PlotError, match="no single .param vdd"):
        plots.read_vdd(tmp_path)


def test_view_from_the_netlists(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(plots.PlotError, match="cannot tell"):
        plots.view_of(tmp_path)
    (tmp_path / "netlists" / "core.schematic.spice").write_text("")
    assert plots.view_of(tmp_path) == "schematic"
    (tmp_path / "netlists" / "core.spice").write_text("")
    with pytest.raises(plots.PlotError, match="cannot tell"):
        plots.view_of(tmp_path)
    (tmp_path / "netlists" / "core.schematic.spice").unlink()
    assert plots.view_of(tmp_path) == "extracted core"


# ---- the whole script

@pytest.fixture
def run(tmp_path):
    """A run folder with every input at every corner, and the records."""
    root = tmp_path / "run"
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / "core.spice").write_text("")
    for corner in plots.CORNERS:
        for bench in ("model", "if_band", "rf_gain"):
            (root / "spec" / bench / corner).mkdir(parents=True)
        shutil.copy(MODEL, root / "spec" / "model" / corner / "model.json")
        write_if_band(root / "spec" / "if_band" / corner / "if_band.dat")
        for name, table in SWEEPS.items():
            write_sweep(root / "spec" / "rf_gain" / corner / f"sweep_{name}.dat", table)
        (root / "spec" / "rf_gain" / corner / "header.spice").write_text(".param vdd=1.8\n")
    return root


def test_every_plot_is_drawn(run, tmp_path, capsys):
    import matplotlib.image

    out = tmp_path / "plots"
    assert plots.main([str(run), "--records", str(RECORDS), "--out", str(out)]) == 0
    for name in plots.PLOTS:
        assert matplotlib.image.imread(out / f"{name}.png").shape[:2] == (400, 600)
    assert f"wrote {out / 'if_band.png'}" in capsys.readouterr().out


def test_a_missing_input_fails_and_is_named(run, tmp_path, capsys):
    (run / "spec" / "model" / "ss_hot" / "model.json").unlink()
    out = tmp_path / "plots"
    assert plots.main([str(run), "--records", str(RECORDS), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "ss_hot/model.json: no such file" in err
    assert "3 plots not drawn: iip3_code, cg_code, nf_code" in err
    assert (out / "im3_slope.png").is_file() and not (out / "iip3_code.png").exists()


def test_fewer_corners_are_named(run, tmp_path, capsys):
    (run / "spec" / "model" / "ss_hot" / "model.json").unlink()
    out = tmp_path / "plots"
    args = [str(run), "--records", str(RECORDS), "--out", str(out), "--only", "iip3_code",
            "--corners", "tt", "ff_hot"]
    assert plots.main(args) == 0
    text = capsys.readouterr().out
    assert "corners tt, ff_hot only" in text and "ss_hot" not in text
