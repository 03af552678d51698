"""Integrator's figures: port reflection, LO leakage, LO at IF, offset, P1dB and IIP2"""

import math

import numpy as np
import pytest

from clovane import bench, records
from clovane.measure import (
    MeasureError,
    TableError,
    db20,
    dbm_from_peak,
    dbv_rms,
    iip2_dbm,
    least,
    median,
    p1db_dbm,
    port_power_dbm,
    reflection,
    tone,
    window_mean,
)

F_RF, F_LO = 2.44e9, 2.4e9
W_RF, W_LO = 2 * np.pi * F_RF, 2 * np.pi * F_LO


def transient_grid(t_end, seed=1, h_min=0.5e-12, h_max=2e-12):
    """Non-uniform time points from 0 past t_end, like an ngspice transient at a 2 ps step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(h_min, h_max, size=int(2.2 * t_end / (h_min + h_max)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[: np.searchsorted(t, t_end) + 1]


def wave(t, phasor, w):
    return np.real(phasor * np.exp(1j * w * t))


def rc_impedance(r, c, w):
    return r / (1 + 1j * w * r * c)


# ---------------------------------------------------------------- reflection


def test_reflection_of_resistors_against_100_ohm():
    # current into the pins of a differential resistor r: i_p = v / r, i_n = -v / r
    for r, want_db in ((75.0, -16.90), (150.0, -13.98)):
        v = 0.02 * np.exp(0.4j)
        s11 = reflection(v / 2, -v / 2, v / r, -v / r)
        assert db20(s11) == pytest.approx(want_db, abs=0.01)
    # 75 ohm reflects with a negative sign, 150 ohm with a positive one
    assert reflection(1.0, 0.0, 1 / 75, -1 / 75).real == pytest.approx(-1 / 7)
    assert reflection(1.0, 0.0, 1 / 150, -1 / 150).real == pytest.approx(0.2)
    # a matched port reflects nothing
    assert abs(reflection(1.0, 0.0, 0.01, -0.01)) < 1e-15


def test_reflection_shows_a_swapped_current():
    s11 = reflection(1.0, 0.0, -1 / 75, 1 / 75)
    assert db20(s11) == pytest.approx(16.90, abs=0.01)


def test_reflection_refuses_no_wave_and_garbage():
    with pytest.raises(MeasureError):
        reflection(0.0, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        reflection(complex("nan"), 0.0, 1.0, -1.0)
    with pytest.raises(MeasureError):
        reflection("x", 0.0, 1.0, -1.0)
    with pytest.raises(MeasureError):
        reflection(1.0, 0.0, 0.01, -0.01, z0=0.0)


# ---------------------------------------------------------------- one-tone run's figures


R_TERM, C_TERM = 110.0, 0.3e-12  # a differential RC termination at the pins
A_RF = 0.025  # differential pin voltage, peak
A_LEAK = 1.0e-3  # LO at the pins, differential peak, into the 100 ohm source
A_IF2G4, A_IF4G8, OFFSET = 0.5e-3, 0.2e-3, 3.0e-3


def one_tone_table(t, swap=False):
    z = rc_impedance(R_TERM, C_TERM, W_RF)
    v_rf = A_RF * np.exp(0.3j)
    i_rf = v_rf / z  # into the pins
    v_lo = A_LEAK * np.exp(-1.2j)
    i_lo = -v_lo / bench.R_REF  # out of the pins into the source
    vrf = wave(t, v_rf, W_RF) + wave(t, v_lo, W_LO)
    irfp = wave(t, i_rf, W_RF) + wave(t, i_lo, W_LO)
    if swap:
        irfp = -irfp
    vif = (0.01 * np.cos(2 * np.pi * 40e6 * t) + A_IF2G4 * np.cos(W_LO * t + 1.0)
           + A_IF4G8 * np.cos(2 * W_LO * t - 0.5) + OFFSET)
    return {"time": t, "vif": vif, "vrf": vrf, "irfp": irfp, "irfn": -irfp,
            "xp": 0.6 + 0.1 * np.cos(W_LO * t), "xn": 0.6 - 0.1 * np.cos(W_LO * t)}


def test_one_tone_figures_from_a_synthetic_run():
    t = transient_grid(bench.ONE_TONE_STOP)
    run = bench.OneTone("rf", one_tone_table(t), A_RF)
    z = rc_impedance(R_TERM, C_TERM, W_RF)
    want = 20 * math.log10(abs((z - 100) / (z + 100)))
    assert run.s11_db() == pytest.approx(want, abs=0.05)
    # 1 mV peak across 100 ohm is 5 nW, -53.0 dBm: the RF tone in its own bin adds nothing
    assert run.lo_leak_dbm() == pytest.approx(-53.01, abs=0.02)
    # rms values: 0.5 mV peak is -69.0 dBV, 0.2 mV peak -77.0 dBV
    assert run.lo_at_if_dbv(1) == pytest.approx(-69.03, abs=0.05)
    assert run.lo_at_if_dbv(2) == pytest.approx(-76.99, abs=0.1)
    assert run.if_offset_mv() == pytest.approx(3.0, abs=1e-3)
    assert run.x_min_v() == pytest.approx(0.5, abs=1e-3)
    # a window from 10 ns, as the compression bench reads it, gives the same figures
    early = bench.OneTone("rf", one_tone_table(t), A_RF, start=10e-9)
    assert early.s11_db() == pytest.approx(want, abs=0.05)
    assert early.cg_db() == pytest.approx(run.cg_db(), abs=1e-3)
    assert early.if_offset_mv() == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(MeasureError, match="not the window"):
        bench.OneTone("rf", one_tone_table(t), A_RF, start=20e-9).cg_db()
    # a swapped current direction turns the reflection above 0 dB
    swapped = bench.OneTone("rf", one_tone_table(t, swap=True), A_RF)
    assert swapped.s11_db() == pytest.approx(-want, abs=0.05)


def test_leakage_under_the_floor_reads_the_floor_without_refusal():
    """A balanced part has no LO at its pins: the reading is the floor, an upper bound, and a
    leakage tone above the floor reads as itself."""
    t = transient_grid(bench.ONE_TONE_STOP, seed=3)
    rng = np.random.default_rng(5)
    table = one_tone_table(t)
    floor = 1e-7 * rng.standard_normal(t.size)
    z = rc_impedance(R_TERM, C_TERM, W_RF)
    v_rf = A_RF * np.exp(0.3j)
    table["vrf"] = wave(t, v_rf, W_RF) + floor
    table["irfp"] = wave(t, v_rf / z, W_RF) - floor / bench.R_REF
    table["irfn"] = -table["irfp"]
    balanced = bench.OneTone("rf", table, A_RF).lo_leak_dbm()
    assert math.isfinite(balanced) and balanced < -100.0
    leaky = bench.OneTone("rf", one_tone_table(t), A_RF).lo_leak_dbm()
    assert leaky == pytest.approx(-53.01, abs=0.02)
    assert balanced < leaky


def test_one_tone_table_without_the_pin_currents_fails(tmp_path):
    t = np.linspace(0, 40e-9, 50)
    path = tmp_path / "rf.dat"
    path.write_text("time vif vrf irfp xp xn\n"
                    + "\n".join(f"{x:.6e} 0 0 0 0 0" for x in t) + "\n")
    with pytest.raises(TableError, match="irfn"):
        bench.read_one_tone(path, "rf", A_RF)
    with pytest.raises(TableError):
        bench.read_one_tone(tmp_path / "absent.dat", "rf", A_RF)


def test_port_power_of_a_known_tone():
    # 1 mV peak differential into 100 ohm: 5 nW; twice the voltage is 6 dB more
    assert port_power_dbm(1e-3, 0.0, 1e-5, -1e-5) == pytest.approx(-53.01, abs=0.01)
    assert port_power_dbm(2e-3, 0.0, 2e-5, -2e-5) == pytest.approx(-46.99, abs=0.01)
    # either current direction, and the voltage split over the pins
    assert port_power_dbm(0.5e-3, -0.5e-3, -1e-5, 1e-5) == pytest.approx(-53.01, abs=0.01)
    with pytest.raises(MeasureError):
        port_power_dbm(0.0, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        port_power_dbm(float("inf"), 0.0, 1.0, -1.0)


def test_dbv_rms():
    assert dbv_rms(math.sqrt(2)) == pytest.approx(0.0, abs=1e-12)
    assert dbv_rms(1.0) == pytest.approx(-3.01, abs=0.01)
    with pytest.raises(MeasureError):
        dbv_rms(0.0)


def test_window_mean():
    t = transient_grid(60e-9, seed=4, h_min=1e-12, h_max=8e-12)
    y = 0.05 + 0.3 * np.cos(2 * np.pi * 40e6 * t) + 0.1 * np.cos(W_LO * t)
    assert window_mean(t, y, 15e-9, 25e-9) == pytest.approx(0.05, abs=2e-6)
    assert window_mean(t, -y, 15e-9, 25e-9) == pytest.approx(-0.05, abs=2e-6)
    with pytest.raises(MeasureError, match="not the window"):
        window_mean(t, y, 40e-9, 25e-9)
    with pytest.raises(MeasureError):
        window_mean(t, y[:-1], 15e-9, 25e-9)
    with pytest.raises(MeasureError):
        window_mean(t, np.where(t > 20e-9, np.nan, y), 15e-9, 25e-9)


# ---------------------------------------------------------------- IIP2 and its bound


def test_iip2_measured_and_bound():
    # a product 80 dB under the tone and 60 dB over the floor is measured
    got = iip2_dbm(-15.0, 1e-2, 1e-6, 1e-9)
    assert (got.dbm, got.bound) == (pytest.approx(65.0), False)
    assert got.margin_db == pytest.approx(60.0)
    # a product 14 dB over the floor gives the bound from the floor, not its own reading
    got = iip2_dbm(-15.0, 1e-2, 5e-9, 1e-9)
    assert got.bound
    assert got.dbm == pytest.approx(-15.0 + 140.0 - 20.0)
    assert got.dbm < -15.0 + db20(1e-2 / 5e-9)
    # exactly 20 dB over the floor is measured; no product at all is a bound
    got = iip2_dbm(-15.0, 1e-2, 1e-8, 1e-9)
    assert (got.dbm, got.bound) == (pytest.approx(105.0), False)
    got = iip2_dbm(-15.0, 1e-2, 0.0, 1e-9)
    assert (got.dbm, got.bound) == (pytest.approx(105.0), True)


def test_iip2_refusals():
    with pytest.raises(MeasureError, match="swapped"):
        iip2_dbm(-15.0, 1e-6, 1e-2, 1e-9)
    with pytest.raises(MeasureError, match="zero"):
        iip2_dbm(-15.0, 0.0, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="zero"):
        iip2_dbm(-15.0, 1e-2, 1e-6, 0.0)
    with pytest.raises(MeasureError):
        iip2_dbm(float("nan"), 1e-2, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        iip2_dbm(-15.0, "x", 1e-6, 1e-9)


def test_iip2_of_a_square_law_in_synthetic_signals():
    """IF tones at 60 and 100 MHz through y = g1 x + g2 x^2: the beat at 40 MHz is g2 A^2, so
    IIP2 is the input amplitude g1 / g2."""
    g1, g2, a_in = 3.0, 0.5, 0.04
    t_start, t_len = 25e-9, 50e-9
    t = transient_grid(t_start + t_len + 1e-9, seed=2)
    floor = 1e-9 * np.cos(2 * np.pi * 40e6 * t + 0.2)
    x2 = a_in * (np.cos(2 * np.pi * 60e6 * t) + np.cos(2 * np.pi * 100e6 * t))
    fund, im2 = tone(t, g1 * x2 + g2 * x2**2 + floor, [60e6, 40e6], t_start, t_len)
    x1 = a_in * np.cos(2 * np.pi * 60e6 * t)
    floor_40 = tone(t, g1 * x1 + g2 * x1**2 + floor, 40e6, t_start, t_len)
    assert abs(im2) == pytest.approx(g2 * a_in**2, rel=1e-3)
    got = iip2_dbm(dbm_from_peak(a_in), fund, im2, floor_40)
    assert not got.bound
    assert got.dbm == pytest.approx(dbm_from_peak(g1 / g2), abs=0.01)
    # a balanced circuit (g2 = 0) leaves the floor alone, and the bound
    fund, im2 = tone(t, g1 * x2 + floor, [60e6, 40e6], t_start, t_len)
    floor_40 = tone(t, g1 * x1 + floor, 40e6, t_start, t_len)
    assert abs(floor_40) == pytest.approx(1e-9, rel=1e-2)
    got = iip2_dbm(dbm_from_peak(a_in), fund, im2, floor_40)
    assert got.bound
    assert got.dbm == pytest.approx(dbm_from_peak(a_in) + db20(g1 * a_in / 1e-9) - 20, abs=0.1)


# ---------------------------------------------------------------- summaries of samples


def test_least_and_median_in_either_order():
    samples = [(60.0, False), (55.0, True), (70.0, False)]
    for order in (samples, samples[::-1]):
        assert least(order) == (55.0, True)
        assert median(order) == (60.0, True)
    samples = [(55.0, False), (60.0, False), (70.0, True)]
    for order in (samples, samples[::-1]):
        assert least(order) == (55.0, False)
        assert median(order) == (60.0, False)
    # even count: the mean of the middle two, a bound where a bound lies at or below them
    samples = [(50.0, False), (60.0, False), (70.0, True), (80.0, False)]
    for order in (samples, samples[::-1]):
        assert median(order) == (65.0, True)
    samples = [(50.0, False), (60.0, False), (70.0, False), (80.0, True)]
    for order in (samples, samples[::-1]):
        assert median(order) == (65.0, False)
    # a measured sample at the least value makes the least exact
    assert least([(55.0, True), (55.0, False)]) == (55.0, False)
    assert least([(55.0, False), (55.0, True)]) == (55.0, False)


def test_summaries_refuse_bad_samples():
    for bad in ([], [("x", False)], [(float("nan"), False)], [(1.0,)]):
        with pytest.raises(MeasureError):
            least(bad)
        with pytest.raises(MeasureError):
            median(bad)


# ---------------------------------------------------------------- P1dB


def test_p1db_interpolated_in_either_order():
    points = {-9.0: 7.8, -7.0: 7.5, -5.0: 6.7, -3.0: 5.5}
    assert p1db_dbm(points, 8.0) == pytest.approx(-5.75)
    assert p1db_dbm(dict(reversed(list(points.items()))), 8.0) == pytest.approx(-5.75)
    # the first crossing from below, even where the gain recovers later
    assert p1db_dbm({-9: 7.9, -7: 6.8, -5: 7.5, -3: 6.0}, 8.0) == pytest.approx(-9 + 1.8 / 1.1)


def test_p1db_of_a_cubic():
    """y = g1 x - g3 x^3 loses 1 dB at A^2 = 4/3 (1 - 10^(-1/20)) g1 / g3; here at -6 dBm."""
    g1, g3 = 2.0, 8.0
    a_1db = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * g1 / g3)

    def gain(p):
        a = a_1db * 10 ** ((p + 6.0) / 20)
        return db20(g1 - 0.75 * g3 * a**2)

    got = p1db_dbm({p: gain(p) for p in (-9.0, -7.0, -5.0, -3.0)}, gain(-25.0))
    assert got == pytest.approx(-6.0, abs=0.1)


def test_p1db_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="below the sweep"):
        p1db_dbm({-9.0: 6.9, -7.0: 6.5, -5.0: 6.0, -3.0: 5.0}, 8.0)
    with pytest.raises(MeasureError, match="above the sweep"):
        p1db_dbm({-9.0: 7.9, -7.0: 7.8, -5.0: 7.6, -3.0: 7.4}, 8.0)
    with pytest.raises(MeasureError):
        p1db_dbm({-9.0: float("nan"), -7.0: 7.8}, 8.0)
    with pytest.raises(MeasureError):
        p1db_dbm({-9.0: 7.9}, 8.0)
    with pytest.raises(MeasureError):
        p1db_dbm({-9.0: "x", -7.0: 7.0}, 8.0)


# ---------------------------------------------------------------- IIP2 record's samples

SAMPLE_LOG = "iip2_dbm = 58.2\niip2_bound = 0\ncode = 4\nim2_dbc = -73.2\n"
NEEDS = ("iip2_dbm", "iip2_bound", "code")


def test_sample_folders_in_number_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "ss_hot_sample_1", "tt_sample_1", "tt"):
        (tmp_path / "iip2" / name).mkdir(parents=True)
    got = records.sample_folders(tmp_path, "iip2", "tt")
    assert list(got) == [1, 2, 10]
    assert got[10].name == "tt_sample_10"
    assert list(records.sample_folders(tmp_path, "iip2", "ss_hot")) == [1]
    with pytest.raises(records.RecordError, match="no sample"):
        records.sample_folders(tmp_path, "iip2", "ff_hot")
    with pytest.raises(records.RecordError, match="no runs"):
        records.sample_folders(tmp_path, "two_tone", "tt")


def test_read_sample_measured_and_failed():
    run = records.read_sample("iip2", "tt", 3, SAMPLE_LOG, NEEDS)
    assert run.status == "measured"
    assert run.figures["iip2_dbm"] == 58.2 and run.figures["iip2_bound"] == 0
    # the bench's own failure, a missing figure and a missing log all fail the sample
    run = records.read_sample("iip2", "tt", 3, "code = 4\niip2 failed: the tone did not reach\n", NEEDS)
    assert run.status == "failed" and "did not reach" in run.reason
    run = records.read_sample("iip2", "tt", 3, "iip2_dbm = 58.2\ncode = 4\n", NEEDS)
    assert run.status == "failed" and "iip2_bound" in run.reason
    run = records.read_sample("iip2", "tt", 3, None, NEEDS)
    assert run.status == "failed" and "no log" in run.reason
    with pytest.raises(records.RecordError):
        records.read_sample("iip2", "tt", 3, "iip2_dbm = 5x8\niip2_bound = 0\ncode = 4\n", NEEDS)
