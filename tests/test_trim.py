"""Trim tests"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clovane import bench
from clovane.measure import poly_eval
from clovane.trim import (
    BadSweepInput,
    SweepFit,
    TrimRefused,
    first_pair,
    fit_sweep,
    gain_at_code,
    load_sweep,
    pick_code,
    RF_OFFSET,
    rule_code,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# A main pair like the design's: compressive cubic, a little fifth order (V/V, V/V^3, V/V^5).
A1, A3, A5 = 2.0, -60.0, 3000.0
B1, B5 = 0.1, 900.0  # aux per code step; b3 set per test


def sweep(c, n=41, v_s=0.060, lo=None, cm=0.8, vcm=None, clip=None, atbp_shift=None,
          noise=None):
    """Table dict of a sweep of y = sum c[k] vin^k, as the trim reads it; noise is added to y."""
    lo = -v_s if lo is None else lo
    vin = np.linspace(lo, v_s, n)
    y = poly_eval(c, vin)
    if noise is not None:
        y = y + noise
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


# ---------------------------------------------------------------- rule_code

# The design's test-mode coefficients at tt (V/V, V/V^3), for the reading-noise cases
DESIGN_A1, DESIGN_A3, DESIGN_B1, DESIGN_B3 = -5.65, 27.8, -0.345, 7.08
K_DC_BUDGET = 0.1  # k_DC error from reading noise, steps
READING_NOISE = 10e-6  # V rms differential a point


class Part:
    """A part whose composite cubic nulls at k_null: c3(k) = scale (k_null - k) b3, with
    G_T(k) = a1 - k b1. Called with a code, it returns that code's TSEL=11 sweep."""

    def __init__(self, ratio, k_null, scale=1.0, a1=A1, a3=A3, b1=B1, noise=0.0, seed=1):
        self.b3 = a3 / ratio
        self.a1, self.b1 = a1, b1
        self.pick = pick_code(main_sweep(a1=a1, a3=a3), aux_sweep(b1, self.b3))
        self.k_null, self.scale = k_null, scale
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.calls = []

    def g_t(self, code):
        return self.a1 - code * self.b1

    def __call__(self, code):
        self.calls.append(code)
        noise = self.rng.normal(0.0, self.noise, 41) if self.noise else None
        return both_sweep(self.g_t(code), self.scale * (self.k_null - code) * self.b3,
                          noise=noise)


def rule(part, **kw):
    r = rule_code(part.pick, part, **kw)
    assert part.calls == list(r.swept) and len(set(part.calls)) == len(part.calls)
    return r


@pytest.mark.parametrize("ratio,k0", [(3.99, 3), (4.01, 4), (4.49, 4), (0.1, 0), (-0.49, 0),
                                      (6.4, 6), (6.8, 6), (7.4, 6)])
def test_first_pair(ratio, k0):
    assert first_pair(ratio) == k0


def test_rule_known_answer():
    # ss_hot on the extracted core: a3/b3 = 4.94, composite null 0.45 step below
    part = Part(4.94, 4.49)
    r = rule(part)
    assert part.calls == [4, 5]
    assert r.k_dc == pytest.approx(4.49, abs=1e-4)
    assert r.code == 5
    assert r.residue_code == 4 and r.residue == pytest.approx(0.49, abs=1e-4)
    assert r.g_t == pytest.approx(A1 - 5 * B1, rel=1e-6)
    assert r.cg_pred_db == pytest.approx(20 * math.log10((A1 - 5 * B1) * 2 / math.pi), abs=1e-5)
    assert r.gain.code == 5 and r.pick.ratio == pytest.approx(4.94, rel=1e-5)


def test_rule_null_above_ratio():
    # the same part with its null 0.43 step above a3/b3: the pick leaves the pair
    part = Part(4.94, 5.37)
    r = rule(part)
    assert part.calls == [4, 5, 6] and r.code == 6
    assert r.residue_code == 5 and r.residue == pytest.approx(0.37, abs=1e-4)
    assert r.g_t == pytest.approx(A1 - 6 * B1, rel=1e-6)


@pytest.mark.parametrize("ratio,k_null,code", [(3.92, 3.77, 4), (3.67, 3.40, 4), (4.94, 4.49, 5),
                                               (3.85, 3.79, 4)])
def test_rule_pair_brackets_the_corners(ratio, k_null, code):
    # a3/b3 and k_DC of the model bench at tt, ss_cold, ss_hot and ff_hot
    part = Part(ratio, k_null)
    r = rule(part)
    assert len(r.swept) == 2 and min(r.swept) < k_null < max(r.swept)
    assert r.code == code and r.code in r.swept


def test_rule_null_below_ratio():
    # tt on the extracted core: a3/b3 = 3.92, composite null 0.15 step below it
    part = Part(3.92, 3.77)
    r = rule(part)
    assert part.calls == [3, 4]
    assert r.k_dc == pytest.approx(3.77, abs=1e-4)
    assert r.code == 4 and r.residue_code == 4
    assert r.residue == pytest.approx(0.23, abs=1e-4)


def test_rule_offset_in_the_allowed_range():
    # 0.13 lets ss_hot reach the model's optimum; above 0.25 good parts land 0.75 step off
    assert 0.13 <= RF_OFFSET <= 0.25


@pytest.mark.parametrize("ratio,k_null,code", [(4.2, 4.29, 4), (4.2, 4.31, 5), (3.3, 3.29, 3),
                                               (3.3, 3.31, 4)])
def test_rule_rounds_the_offset_null_on_both_sides(ratio, k_null, code):
    r = rule(Part(ratio, k_null))
    assert r.code == code and r.k_dc == pytest.approx(k_null, abs=1e-4)


def test_rule_large_offset_part_is_not_refused():
    # a3/b3 = 4.00 with the null at 4.15: code 4 at the design offset, and still no refusal at
    # 0.39, since the residue is judged at the swept code nearest k_DC
    r = rule(Part(4.0, 4.15))
    assert r.code == 4 and r.residue == pytest.approx(0.15, abs=1e-4)
    r = rule(Part(4.0, 4.15), rf_offset=0.39)
    assert r.code == 5 and r.residue_code == 4 and r.residue == pytest.approx(0.15, abs=1e-4)
    assert r.gain.residue == pytest.approx(0.85, abs=1e-4)


@pytest.mark.parametrize("k_null,nearest,code", [(4.32, 4, 5), (4.68, 5, 5)])
def test_rule_residue_at_nearest_code_both_orders(k_null, nearest, code):
    # composite step twice b3: 0.64 step at the nearer code, 1.36 at the farther
    part = Part(4.0, k_null, scale=2.0)
    r = rule(part)
    assert r.code == code and r.residue_code == nearest
    assert r.residue == pytest.approx(0.64, abs=1e-4)
    assert r.gain.residue == pytest.approx(2 * abs(k_null - code), abs=1e-4)


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_rule_residue_boundary(offset):
    k_null = 4.5 + offset  # 0.1 step from the nearer code of the pair 4, 5
    r = rule(Part(4.0, k_null, scale=0.74 / 0.1))
    assert r.residue == pytest.approx(0.74, abs=1e-4)
    e = refused("no_null", rule, Part(4.0, k_null, scale=0.76 / 0.1))
    assert "null was not reached" in str(e)


@pytest.mark.parametrize("k_null,code", [(3.76, 4), (5.24, 5)])
def test_rule_null_just_inside_the_swept_codes(k_null, code):
    r = rule(Part(4.0, k_null))
    assert r.swept == (4, 5) and r.code == code


@pytest.mark.parametrize("k_null", [3.74, 5.26])
def test_rule_null_outside_the_swept_codes(k_null):
    part = Part(4.0, k_null)
    e = refused("null_outside", rule_code, part.pick, part)
    assert f"k_DC = {k_null:.3f}" in str(e)
    assert part.calls == [4, 5]  # refused before a third sweep


def test_rule_third_sweep_above_the_pair():
    part = Part(4.0, 5.35)
    r = rule(part)
    assert part.calls == [4, 5, 6] and r.code == 6
    assert r.k_dc == pytest.approx(5.35, abs=1e-4)
    assert r.residue_code == 5
    check_own_gain(r, part)


def test_rule_third_sweep_below_the_pair():
    part = Part(4.0, 3.28)
    r = rule(part)
    assert part.calls == [4, 5, 3] and r.code == 3
    assert r.residue_code == 3 and r.residue == pytest.approx(0.28, abs=1e-4)
    check_own_gain(r, part)


def check_own_gain(r, part):
    assert r.g_t == pytest.approx(part.g_t(r.code), rel=1e-6)
    assert r.gain.both.label == f"both{r.code}"


NEIGHBOUR_GAIN = ("sweeps[code], b3, code=code", "sweeps[nearest], b3, code=code")


def test_rule_neighbour_gain_is_caught(tmp_path):
    # G_T taken from the sweep nearest k_DC, on a copy of the module
    source = (ROOT / "clovane" / "trim.py").read_text()
    assert source.count(NEIGHBOUR_GAIN[0]) == 1
    path = tmp_path / "trim_neighbour.py"
    path.write_text(source.replace(*NEIGHBOUR_GAIN))
    spec = importlib.util.spec_from_file_location("trim_neighbour", path)
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    part = Part(4.0, 5.35)
    r = planted.rule_code(part.pick, part)
    assert r.code == 6
    with pytest.raises(AssertionError):
        check_own_gain(r, part)


def test_rule_top_clamp():
    # a3/b3 = 6.8 with the composite null 0.43 step above: code 7, no refusal
    part = Part(6.8, 7.23)
    r = rule(part)
    assert part.calls == [6, 7] and r.code == 7
    assert r.residue_code == 7 and r.residue == pytest.approx(0.23, abs=1e-4)
    refused("null_outside", rule, Part(6.8, 7.26))


def test_rule_bottom_clamp():
    r = rule(Part(0.3, -0.2))
    assert r.swept == (0, 1) and r.code == 0
    refused("null_outside", rule, Part(0.3, -0.26))


def test_rule_composite_must_step_towards_a_null():
    part = Part(4.0, 4.5)
    flat = lambda code: both_sweep(part.g_t(code), 0.5 * part.b3)
    refused("no_null", rule_code, part.pick, flat)
    rule(Part(4.0, 4.5, scale=0.51))
    refused("no_null", rule, Part(4.0, 4.5, scale=0.49))
    rising = lambda code: both_sweep(part.g_t(code), (code - 4.5) * part.b3)
    e = refused("no_null", rule_code, part.pick, rising)
    assert "does not step towards a null" in str(e)


def test_rule_missing_and_garbled_sweeps(tmp_path):
    part = Part(4.0, 4.5)
    with pytest.raises(BadSweepInput, match="no composite sweep at code 4"):
        rule_code(part.pick, lambda code: None)
    with pytest.raises(BadSweepInput, match="no such file"):
        rule_code(part.pick, lambda code: load_sweep(tmp_path / f"both{code}.dat"))
    with pytest.raises(BadSweepInput, match="not a number"):
        rule_code(part.pick, lambda code: load_sweep(CASES / "sweep_garbled.dat"))

    def garbled(code):
        t = part(code)
        if code == 5:
            t["atbp"] = t["atbp"].copy()
            t["atbp"][7] = np.inf
        return t

    with pytest.raises(BadSweepInput, match="both5"):
        rule_code(part.pick, garbled)
    refused("points", rule_code, part.pick, lambda code: both_sweep(1.6, 0.0, n=15))
    refused("atb_window", rule_code, part.pick, lambda code: both_sweep(1.6, 0.0, cm=1.33))


def k_dc_errors(noise, parts=200, **kw):
    """k_DC less the true null over seeded parts like the design at tt; a refusal counts as inf."""
    errors = []
    for seed in range(parts):
        part = Part(DESIGN_A3 / DESIGN_B3, 3.5, a1=DESIGN_A1, a3=DESIGN_A3, b1=DESIGN_B1,
                    noise=noise, seed=seed)
        try:
            errors.append(rule_code(part.pick, part, **kw).k_dc - 3.5)
        except TrimRefused:
            errors.append(math.inf)
    return np.array(errors)


def test_rule_reading_noise_budget():
    print(f"rule: k_DC error over 200 parts at {READING_NOISE * 1e6:.0f} uV rms")
    errors = k_dc_errors(READING_NOISE)
    rms = float(np.sqrt(np.mean(errors**2)))
    assert 0.014 < rms < 0.028  # about 0.028 step per 10 uV, times 0.71 at mid-pair
    assert np.max(np.abs(errors)) < K_DC_BUDGET
    print("rule: the same at ten times the noise")
    loud = k_dc_errors(10 * READING_NOISE)
    assert np.mean(np.abs(loud) > K_DC_BUDGET) > 0.5


class FakeRunner(bench.Runner):
    """A Runner without ngspice: sweeps come from a Part, and every sweep made is listed."""

    def __init__(self, part):
        self.vdd = 1.8
        self.part = part
        self.made = []

    def sweep(self, label, tsel, code, kinds=bench.SCHEMATIC_KINDS, probes=None):
        self.made.append((label, tsel, code))
        return self.part(code)


def test_runner_rule_reuses_the_trim_sweep():
    part = Part(4.0, 5.35)
    runner = FakeRunner(part)
    with pytest.raises(bench.BenchError, match="trim"):
        runner.rule(part.pick)
    assert part.pick.code == 4
    runner.sweeps = {"main": None, "aux": None, "both": part(4)}
    r = runner.rule(part.pick)
    assert r.code == 6 and r.swept == (4, 5, 6)
    assert runner.made == [("sweep_both5", 3, 5), ("sweep_both6", 3, 6)]
    assert set(runner.rule_sweeps) == {4, 5, 6}


def rule_files(tmp_path, part, codes):
    m = write(tmp_path / "main.dat", main_sweep())
    a = write(tmp_path / "aux.dat", aux_sweep(B1, part.b3))
    both = [f"{k}={write(tmp_path / f'both{k}.dat', part(k))}" for k in codes]
    return ["rule", "--main", m, "--aux", a] + [x for b in both for x in ("--both", b)]


def test_cli_rule(tmp_path):
    part = Part(4.0, 4.5)
    p = cli(*rule_files(tmp_path, part, [4, 5]))
    assert p.returncode == 0, p.stderr
    v = parse(p.stdout)
    assert list(v) == ["code", "k_dc", "ratio", "sweeps", "residue", "residue_code", "g_t",
                       "cg_pred_db", "b3"]
    assert v["code"] == 5 and v["k_dc"] == pytest.approx(4.5, abs=1e-4)
    assert v["ratio"] == pytest.approx(4.0, rel=1e-5) and v["sweeps"] == 2
    assert v["residue"] == pytest.approx(0.5, abs=1e-4)
    assert v["g_t"] == pytest.approx(A1 - 5 * B1, rel=1e-6)


def test_cli_rule_asks_for_its_sweeps(tmp_path):
    part = Part(4.0, 5.35)
    p = cli(*rule_files(tmp_path, part, []))
    assert p.returncode == 3 and p.stdout == "sweep_code = 4\nsweep_code = 5\n"
    assert "TSEL=11" in p.stderr
    p = cli(*rule_files(tmp_path, part, [4]))
    assert p.returncode == 3 and p.stdout == "sweep_code = 5\n"
    p = cli(*rule_files(tmp_path, part, [4, 5]))
    assert p.returncode == 3 and p.stdout == "sweep_code = 6\n"
    p = cli(*rule_files(tmp_path, part, [4, 5, 6]))
    assert p.returncode == 0, p.stderr
    v = parse(p.stdout)
    assert v["code"] == 6 and v["sweeps"] == 3
    assert v["g_t"] == pytest.approx(part.g_t(6), rel=1e-6)


def test_cli_rule_refusal_and_bad_input(tmp_path):
    args = rule_files(tmp_path, Part(4.0, 5.26), [4, 5])
    p = cli(*args)
    assert p.returncode == 1 and "null_outside" in p.stderr and p.stdout == ""
    good = rule_files(tmp_path, Part(4.0, 4.5), [4, 5])
    for both in (f"5={CASES / 'sweep_garbled.dat'}", f"5={tmp_path / 'absent.dat'}"):
        p = cli(*good[:-2], "--both", both)
        assert p.returncode == 2 and "bad input" in p.stderr and p.stdout == "", both
    for both in ("x=a.dat", "8=a.dat", "4", "4="):
        assert cli(*good, "--both", both).returncode == 2, both
    p = cli(*good, "--both", f"4={tmp_path / 'both4.dat'}")
    assert p.returncode == 2 and "two --both files for code 4" in p.stderr


# ---------------------------------------------------------------- keep condition

def record_script():
    spec = importlib.util.spec_from_file_location("trim_rule_table",
                                                  ROOT / "scripts" / "trim_rule_table.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def keep_row(loss, refused=0):
    figures = {"code_ratio": 4.0, "code": 4, "code_model": 5, "iip3_dbm": 7.4,
               "trim_loss_db": 0.2, "rule_refused": refused}
    if not refused:
        figures.update(k_dc=4.3, code_rule=5, rule_loss_db=loss, rule_loss_swept_db=0.0,
                       iip3_rule_dbm=7.6 - loss)
    return figures


@pytest.mark.parametrize("loss,status", [(0.0, "kept"), (0.49, "kept"), (0.5, "kept"),
                                         (0.51, "lost"), (1.3, "lost")])
def test_keep_condition_at_one_corner(loss, status):
    assert record_script().judge(keep_row(loss))[0] == status


@pytest.mark.parametrize("order", [(0.1, 0.51), (0.51, 0.1)])
def test_keep_condition_over_the_corners_in_both_orders(order):
    script = record_script()
    rows = [{"status": script.judge(keep_row(loss))[0]} for loss in order]
    assert not script.verdict(rows)
    assert script.verdict([{"status": script.judge(keep_row(0.1))[0]}] * 2)


def test_keep_condition_counts_a_refusal_and_a_lost_figure():
    script = record_script()
    assert script.judge(keep_row(0.0, refused=1))[0] == "refused"
    broken = keep_row(0.1)
    del broken["rule_loss_db"]
    assert script.judge(broken)[0] == "failed"
    assert script.judge({**keep_row(0.1), "rule_loss_db": float("nan")})[0] == "failed"
    assert script.judge({**keep_row(0.1), "rule_loss_db": -0.2})[0] == "failed"
    with pytest.raises(script.CrossingsError):
        script.verdict([])
