"""Measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from clovane.measure import (
    MeasureError,
    TableError,
    db20,
    dbm_from_peak,
    fit_poly,
    iip3_dbm,
    poly_eval,
    read_table,
    tone,
)

CASES = Path(__file__).resolve().parent / "cases"
COLS = ("vin", "atbp", "atbn", "vcm")


def close(x, want, rel):
    return abs(x - want) <= rel * abs(want)


# ---------------------------------------------------------------- read_table


def test_read_table_good_sweep():
    t = read_table(CASES / "sweep_good.dat", COLS)
    assert list(t) == ["v-sweep", "vin", "atbp", "atbn", "vcm"]  # scale first
    assert all(v.shape == (21,) for v in t.values())
    y = t["atbp"] - t["atbn"]
    # known answer: y = 2 v - 60 v^3 at v = +60 mV is 0.10704 V
    assert t["vin"][-1] == pytest.approx(0.060, rel=1e-9)
    assert y[-1] == pytest.approx(0.10704, rel=1e-8)
    assert y[0] == pytest.approx(-0.10704, rel=1e-8)
    assert t["v-sweep"][-1] == pytest.approx(0.066, rel=1e-9)


def test_read_table_ngspice_names_and_blank_lines(tmp_path):
    p = tmp_path / "wr.dat"
    p.write_text(" v-sweep  v(atbp)  v(atbn) \n 0.0 1.0 2.0\n\n 1.0e-3 1.5 -2.5E+00\n")
    t = read_table(p, ["v(atbp)", "v(atbn)"])
    assert np.array_equal(t["v(atbn)"], [2.0, -2.5])
    assert np.array_equal(t["v-sweep"], [0.0, 1e-3])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_table(tmp_path / "absent.dat", COLS)


def test_read_table_zero_byte_file(tmp_path):
    p = tmp_path / "zero.dat"
    p.write_text("")
    with pytest.raises(TableError, match="empty file"):
        read_table(p)


def test_read_table_comment_only_file():
    with pytest.raises(TableError, match="empty file"):
        read_table(CASES / "sweep_empty.dat", COLS)


def test_read_table_garbled_field():
    with pytest.raises(TableError, match=r":5: atbp field '0.79x' is not a number"):
        read_table(CASES / "sweep_garbled.dat", COLS)


def test_read_table_missing_column():
    with pytest.raises(TableError, match=r"missing column\(s\) \['vcm'\]"):
        read_table(CASES / "sweep_no_vcm.dat", COLS)


def test_read_table_wrong_field_count(tmp_path):
    p = tmp_path / "short.dat"
    p.write_text("s a b\n0 1 2\n1 2\n")
    with pytest.raises(TableError, match=":3: 2 fields where the header names 3"):
        read_table(p)
    p.write_text("s a b\n0 1 2\n1 2 3 4\n")
    with pytest.raises(TableError, match="4 fields"):
        read_table(p)


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", "NaN", "1e999"])
def test_read_table_non_finite(tmp_path, bad):
    p = tmp_path / "nf.dat"
    p.write_text(f"s a\n0 1\n1 {bad}\n")
    with pytest.raises(TableError, match="finite|inf"):
        read_table(p)


@pytest.mark.parametrize("bad", ["1_0", "0x10", "1.0.0", "--1", "1e", "e3"])
def test_read_table_not_a_number(tmp_path, bad):
    p = tmp_path / "nn.dat"
    p.write_text(f"s a\n0 1\n1 {bad}\n")
    with pytest.raises(TableError, match="is not a number"):
        read_table(p)


def test_read_table_header_missing_or_duplicate(tmp_path):
    p = tmp_path / "nohead.dat"
    p.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(TableError, match="header"):
        read_table(p)
    p.write_text("s a a\n0 1 2\n")
    with pytest.raises(TableError, match="duplicate"):
        read_table(p)


def test_read_table_too_few_rows(tmp_path):
    p = tmp_path / "few.dat"
    p.write_text("# two rows\ns a\n0 1\n1 2\n")
    assert read_table(p, min_rows=2)["a"].size == 2
    with pytest.raises(TableError, match="2 data rows, at least 3 needed"):
        read_table(p, min_rows=3)
    p.write_text("s a\n")
    with pytest.raises(TableError, match="0 data rows"):
        read_table(p)


# ---------------------------------------------------------------- tone


def transient_grid(t_end, seed=1, h_min=1e-12, h_max=8e-12):
    """Non-uniform time points from 0 past t_end, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(h_min, h_max, size=int(2.2 * t_end / (h_min + h_max)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[: np.searchsorted(t, t_end) + 1]


A_IF, PH_IF = 3.0e-3, 0.7
T_START, T_LEN = 2e-9, 50e-9  # two-tone window: 1, 2, 3 periods of 20, 40, 60 MHz


def if_signal(t):
    """20 MHz tone of known amplitude and phase, 60 MHz tone, 2.4 GHz LO feedthrough, offset."""
    return (
        A_IF * np.cos(2 * np.pi * 20e6 * t + PH_IF)
        + 1.0e-3 * np.cos(2 * np.pi * 60e6 * t - 1.1)
        + 0.1 * np.cos(2 * np.pi * 2.4e9 * t + 0.3)
        + 0.05
    )


def test_tone_known_amplitude_and_phase():
    t = transient_grid(T_START + T_LEN + 1e-9)
    assert np.ptp(np.diff(t)) > 5e-12  # the grid is not uniform
    y = if_signal(t)
    a = tone(t, y, 20e6, T_START, T_LEN)
    assert isinstance(a, complex)
    assert close(abs(a), A_IF, 1e-3)
    assert abs(np.angle(a) - PH_IF) < 1e-3
    # tone() tells a factor of 2 apart: the check above fails for twice (or half) the amplitude
    assert not close(abs(a), 2 * A_IF, 1e-3)
    assert not close(abs(tone(t, y / 2, 20e6, T_START, T_LEN)), A_IF, 1e-3)
    assert not close(abs(tone(t, 2 * y, 20e6, T_START, T_LEN)), A_IF, 1e-3)
    # the neighbouring bin (40 MHz, empty) reads nothing, the one above it the 60 MHz tone
    a40, a60 = tone(t, y, [40e6, 60e6], T_START, T_LEN)
    assert abs(a40) < 1e-3 * A_IF
    assert not close(abs(a40), A_IF, 1e-3)
    assert close(abs(a60), 1.0e-3, 1e-3)
    assert abs(np.angle(a60) + 1.1) < 1e-3
    # a sign flip of the signal shows as a phase of pi
    b = tone(t, -y, 20e6, T_START, T_LEN)
    assert abs(b + a) < 1e-9


def test_tone_resampling_step_is_an_argument():
    t = transient_grid(T_START + T_LEN + 1e-9)
    y = if_signal(t)
    a_fine = tone(t, y, 20e6, T_START, T_LEN, dt=0.5e-12)
    assert close(abs(a_fine), A_IF, 1e-3)
    # a coarse step is refined to 32 points a period of the highest frequency asked
    a_lo = tone(t, y, [20e6, 2.4e9], T_START, T_LEN, dt=1e-9)
    assert close(abs(a_lo[1]), 0.1, 1e-2)
    with pytest.raises(MeasureError, match="coarser dt"):
        tone(t, y, 20e6, T_START, T_LEN, dt=1e-18)


def test_tone_refuses_partial_periods():
    t = transient_grid(T_START + T_LEN + 1e-9)
    y = if_signal(t)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, y, 25e6, T_START, T_LEN)  # 1.25 periods
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, y, 20e6, T_START, T_LEN * (1 + 1e-5))
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, y, [20e6, 30e6], T_START, T_LEN)  # any frequency asked
    tone(t, y, 20e6, T_START, T_LEN * (1 + 1e-7))  # inside the 1e-6 tolerance


def test_tone_refuses_window_not_covered():
    t = transient_grid(T_START + T_LEN + 1e-9)
    y = if_signal(t)
    with pytest.raises(MeasureError, match="not the window"):
        tone(t, y, 20e6, T_START + 2e-9, T_LEN)  # runs past the data's end
    with pytest.raises(MeasureError, match="not the window"):
        tone(t + 3e-9, y, 20e6, T_START, T_LEN)  # starts before the data
    with pytest.raises(MeasureError):
        tone(t[::-1], y, 20e6, T_START, T_LEN)  # time running backwards
    with pytest.raises(MeasureError):
        tone(t, y[:-1], 20e6, T_START, T_LEN)
    with pytest.raises(MeasureError):
        tone(t, y, -20e6, T_START, T_LEN)


# ---------------------------------------------------------------- iip3_dbm and helpers


def test_iip3_formula_known_answer():
    assert iip3_dbm(-25.0, 1.0, 1e-3) == pytest.approx(5.0, abs=1e-12)
    assert iip3_dbm(-25.0, 2e-3 * 1j, -2e-6) == pytest.approx(5.0, abs=1e-12)


def test_iip3_two_tones_through_a_cubic():
    """x = A (cos w1 t + cos w2 t) through y = g1 x + g3 x^3: IIP3 amplitude sqrt(4/3 |g1/g3|)."""
    g1, g3 = 4.0, -30.0
    a_in = 0.0178  # -25 dBm of available power into a matched 50-ohm load
    p_in = dbm_from_peak(a_in)
    t = transient_grid(T_START + T_LEN + 1e-9, seed=3)
    x = a_in * (np.cos(2 * np.pi * 40e6 * t) + np.cos(2 * np.pi * 60e6 * t))
    y = g1 * x + g3 * x**3
    fund, im3 = tone(t, y, [40e6, 20e6], T_START, T_LEN)  # 2*40 - 60 = 20 MHz
    assert close(abs(im3), 0.75 * abs(g3) * a_in**3, 1e-3)
    want = dbm_from_peak(math.sqrt(4.0 / 3.0 * abs(g1 / g3)))
    got = iip3_dbm(p_in, fund, im3)
    assert abs(got - want) < 0.1
    assert abs(want - 2.50) < 0.01  # sqrt(4/3 * 4/30) = 0.4216 V peak across 50 ohm
    with pytest.raises(MeasureError, match="swapped"):
        iip3_dbm(p_in, im3, fund)


def test_iip3_refusals():
    with pytest.raises(MeasureError, match="zero"):
        iip3_dbm(-25.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="swapped"):
        iip3_dbm(-25.0, 1e-3, 1.0)
    with pytest.raises(MeasureError, match="swapped"):
        iip3_dbm(-25.0, 1.0, 1.0)
    with pytest.raises(MeasureError):
        iip3_dbm(float("nan"), 1.0, 1e-3)


def test_db20_and_dbm():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(-0.1) == pytest.approx(-20.0)
    assert dbm_from_peak(1.0) == pytest.approx(10.0)  # 1 V peak across 50 ohm: 10 mW
    for bad in (0.0, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            db20(bad)


# ---------------------------------------------------------------- fit_poly


V = np.linspace(-0.06, 0.06, 41)


def test_fit_poly_odd_polynomial():
    c_true = [0.0, 2.0, 0.0, -60.0, 0.0, 4000.0]
    c = fit_poly(V, poly_eval(c_true, V))
    assert c.shape == (6,)
    assert np.allclose(c, c_true, rtol=1e-7, atol=1e-9)
    c_odd = fit_poly(V, poly_eval(c_true, V), odd=True)
    assert np.allclose(c_odd, c_true, rtol=1e-7, atol=1e-9)
    assert c_odd[0] == 0 and c_odd[2] == 0 and c_odd[4] == 0


def test_fit_poly_offset_and_even_terms():
    c_true = [0.013, -2.0, 5.0, 80.0, -900.0, -3000.0]
    c = fit_poly(V, poly_eval(c_true, V))
    assert np.allclose(c, c_true, rtol=1e-7)
    # an odd-only fit of the same data keeps its odd terms (even terms are orthogonal on a
    # symmetric sweep) and drops the rest
    c_odd = fit_poly(V, poly_eval(c_true, V), odd=True)
    assert np.allclose(c_odd[1::2], c_true[1::2], rtol=1e-7)
    # lower orders, and the scaling undone for large x
    c2 = fit_poly(1e3 * V, poly_eval([1.0, -0.5, 0.25], 1e3 * V), order=2)
    assert np.allclose(c2, [1.0, -0.5, 0.25], rtol=1e-9)


def test_fit_poly_tanh_pair():
    """i = I tanh(v / (2 n Ut)): c1 = I/s, c3 = -I/(3 s^3), s = 2 n Ut.

    Over +-60 mV, v/s reaches 0.89 and the seventh and higher terms fold into the fifth-order
    fit: c1 lands within 0.2% of its series value and c3 within 6% (measured 0.15% and 5.1%).
    """
    i_tail, n, ut = 1e-3, 1.3, 0.025852
    s = 2 * n * ut
    c = fit_poly(V, i_tail * np.tanh(V / s))
    assert close(c[1], i_tail / s, 2e-3)
    assert close(c[3], -i_tail / (3 * s**3), 0.06)
    c_odd = fit_poly(V, i_tail * np.tanh(V / s), odd=True)
    assert close(c_odd[3], -i_tail / (3 * s**3), 0.06)


def test_fit_poly_square_law_pair():
    """dI = (k/2) v sqrt(4 I_ss/k - v^2), valid for |v| <= sqrt(2 I_ss/k).

    With V0^2 = 4 I_ss/k: c1 = sqrt(k I_ss), c3 = -k/(4 V0), c5 = -k/(16 V0^3). Here
    Vov = sqrt(I_ss/k) = 0.2 V, so |v| <= 60 mV is well inside the valid range (0.28 V):
    c1 within 1e-6, c3 within 1e-3 (measured 7e-8 and 5e-5).
    """
    k = 2e-3 * 20  # mu Cox W/L, A/V^2
    i_ss = k * 0.2**2
    v0 = math.sqrt(4 * i_ss / k)
    assert V.max() < math.sqrt(2 * i_ss / k)
    di = (k / 2) * V * np.sqrt(4 * i_ss / k - V**2)
    c = fit_poly(V, di)
    assert close(c[1], math.sqrt(k * i_ss), 1e-6)
    assert close(c[3], -k / (4 * v0), 1e-3)


def test_fit_poly_refusals():
    y = 2 * V
    with pytest.raises(MeasureError, match="at least 8 needed"):
        fit_poly(V[:7], y[:7])
    fit_poly(V[:8], y[:8])
    with pytest.raises(MeasureError, match="at least 5 needed"):
        fit_poly(V[:4], y[:4], odd=True)
    with pytest.raises(MeasureError, match="rank"):
        fit_poly(np.repeat(V[:4], 3), np.repeat(y[:4], 3))
    with pytest.raises(MeasureError):
        fit_poly(V, np.where(V > 0, np.nan, y))
    with pytest.raises(MeasureError):
        fit_poly(V, y[:-1])
    with pytest.raises(MeasureError):
        fit_poly(np.zeros(10), np.zeros(10))
