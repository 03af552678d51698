"""Model tests."""
import math

import numpy as np
import pytest

from clovane import measure, model, noise
from clovane.bench import emf_peak

P_LOW = -45.0  # deep in the cubic regime


def chain_of(g1, g3, r1, r3, conv, k_in=0.5, i_be=1e-3):
    """A known chain: cubic transconductor, cubic back end, switched in between."""
    v = np.linspace(-0.06, 0.06, 41)
    i_sweep = np.linspace(-3e-3, 3e-3, 81)
    y_trim = r1 * (g1 * v + g3 * v**3) + r3 * (g1 * v + g3 * v**3) ** 3
    back = model.BackEnd.from_sweep(i_sweep, r1 * i_sweep + r3 * i_sweep**3)
    c = model.transconductor(v, y_trim, back)
    tones = model.BackEndTones(i_be, 0.75 * (r3 / r1) * (conv * i_be) ** 2)
    return c, model.Chain(c, (), k_in, tones), v, y_trim


def closed_form_iip3(g1, g3, r1, r3, conv, k_in=0.5):
    a2 = 4.0 / 3.0 / abs(g3 / g1 + (r3 / r1) * conv**2 * g1**2)
    e = math.sqrt(a2) / k_in
    return 10 * math.log10(e**2 / (8 * 100) / 1e-3)


def test_known_chain_counts_the_back_end_once():
    g1, g3, r1, r3, conv = 0.02, -0.1, -400.0, 4e6, 2 / math.pi
    c, chain, v, y = chain_of(g1, g3, r1, r3, conv)
    print(f"recovered c1 {c[1]:.6g}, c3 {c[3]:.6g}, c5 {c[5]:.3g}")
    assert c[1] == pytest.approx(g1, rel=1e-9)
    assert c[3] == pytest.approx(g3, rel=1e-6)
    assert abs(c[5]) < 1e-6
    expected = closed_form_iip3(g1, g3, r1, r3, conv)
    assert chain.iip3_dbm(P_LOW) == pytest.approx(expected, abs=0.02)

    # left in the fit, the back end's cubic would count at DC weight and again from its tones
    raw = measure.fit_poly(v, y, 5) / r1
    naive = model.Chain(raw, (), 0.5, chain.back_end)
    assert abs(naive.iip3_dbm(P_LOW) - expected) > 1.0


def test_known_chain_back_end_alone():
    g1, r1, r3, conv = 0.02, -400.0, 4e6, 2 / math.pi
    _, chain, _, _ = chain_of(g1, -0.1, r1, r3, conv)
    a2 = 4.0 / 3.0 / abs((r3 / r1) * conv**2 * g1**2)
    expected = 10 * math.log10((math.sqrt(a2) / 0.5) ** 2 / 800 / 1e-3)
    assert chain.back_end_iip3_dbm(P_LOW) == pytest.approx(expected, abs=0.01)


def test_sign_of_the_back_end_matters():
    # a back end that expands cancels part of a compressive transconductor, and the reverse
    g1, g3, conv = 0.02, -0.1, 2 / math.pi
    _, compress, _, _ = chain_of(g1, g3, -400.0, 4e6, conv)
    _, expand, _, _ = chain_of(g1, g3, -400.0, -4e6, conv)
    assert expand.iip3_dbm(P_LOW) > compress.iip3_dbm(P_LOW) + 1
    assert compress.iip3_dbm(P_LOW) == pytest.approx(
        closed_form_iip3(g1, g3, -400.0, 4e6, conv), abs=0.02)


def test_back_end_refuses_a_sweep_outside_its_range_and_a_clipped_one():
    i = np.linspace(-1e-3, 1e-3, 41)
    back = model.BackEnd.from_sweep(i, -400 * i)
    with pytest.raises(model.ModelError):
        back.current(np.array([0.0, 0.5]))
    clipped = np.clip(-400 * i, -0.2, 0.2)
    with pytest.raises(model.ModelError):
        model.BackEnd.from_sweep(i, clipped)
    with pytest.raises(model.ModelError):
        model.BackEnd.from_sweep(i, -400 * i + np.where(i > 0, np.nan, 0))


def test_two_tone_amplitudes_match_a_spectrum():
    c1, c3, c5, a = 0.02, -1.5, 30.0, 0.05
    n = 4096
    t = np.arange(n) / n
    v = a * np.cos(2 * np.pi * 7 * t) + a * np.cos(2 * np.pi * 8 * t)
    spectrum = np.fft.rfft(c1 * v + c3 * v**3 + c5 * v**5) * 2 / n
    fund, im3 = model.two_tone(c1, c3, c5, a)
    assert fund.real == pytest.approx(spectrum[7].real, rel=1e-9)
    assert im3.real == pytest.approx(spectrum[6].real, rel=1e-9)


def test_intercept_and_emf():
    assert model.intercept_dbm(-25.0, 1e-4) == pytest.approx(15.0)
    assert model.intercept_dbm(-25.0, -1e-4j) == pytest.approx(15.0)
    assert model.intercept_dbm(-25.0, 1e-4) == pytest.approx(
        measure.iip3_dbm(-25.0, 1.0, 1e-4))
    assert model.emf_diff(-25.0) == pytest.approx(2 * emf_peak(-25.0))
    with pytest.raises(model.ModelError):
        model.intercept_dbm(-25.0, 0.0)


def square_law_node(k=0.05, v_ov=0.2, z_2f=None):
    gm = 2 * k * v_ov
    z_low = 1 / (2 * gm)
    return model.SourceNode("s", 1 / (8 * v_ov), gm, z_low, z_low if z_2f is None else z_2f,
                            z_low)


def test_source_node_share_of_a_square_law_pair():
    # a square-law pair's whole cubic comes through its source node: -K / (4 Vov)
    node = square_law_node()
    assert node.c3_source == pytest.approx(-0.05 / (4 * 0.2), rel=1e-12)
    aux = model.SourceNode("sa", node.s2, node.gm, node.z_low, node.z_2f, node.z_delta, sign=-1)
    assert aux.c3_source == pytest.approx(-node.c3_source)


def test_source_node_at_rf():
    node = square_law_node()
    assert node.h_2f == pytest.approx(1.0)
    assert model.c3_rf(-0.0625, [node]) == pytest.approx(-0.0625)
    # a source node shorted at 2f keeps only the two thirds carried at the tone spacing
    shorted = square_law_node(z_2f=0.0)
    assert model.c3_rf(-0.0625, [shorted]) == pytest.approx(-0.0625 * 2 / 3)
    # a capacitive node leaves a quadrature part of the sign of -j c3_S
    cap = square_law_node(z_2f=1 / (2 * 0.02 + 0.3j))
    c3 = model.c3_rf(-0.0625, [cap])
    assert c3.imag > 0 and abs(c3) < 0.0625


def test_code_sweep_and_best_code_in_both_orders():
    main = np.array([0, 0.02, 0, -2.0, 0, 0])
    aux7 = np.array([0, -0.007, 0, 3.5, 0, 0])  # b3 = 0.5 a code step: null at code 4
    back = model.BackEndTones(1e-3, 0.0)
    node = square_law_node()
    units = tuple(square_law_node() for _ in range(3))
    chains = {k: model.at_code(k, main, aux7, node, units, 0.5, back) for k in model.CODES}
    assert chains[4].c[3] == pytest.approx(0.0, abs=1e-12)
    assert len(chains[5].nodes) == 3 and len(chains[0].nodes) == 1
    assert model.best_code({k: chains[k] for k in (3, 5)}) in (3, 5)
    assert model.best_code({3: chains[3], 6: chains[6]}) == 3
    assert model.best_code({6: chains[6], 3: chains[3]}) == 3
    with pytest.raises(model.ModelError):
        model.at_code(8, main, aux7, node, units, 0.5, back)
    with pytest.raises(model.ModelError):
        model.best_code({})


def test_code_sweep_carries_the_composite_departure():
    main = np.array([0, 0.02, 0, -2.0, 0, 0])
    aux7 = np.array([0, -0.007, 0, 3.5, 0, 0])  # null at code 4 by superposition
    back = model.BackEndTones(1e-3, 0.0)
    node = square_law_node()
    units = tuple(square_law_node() for _ in range(3))
    # the composite at code 4 reads 0.3 step low, so the departure is 0.075 step a code
    composite = main + 4 / 7 * aux7 - np.array([0, 0, 0, 0.15, 0, 0])
    chains = {k: model.at_code(k, main, aux7, node, units, 0.5, back, composite=(4, composite))
              for k in model.CODES}
    plain = {k: model.at_code(k, main, aux7, node, units, 0.5, back) for k in model.CODES}
    print("c3 by code: " + ", ".join(f"{k} {chains[k].c[3]:+.4f}" for k in model.CODES))
    assert chains[0].c == pytest.approx(main)
    assert chains[4].c == pytest.approx(composite)
    assert chains[6].c[3] == pytest.approx(plain[6].c[3] - 0.225)
    assert chains[2].c[3] == pytest.approx(plain[2].c[3] - 0.075)
    assert chains[6].c[1] == pytest.approx(plain[6].c[1])

    # a departure of the other sign moves the other way
    raised = main + 4 / 7 * aux7 + np.array([0, 0, 0, 0.15, 0, 0])
    assert model.at_code(6, main, aux7, node, units, 0.5, back,
                         composite=(4, raised)).c[3] == pytest.approx(plain[6].c[3] + 0.225)

    # no composite, or one at code 0, leaves plain superposition
    at_zero = model.at_code(6, main, aux7, node, units, 0.5, back, composite=(0, main + 0.1))
    assert at_zero.c == pytest.approx(plain[6].c)


@pytest.mark.parametrize("composite", [(8, np.zeros(6)), (-1, np.zeros(6)), (4, np.zeros(4)),
                                       (4, np.array([0, 0.02, 0, np.nan, 0, 0]))])
def test_code_sweep_refuses_a_bad_composite(composite):
    main = np.array([0, 0.02, 0, -2.0, 0, 0])
    aux7 = np.array([0, -0.007, 0, 3.5, 0, 0])
    with pytest.raises(model.ModelError):
        model.at_code(5, main, aux7, square_law_node(), (square_law_node(),) * 3, 0.5,
                      model.BackEndTones(1e-3, 0.0), composite=composite)


def test_im3_slope_is_three():
    main = np.array([0, 0.02, 0, -0.1, 0, 0])
    chain = model.Chain(main, (), 0.5, model.BackEndTones(1e-3, 0.0))
    fund, im3 = chain.im3_slope()
    assert fund == pytest.approx(1.0, abs=0.02)
    assert im3 == pytest.approx(3.0, abs=0.02)


def test_conversion_of_an_ideal_square_wave():
    lo = model.LoEdges(1 / 2.4e9, 0.0, 1.8, 1e-16, 1e-16, 0.5)
    _, s = model.switching(lo, [-2, -1e-6, 1e-6, 2], [-1, -1, 1, 1], points=4000)
    conv, ms = model.conversion(s)
    assert conv == pytest.approx(2 / math.pi, rel=1e-3)
    assert ms == pytest.approx(1.0, abs=1e-3)


def test_conversion_gain_known_answer():
    # 20 mA/V, all of it into the quad, an ideal square wave, 500 ohm to the IF: 16.08 dB
    assert model.conversion_gain_db(0.02, 1.0, 2 / math.pi, 500.0) == pytest.approx(
        20 * math.log10(0.02 * 2 / math.pi * 500), abs=1e-12)
    assert model.conversion_gain_db(0.02, 0.5, 2 / math.pi, -500.0) == pytest.approx(
        20 * math.log10(0.02 * 2 / math.pi * 500) - 6.0206, abs=1e-4)


def test_conversion_of_finite_edges():
    period = 1 / 2.4e9
    t_edge = 0.1 * period
    lo = model.LoEdges(period, 0.0, 1.8, t_edge, t_edge, 0.5)
    vd = np.linspace(-2, 2, 401)
    _, s = model.switching(lo, vd, vd / 1.8, points=4000)  # linear steering over the swing
    conv, _ = model.conversion(s)
    x = math.pi * 0.1
    assert conv == pytest.approx(2 / math.pi * math.sin(x) / x, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.switching(lo, np.linspace(-1, 1, 11), np.linspace(-1, 1, 11))
    with pytest.raises(model.ModelError):
        model.switching(lo, vd[::-1], vd[::-1] / 1.8)


def test_lo_phase_levels_and_duty():
    period = 1 / 2.4e9
    lo = model.LoEdges(period, 0.1, 1.7, 40e-12, 30e-12, 0.6)
    t = np.arange(0, 12 * period, 0.25e-12)
    e = measure.edges(t, lo.phase(t), period, period, 10)
    assert e["v_low"] == pytest.approx(0.1) and e["v_high"] == pytest.approx(1.7)
    assert e["t_rise"] == pytest.approx(0.8 * 40e-12, rel=1e-3)
    assert e["t_fall"] == pytest.approx(0.8 * 30e-12, rel=1e-3)
    assert e["duty"] == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.LoEdges(period, 0, 1.8, 0.5 * period, 0.5 * period, 0.5).phase(t)


def test_edges_refuses_what_it_cannot_measure():
    period = 1 / 2.4e9
    t = np.arange(0, 5 * period, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edges(t, np.full_like(t, 1.0), period, 0.0, 3)
    with pytest.raises(measure.MeasureError):
        measure.edges(t, np.sin(2 * np.pi * t / period), period, 0.0, 10)
    with pytest.raises(measure.MeasureError):
        measure.edges(t[:3], t[:3], period, 0.0, 1)


def test_nf_of_an_ideal_switching_mixer():
    nf = model.nf_ssb_db(0.0, 0.0, 2.0, 2 / math.pi, 1.0)
    assert nf == pytest.approx(10 * math.log10(math.pi**2 / 4), abs=1e-9)
    k_t0 = model.source_density(1.0, model.T0)
    # a back end as loud as the folded source: twice the noise
    nf2 = model.nf_ssb_db(0.0, k_t0 * 4.0, 2.0, 2 / math.pi, 1.0)
    assert nf2 == pytest.approx(10 * math.log10(math.pi**2 / 4 * 2), abs=1e-9)
    # front noise folds with the mean square of s(t), 0.8 here
    nf3 = model.nf_ssb_db(k_t0, 0.0, 2.0, 2 / math.pi, 0.8)
    assert nf3 == pytest.approx(10 * math.log10(math.pi**2 / 4 * 1.6), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.nf_ssb_db(-k_t0, 0.0, 2.0, 2 / math.pi, 1.0)
    with pytest.raises(model.ModelError):
        model.nf_ssb_db(float("nan"), 0.0, 2.0, 2 / math.pi, 1.0)


def groups(**densities):
    """GroupNoise by block from (thermal, flicker) pairs, in 1e-18 V^2/Hz."""
    return {name.replace("_", " "): noise.GroupNoise(1e-18 * t, 1e-18 * f)
            for name, (t, f) in densities.items()}


def test_split_drops_the_pairs_flicker_and_keeps_the_back_ends():
    g = groups(source=(8, 0), termination=(8, 0), main_pair=(77, 270), auxiliary_units=(20, 10),
               tails=(1, 2), quad=(0.4, 2), bleeds=(25, 0.1), sinks=(5, 2.3))
    split = model.NoiseSplit.from_groups(g)
    assert split.front == pytest.approx(106e-18)
    assert split.back_end == pytest.approx(34.8e-18)
    assert split.dropped == pytest.approx(282e-18)
    # the same flicker moved from the main pair to the sinks is counted
    g2 = groups(source=(8, 0), termination=(8, 0), main_pair=(77, 0), auxiliary_units=(20, 10),
                tails=(1, 2), quad=(0.4, 2), bleeds=(25, 0.1), sinks=(5, 272.3))
    split2 = model.NoiseSplit.from_groups(g2)
    assert split2.front == pytest.approx(split.front)
    assert split2.back_end == pytest.approx(split.back_end + 270e-18)
    with pytest.raises(model.ModelError):
        model.NoiseSplit.from_groups(groups(source=(8, 0), termination=(8, 0), quad=(1, 1)))
    with pytest.raises(model.ModelError):
        model.NoiseSplit.from_groups(groups(source=(8, 0), termination=(-8, 0), main_pair=(1, 0),
                                            auxiliary_units=(1, 0), tails=(0, 0)))


def test_noise_table_folds_the_front_and_refers_to_the_emf():
    g = groups(source=(8, 0), termination=(8, 0), main_pair=(80, 200), auxiliary_units=(20, 10),
               tails=(0, 0), bleeds=(24, 4))
    table = model.noise_table(g, 2.0, 0.5)
    assert table["main pair"] == pytest.approx((10e-18, 0.0, 50e-18))
    assert table["source"] == pytest.approx((1e-18, 0.0, 0.0))
    assert table["bleeds"] == pytest.approx((6e-18, 1e-18, 0.0))
    with pytest.raises(model.ModelError):
        model.noise_table(g, 0.0, 0.5)


def test_nf_from_the_split_of_a_known_circuit():
    # termination equal to the source and a silent rest: 3 dB above the ideal mixer's 3.92 dB
    k_t0 = model.source_density(1.0, model.T0)
    g = {"source": noise.GroupNoise(k_t0 * 4, 0.0), "termination": noise.GroupNoise(k_t0 * 4, 0.0),
         "main pair": noise.GroupNoise(0.0, 50 * k_t0), "auxiliary units": noise.GroupNoise(0, 0),
         "tails": noise.GroupNoise(0, 0)}
    split = model.NoiseSplit.from_groups(g)
    nf = model.nf_ssb_db(split.front / 4, split.back_end, 2.0, 2 / math.pi, 1.0)
    assert nf == pytest.approx(10 * math.log10(math.pi**2 / 4 * 2), abs=1e-9)


def test_front_noise_over_codes():
    # termination 1, main pair 4 at A = 1, a unit 0.5 at A = 1: recovered from three codes
    e_in, m, n = 1e-18, 4e-18, 0.5e-18
    c1 = {0: 0.02, 4: 0.014, 7: 0.008}
    alpha = 100.0
    runs = [(k, c1[k], alpha * c1[k], e_in + (m + k * n) / (alpha * c1[k]) ** 2) for k in c1]
    fit = model.FrontNoise.fit(runs, e_in)
    assert fit.m == pytest.approx(m) and fit.n_unit == pytest.approx(n)
    assert fit.density(4, c1[4]) == pytest.approx(runs[1][3])
    with pytest.raises(model.ModelError):
        model.FrontNoise.fit(runs[:1], e_in)


class Known:
    """A chain with a set IIP3."""

    def __init__(self, iip3):
        self.iip3 = iip3

    def iip3_dbm(self, p_dbm=-25.0):
        return self.iip3


def test_iip3_loss_against_the_best_code_in_both_orders():
    chains = {3: Known(5.25), 4: Known(7.63), 5: Known(7.45)}
    assert model.iip3_loss_db(chains, 4) == 0.0
    assert model.iip3_loss_db(chains, 5) == pytest.approx(0.18, abs=1e-9)
    assert model.iip3_loss_db(chains, 3) == pytest.approx(2.38, abs=1e-9)
    reversed_order = {k: chains[k] for k in (5, 4, 3)}
    assert model.iip3_loss_db(reversed_order, 5) == pytest.approx(0.18, abs=1e-9)
    assert model.iip3_loss_db({5: Known(7.45), 4: Known(7.63)}, 5) == pytest.approx(0.18, abs=1e-9)
    assert model.iip3_loss_db({4: Known(7.45), 5: Known(7.63)}, 4) == pytest.approx(0.18, abs=1e-9)


def test_iip3_loss_refuses_a_missing_code_and_a_lost_intercept():
    with pytest.raises(model.ModelError, match="not among"):
        model.iip3_loss_db({3: Known(5.0), 4: Known(7.0)}, 6)
    with pytest.raises(model.ModelError, match="not finite"):
        model.iip3_loss_db({3: Known(5.0), 4: Known(math.inf)}, 3)
    with pytest.raises(model.ModelError, match="not finite"):
        model.iip3_loss_db({3: Known(math.nan), 4: Known(7.0)}, 4)
