"""Trim tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clovane.measure import poly_eval
from clovane.trim import (
    BadSweepInput,
    SweepFit,
    TrimRefused,
    fit_sweep,
    gain_at_code,
    load_sweep,
    pick_code,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# A main pair like the design's: compressive cubic, a little fifth order (V/V, V/V^3, V/V^5).
A1, A3, A5 = 2.0, -60.0, 3000.0
B1, B5 = 0.1, 900.0  # aux per code step; b3 set per test


def sweep(c, n=41, v_s=0.060, lo=None, cm=0.8, vcm=None, clip=None, atbp_shift=None):
    """Table dict of a sweep of y = sum c[k] vin^k, as the trim reads it."""
    lo = -v_s if lo is None else lo
    vin = np.linspace(lo, v_s, n)
    y = poly_eval(c, vin)
    if clip is not None:
        y = np.clip(y, -clip, clip)
    atbp, atbn = cm + y / 2, cm - y / 2
    if atbp_shift is not None:
        atbp = atbp + atbp_shift(vin)
    vcm_v = np.full(n, 0.9) if vcm is None else vcm(vin)
    return {"v-sweep": 1.1 * vin, "vin": vin, "atbp": atbp, "atbn": atbn, "vcm": vcm_v}


def main_sweep(a1=A1, a3=A3, a5=A5, **kw):
    return sweep([0.002, a1, 0.5, a3, -40.0, a5], **kw)  # small offset and even terms


def aux_sweep(b1, b3, b5=B5, code=7, **kw):
    # the aux pair alone at CODE=7: y = -7 (b1 v + b3 v^3 + b5 v^5)
    return sweep([-0.001, -code * b1, 0.3, -code * b3, 20.0, -code * b5], **kw)


def both_sweep(g_t, c3, c5=A5 - 4 * B5, **kw):
    return sweep([0.001, g_t, 0.2, c3, -10.0, c5], **kw)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[k] for k in names])
    with open(path, "w") as fh:
        fh.write("# synthetic sweep\n" + " ".join(names) + "\n")
        for r in rows:
            fh.write(" ".join(f"{v:.12e}" for v in r) + "\n")
    return path


def refused(reason, fn, *args, **kw):
    with pytest.raises(TrimRefused) as info:
        fn(*args, **kw)
    assert info.value.reason == reason, str(info.value)
    return info.value


# ---------------------------------------------------------------- fit_sweep


def test_fit_sweep_known_coefficients():
    f = fit_sweep(main_sweep(), label="main")
    assert f.c[1] == pytest.approx(A1, rel=1e-9)
    assert f.c[3] == pytest.approx(A3, rel=1e-7)
    assert f.c[5] == pytest.approx(A5, rel=1e-5)
    assert f.c_inner[3] == pytest.approx(A3, rel=1e-6)
    assert f.c3_disagreement < 1e-6
    assert f.n_points == 41 and f.half_span == pytest.approx(0.060)
    assert f.vcm_move == 0.0


def test_fit_sweep_reads_the_good_case_file():
    f = fit_sweep(load_sweep(CASES / "sweep_good.dat"), label="main")
    assert f.c[1] == pytest.approx(2.0, rel=1e-7)
    assert f.c[3] == pytest.approx(-60.0, rel=1e-5)


def test_clipped_sweep_refused():
    peak = abs(poly_eval([0, A1, 0, A3], 0.060))
    good = sweep([0, A1, 0, A3])
    fit_sweep(good)
    e = refused("fit_disagree", fit_sweep, sweep([0, A1, 0, A3], clip=0.8 * peak), label="main")
    assert "clipped" in str(e)
    # the clip alone does not leave the ATB window: only the fit agreement catches it
    assert fit_sweep(sweep([0, A1, 0, A3], clip=0.8 * peak), check_agreement=False)


def test_clipped_aux_sweep_refused():
    peak = abs(poly_eval([0, -7 * B1, 0, -7 * A3 / 4.2], 0.060))
    refused("fit_disagree", pick_code, main_sweep(),
            aux_sweep(B1, A3 / 4.2, b5=0.0, clip=0.8 * peak))


@pytest.mark.parametrize("side", ["atbp", "atbn"])
@pytest.mark.parametrize("edge", ["low", "high"])
def test_atb_window(side, edge):
    t = main_sweep()
    # move one single-ended level by 10 mV past the window at one end of the sweep only
    target = 0.25 - 0.01 if edge == "low" else 1.35 + 0.01
    i = int(np.argmin(t[side])) if edge == "low" else int(np.argmax(t[side]))
    t[side] = t[side].copy()
    t[side][i] = target
    refused("atb_window", fit_sweep, t, check_agreement=False)


def test_atb_window_from_vdd_and_arguments():
    t = main_sweep(cm=1.3)  # levels up to about 1.354 V
    refused("atb_window", fit_sweep, t)  # vdd 1.8: window top 1.35 V
    fit_sweep(t, vdd=1.89)  # window top 1.44 V
    fit_sweep(t, atb_max=1.4)
    refused("atb_window", fit_sweep, main_sweep(cm=0.3))  # levels down to 0.246 V
    fit_sweep(main_sweep(cm=0.3), atb_min=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_vcm_movement(sign):
    moved = lambda mv: (lambda v: 0.9 + sign * mv * 1e-3 * (v / 0.06) ** 2)
    refused("vcm_moved", fit_sweep, main_sweep(vcm=moved(6.0)))
    assert fit_sweep(main_sweep(vcm=moved(4.0))).vcm_move == pytest.approx(4e-3)
    ramp = lambda v: 0.9 + sign * 0.05 * v  # 6 mV end to end, monotonic
    refused("vcm_moved", fit_sweep, main_sweep(vcm=ramp))


def test_points_and_span():
    fit_sweep(main_sweep(n=21))
    refused("points", fit_sweep, main_sweep(n=20))
    fit_sweep(main_sweep(v_s=0.055))  # within 10% of 60 mV
    fit_sweep(main_sweep(v_s=0.065))
    refused("span", fit_sweep, main_sweep(v_s=0.050))
    refused("span", fit_sweep, main_sweep(v_s=0.070))
    refused("span", fit_sweep, main_sweep(lo=-0.045))  # one-sided: -45..+60 mV
    refused("span", fit_sweep, main_sweep(lo=0.0))
    fit_sweep(main_sweep(v_s=0.150), v_s=0.150)  # another span, when asked for


def test_missing_and_garbled_inputs(tmp_path):
    for path, text in [
        (tmp_path / "absent.dat", "no such file"),
        (CASES / "sweep_empty.dat", "empty file"),
        (CASES / "sweep_garbled.dat", "not a number"),
        (CASES / "sweep_no_vcm.dat", "missing column"),
    ]:
        with pytest.raises(BadSweepInput, match=text) as info:
            load_sweep(path)
        assert info.value.reason == "input"
    t = main_sweep()
    del t["vcm"]
    with pytest.raises(BadSweepInput):
        fit_sweep(t)
    t = main_sweep()
    t["atbn"] = t["atbn"].copy()
    t["atbn"][3] = np.nan
    with pytest.raises(BadSweepInput):
        fit_sweep(t)


# ---------------------------------------------------------------- pick_code


def pick(a3, b3, a1=A1, b1=B1):
    return pick_code(main_sweep(a1=a1, a3=a3), aux_sweep(b1, b3))


def test_pick_known_code_both_orders():
    x, y = -60.0, -60.0 / 4.2
    r = pick(x, y)
    assert r.code == 4
    assert r.ratio == pytest.approx(4.2, rel=1e-6)
    assert r.a1 == pytest.approx(A1, rel=1e-9) and r.b1 == pytest.approx(B1, rel=1e-7)
    assert r.a3 == pytest.approx(x, rel=1e-6) and r.b3 == pytest.approx(y, rel=1e-6)
    r = pick(y, x)  # swapped: a3/b3 = 0.238
    assert r.code == 0
    assert r.ratio == pytest.approx(1 / 4.2, rel=1e-5)


@pytest.mark.parametrize("ratio,code", [(7.4, 7), (-0.4, 0), (6.6, 7), (6.4, 6), (0.4, 0),
                                        (0.6, 1), (3.0, 3)])
def test_pick_accepted_ratios(ratio, code):
    assert pick(A3, A3 / ratio).code == code


@pytest.mark.parametrize("ratio", [7.6, 8.0, 20.0, -0.6, -4.0])
def test_pick_refused_ratios(ratio):
    e = refused("code_range", pick, A3, A3 / ratio)
    assert "outside 0..7" in str(e)


def test_pick_straight_wired_aux():
    # wired straight, the aux pair adds to the main pair: c1 and c3 of its sweep flip sign
    straight = sweep([0.0, +7 * B1, 0.0, +7 * (A3 / 4.2), 0.0, 0.0])
    e = refused("aux_straight", pick_code, main_sweep(), straight)
    assert "straight" in str(e)
    # the same with a main pair of negative gain polarity
    neg_main = main_sweep(a1=-A1, a3=-A3)
    assert pick_code(neg_main, aux_sweep(-B1, -A3 / 4.2)).code == 4
    refused("aux_straight", pick_code, neg_main, aux_sweep(B1, A3 / 4.2))


def test_pick_takes_fits_and_checks_them():
    m = fit_sweep(main_sweep(), label="main")
    x = fit_sweep(aux_sweep(B1, A3 / 4.2), label="aux")
    assert isinstance(m, SweepFit)
    assert pick_code(m, x).code == 4
    peak = abs(poly_eval([0, A1, 0, A3], 0.060))
    clipped = fit_sweep(sweep([0, A1, 0, A3], clip=0.8 * peak), check_agreement=False)
    refused("fit_disagree", pick_code, clipped, x)


def test_pick_passes_checks_to_sweeps():
    refused("atb_window", pick_code, main_sweep(), aux_sweep(B1, A3 / 4.2), atb_max=0.84)
    tilted = aux_sweep(B1, A3 / 4.2, vcm=lambda v: 0.9 + 0.1 * v)
    refused("vcm_moved", pick_code, main_sweep(), tilted)


# ---------------------------------------------------------------- gain_at_code


def test_gain_known_answer():
    b3 = A3 / 4.2
    g_t = A1 - 4 * B1
    r = gain_at_code(both_sweep(g_t, A3 - 4 * b3), b3, code=4)
    assert r.g_t == pytest.approx(1.6, rel=1e-9)
    assert r.cg_pred_db == pytest.approx(20 * math.log10(1.6 * 2 / math.pi), abs=1e-6)
    assert r.cg_pred_db == pytest.approx(0.1604, abs=1e-3)
    assert r.residue == pytest.approx(0.2, rel=1e-4)
    assert r.code == 4
    neg = gain_at_code(both_sweep(-g_t, -(A3 - 4 * b3)), -b3)
    assert neg.g_t == pytest.approx(-1.6) and neg.cg_pred_db == pytest.approx(r.cg_pred_db)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_composite_residue(sign):
    b3 = A3 / 4.2
    gain_at_code(both_sweep(1.6, sign * 0.70 * b3), b3)
    gain_at_code(both_sweep(1.6, sign * 0.70 * b3), -b3)  # |b3| is what counts
    e = refused("no_null", gain_at_code, both_sweep(1.6, sign * 0.80 * b3), b3)
    assert "null was not reached" in str(e)
    refused("no_null", gain_at_code, both_sweep(1.6, A3), b3)  # aux off: the whole a3


def test_gain_refusals():
    b3 = A3 / 4.2
    refused("degenerate", gain_at_code, both_sweep(1.6, 0.0), 0.0)
    refused("atb_window", gain_at_code, both_sweep(1.6, 0.0, cm=1.33), b3)
    refused("points", gain_at_code, both_sweep(1.6, 0.0, n=15), b3)
    with pytest.raises(ValueError):
        gain_at_code(both_sweep(1.6, 0.0), float("nan"))


# ---------------------------------------------------------------- CLI


def cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "clovane.trim", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, line
        out[name] = float(value)
    return out


def test_cli_pick_and_gain(tmp_path):
    b3 = A3 / 4.2
    m = write(tmp_path / "main.dat", main_sweep())
    a = write(tmp_path / "aux.dat", aux_sweep(B1, b3))
    p = cli("pick", "--main", m, "--aux", a)
    assert p.returncode == 0, p.stderr
    v = parse(p.stdout)
    assert list(v) == ["code", "a1", "a3", "b1", "b3"]
    assert v["code"] == 4 and p.stdout.startswith("code = 4\n")
    assert v["a3"] == pytest.approx(A3, rel=1e-6) and v["b3"] == pytest.approx(b3, rel=1e-6)
    assert v["b1"] == pytest.approx(B1, rel=1e-6)
    bth = write(tmp_path / "both.dat", both_sweep(A1 - 4 * B1, A3 - 4 * b3))
    g = cli("gain", "--both", bth, "--b3", v["b3"], "--code", 4)
    assert g.returncode == 0, g.stderr
    w = parse(g.stdout)
    assert w["g_t"] == pytest.approx(1.6, rel=1e-6)
    assert w["cg_pred_db"] == pytest.approx(0.1604, abs=1e-3)


def test_cli_refusals_exit_1(tmp_path):
    m = write(tmp_path / "main.dat", main_sweep())
    weak = write(tmp_path / "weak.dat", aux_sweep(B1, A3 / 7.6))
    p = cli("pick", "--main", m, "--aux", weak)
    assert p.returncode == 1
    assert p.stdout == "" and "code_range" in p.stderr
    # the ATB window from --vdd: a sweep at 1.3 V common mode fails at 1.8 V, passes at 1.89 V
    hi = write(tmp_path / "hi.dat", main_sweep(cm=1.3))
    a = write(tmp_path / "aux.dat", aux_sweep(B1, A3 / 4.2))
    p = cli("pick", "--main", hi, "--aux", a)
    assert p.returncode == 1 and "atb_window" in p.stderr and p.stdout == ""
    assert cli("pick", "--main", hi, "--aux", a, "--vdd", 1.89).returncode == 0
    assert cli("pick", "--main", hi, "--aux", a, "--atb-max", 1.4).returncode == 0
    bth = write(tmp_path / "both.dat", both_sweep(1.6, 0.8 * A3 / 4.2))
    g = cli("gain", "--both", bth, "--b3", A3 / 4.2)
    assert g.returncode == 1 and "no_null" in g.stderr and g.stdout == ""


def test_cli_bad_input_exit_2(tmp_path):
    a = write(tmp_path / "aux.dat", aux_sweep(B1, A3 / 4.2))
    for bad in (tmp_path / "absent.dat", CASES / "sweep_empty.dat",
                CASES / "sweep_garbled.dat", CASES / "sweep_no_vcm.dat"):
        p = cli("pick", "--main", bad, "--aux", a)
        assert p.returncode == 2, (bad, p.stderr)
        assert p.stdout == "" and "bad input" in p.stderr
    bth = write(tmp_path / "both.dat", both_sweep(1.6, 0.0))
    assert cli("gain", "--both", bth, "--b3", "x1").returncode == 2
    assert cli("gain", "--both", bth, "--b3", "nan").returncode == 2
    assert cli("gain", "--both", bth).returncode == 2  # no --b3
    assert cli("pick", "--main", a).returncode == 2  # no --aux
    assert cli("pick", "--main", a, "--aux", a, "--atb-min", 2.0).returncode == 2
