"""Clovane model of gain, intercept and noise."""

import math
from dataclasses import dataclass

import numpy as np

from clovane.measure import MeasureError, fit_poly, poly_eval

K_BOLTZMANN = 1.380649e-23
T0 = 290.0  # noise-figure reference temperature, K
R_SOURCE = 100.0  # differential source resistance, ohm
CODES = range(8)


class ModelError(ValueError):
    """The model refused its inputs."""


def _finite(name, *values):
    for v in values:
        if not np.all(np.isfinite(np.asarray(v, dtype=complex))):
            raise ModelError(f"{name} is not finite: {v!r}")


# ---- the back end's DC transfer, taken out of the test-mode sweeps ---------------------------

@dataclass(frozen=True)
class BackEnd:
    """ATB voltage y against differential X current i, from one DC sweep at a sweep's bias.

    inverse[k] multiplies y**k in i = sum inverse[k] y**k, the fit that takes the back end out of
    a test-mode sweep; forward[k] multiplies i**k in y = B(i).
    """

    forward: np.ndarray
    inverse: np.ndarray
    y_low: float
    y_high: float

    @classmethod
    def from_sweep(cls, i, y, order=7):
        i = np.asarray(i, dtype=float)
        y = np.asarray(y, dtype=float)
        _finite("back-end sweep", i, y)
        if i.size < order + 3:
            raise ModelError(f"back-end sweep of {i.size} points for an order-{order} fit")
        if not (np.all(np.diff(y) > 0) or np.all(np.diff(y) < 0)):
            raise ModelError("back-end transfer is not monotonic: clipped or wrongly biased")
        try:
            return cls(fit_poly(i, y, order), fit_poly(y, i, order), float(y.min()),
                       float(y.max()))
        except MeasureError as exc:
            raise ModelError(f"back-end fit: {exc}") from exc

    def current(self, y):
        """i with B(i) = y: Newton's method on the forward fit, from the inverse fit."""
        y = np.asarray(y, dtype=float)
        if y.min() < self.y_low or y.max() > self.y_high:
            raise ModelError(f"test-mode sweep spans [{y.min():.4g}, {y.max():.4g}] V, outside "
                             f"the back end's sweep [{self.y_low:.4g}, {self.y_high:.4g}] V")
        slope = np.polynomial.polynomial.polyder(self.forward)
        i = poly_eval(self.inverse, y)
        for _ in range(20):
            i = i - (poly_eval(self.forward, i) - y) / poly_eval(slope, i)
        if not np.allclose(poly_eval(self.forward, i), y, rtol=0, atol=1e-9 * np.ptp(y)):
            raise ModelError("back-end transfer could not be inverted over the sweep")
        return i


def transconductor(vin, y, back_end, order=5):
    """Composite polynomial i(v) = sum c[k] v**k of a test-mode sweep, back end taken out."""
    vin = np.asarray(vin, dtype=float)
    return fit_poly(vin, back_end.current(y), order)


# ---- the source nodes at 2f -------------------------------------------------------------------

@dataclass(frozen=True)
class SourceNode:
    """One pair's source node: its DC curvature and its impedance from the AC run.

    s2: d2(v_S)/dv^2 / 2 from the sweep, V/V^2. gm: the pair's differential transconductance,
    A/V. z_low, z_2f, z_delta: impedance into the node at 1 MHz, at 2 f_RF and at the tone
    spacing. sign: +1 for the main pair, -1 for a cross-coupled auxiliary segment.
    """

    name: str
    s2: float
    gm: float
    z_low: complex
    z_2f: complex
    z_delta: complex
    sign: int = 1

    @property
    def c3_source(self):
        """The part of the pair's cubic carried by its source node at DC.

        With g_S = 1/z_low (both devices' gm + gmb), v_S = s2 v^2 and the differential current's
        cross term -2 dg_S/dv_g v v_S, c3_S = -2 g_S^2 s2^2 / gm.
        """
        g_s = 1.0 / abs(self.z_low)
        return -self.sign * 2.0 * g_s**2 * self.s2**2 / self.gm

    @property
    def h_2f(self):
        """The node's response at 2 f against DC: v_S(2f) / v_S(0) for the same drive."""
        return self.z_2f / self.z_low

    @property
    def im3_weight(self):
        """How much of c3_S reaches the 2f1 - f2 product: 1/3 through v_S at 2 f, 2/3 at f2 - f1."""
        return self.h_2f / 3.0 + 2.0 * (self.z_delta / self.z_low) / 3.0


def c3_rf(c3_dc, nodes):
    """The cubic that the two-tone product sees: the source nodes' DC share re-weighted at RF."""
    return complex(c3_dc) - sum(n.c3_source * (1.0 - n.im3_weight) for n in nodes)


# ---- two tones through a fifth-order transconductor ------------------------------------------

def two_tone(c1, c3, c5, amplitude):
    """Fundamental and 2f1 - f2 product of i = c1 v + c3 v^3 + c5 v^5 for two tones of amplitude A.

    fund = c1 A + 9/4 c3 A^3 + 25/4 c5 A^5, im3 = 3/4 c3 A^3 + 25/8 c5 A^5. The fundamental's
    compression is taken at DC weight (c3 real); the product's c3 may be complex.
    """
    a = amplitude
    fund = c1 * a + 9.0 / 4.0 * float(np.real(c3)) * a**3 + 25.0 / 4.0 * c5 * a**5
    im3 = 3.0 / 4.0 * c3 * a**3 + 25.0 / 8.0 * c5 * a**5
    return complex(fund), complex(im3)


def intercept_dbm(p_dbm, ratio):
    """IIP3 from one tone's available power and the product-to-fundamental ratio."""
    if not (abs(ratio) > 0 and math.isfinite(abs(ratio))):
        raise ModelError(f"product ratio {ratio!r}: no intercept")
    return p_dbm - 10.0 * math.log10(abs(ratio))


def emf_diff(p_dbm, r_source=R_SOURCE):
    """Peak differential EMF that makes p_dbm available from r_source: P = E^2 / (8 R)."""
    return math.sqrt(8.0 * r_source * 1e-3 * 10.0 ** (p_dbm / 10.0))


@dataclass(frozen=True)
class BackEndTones:
    """The back end's own product from its block two-tone: ratio at X current i_tone a tone."""

    i_tone: float
    ratio: complex

    def at(self, i_x):
        """Product-to-fundamental ratio at another X current: cubic, so it scales as i^2."""
        return self.ratio * (i_x / self.i_tone) ** 2


@dataclass(frozen=True)
class Chain:
    """Transconductor polynomial, source nodes, input divider and back-end product: one code."""

    c: np.ndarray
    nodes: tuple
    k_in: complex  # differential pin voltage per differential EMF at f_RF
    back_end: BackEndTones
    if_phase: complex = 1.0  # IF path at the product's frequency over the fundamental's

    def ratio(self, p_dbm):
        a = abs(self.k_in) * emf_diff(p_dbm)
        fund, im3 = two_tone(self.c[1], c3_rf(self.c[3], self.nodes), self.c[5], a)
        return im3 / fund * self.if_phase + self.back_end.at(abs(fund))

    def iip3_dbm(self, p_dbm=-25.0):
        return intercept_dbm(p_dbm, self.ratio(p_dbm))

    def back_end_iip3_dbm(self, p_dbm=-25.0):
        """The back end alone, referred to the input through this transconductor."""
        a = abs(self.k_in) * emf_diff(p_dbm)
        return intercept_dbm(p_dbm, self.back_end.at(abs(self.c[1]) * a))

    def im3_slope(self, p_low=-35.0, p_high=-20.0, points=7):
        """Slopes of fundamental and product against input power, dB/dB: 1 and 3 expected."""
        p = np.linspace(p_low, p_high, points)
        fund = np.array([abs(two_tone(self.c[1], self.c[3], self.c[5],
                                      abs(self.k_in) * emf_diff(x))[0]) for x in p])
        im3 = np.array([abs(self.ratio(x)) for x in p]) * fund
        return (float(np.polyfit(p, 20 * np.log10(fund), 1)[0]),
                float(np.polyfit(p, 20 * np.log10(im3), 1)[0]))


def at_code(code, main, aux7, main_node, unit_nodes, k_in, back_end, if_phase=1.0,
            composite=None):
    """The chain at one code from the main and full-code auxiliary sweeps.

    i(v) = i_main(v) + code/7 i_aux7(v) + code/k_c d(v); the enabled segments' source nodes join
    the main's. unit_nodes[j]: segment j's node. composite: (k_c, its composite polynomial), whose
    departure d from plain superposition at k_c grows with the auxiliary current; None or k_c = 0
    leaves plain superposition.
    """
    if not 0 <= code <= 7:
        raise ModelError(f"code {code} outside 0..7")
    main, aux7 = np.asarray(main, dtype=float), np.asarray(aux7, dtype=float)
    c = main + code / 7.0 * aux7
    if composite is not None:
        k_c, c_k = composite
        if not 0 <= k_c <= 7:
            raise ModelError(f"composite code {k_c} outside 0..7")
        c_k = np.asarray(c_k, dtype=float)
        if c_k.shape != c.shape:
            raise ModelError(f"composite polynomial of {c_k.size} terms, superposition of {c.size}")
        _finite("composite polynomial", c_k)
        if k_c > 0:
            c = c + code / k_c * (c_k - main - k_c / 7.0 * aux7)
    return Chain(c, code_nodes(code, main_node, unit_nodes), k_in, back_end, if_phase)


def code_nodes(code, main_node, unit_nodes):
    """The source nodes that conduct at a code: the main pair's and each enabled segment's."""
    return (main_node,) + tuple(n for j, n in enumerate(unit_nodes) if (int(code) >> j) & 1)


def best_code(chains):
    """Code of highest IIP3 among chains {code: Chain}."""
    if not chains:
        raise ModelError("no codes to choose from")
    return max(chains, key=lambda k: chains[k].iip3_dbm())


def iip3_loss_db(chains, code, p_dbm=-25.0):
    """The best code's IIP3 less the IIP3 at code, dB, among chains {code: Chain}."""
    if code not in chains:
        raise ModelError(f"code {code} is not among the codes {sorted(chains)}")
    iip3 = {k: chain.iip3_dbm(p_dbm) for k, chain in chains.items()}
    _finite("IIP3 over the codes", *iip3.values())
    return max(iip3.values()) - iip3[code]


# ---- the LO: a finite-edge square wave through the quad's steering -----------------------------

@dataclass(frozen=True)
class LoEdges:
    """One LO phase from the LO-buffer run: levels, linear edges (0-100 %) and duty at half swing."""

    period: float
    v_low: float
    v_high: float
    t_rise: float
    t_fall: float
    duty: float

    def phase(self, t):
        """Trapezoid v(t): rising edge centred at t = 0, falling edge centred duty * period later."""
        if not (self.t_rise > 0 and self.t_fall > 0
                and self.t_rise / 2 + self.t_fall / 2 < self.duty * self.period
                and self.duty * self.period + (self.t_rise + self.t_fall) / 2 < self.period):
            raise ModelError(f"LO edges {self.t_rise:.3g}, {self.t_fall:.3g} s do not fit a duty "
                             f"of {self.duty:.3f} in {self.period:.4g} s")
        tau = np.mod(np.asarray(t, dtype=float) + self.t_rise / 2, self.period)
        fall_end = self.t_rise / 2 + self.duty * self.period + self.t_fall / 2
        level = np.minimum(np.clip(tau / self.t_rise, 0, 1),
                           np.clip((fall_end - tau) / self.t_fall, 0, 1))
        return self.v_low + (self.v_high - self.v_low) * level


def switching(lo, vd_steer, s_steer, points=2048):
    """s(t) over one period: the quad's DC steering s(v_LP - v_LN), LN half a period after LP."""
    vd_steer = np.asarray(vd_steer, dtype=float)
    s_steer = np.asarray(s_steer, dtype=float)
    _finite("steering curve", vd_steer, s_steer)
    if np.any(np.diff(vd_steer) <= 0):
        raise ModelError("steering sweep must rise in v_LP - v_LN")
    t = lo.period * np.arange(points) / points
    vd = lo.phase(t) - lo.phase(t - lo.period / 2)
    if vd.min() < vd_steer[0] or vd.max() > vd_steer[-1]:
        raise ModelError(f"LO swings {vd.min():.3f}..{vd.max():.3f} V, outside the steering "
                         f"sweep {vd_steer[0]:.3f}..{vd_steer[-1]:.3f} V")
    return t, np.interp(vd, vd_steer, s_steer)


def conversion(s):
    """Conversion factor (half the fundamental of s) and the mean square of s over one period."""
    s = np.asarray(s, dtype=float)
    n = s.size
    a1 = 2.0 / n * np.sum(s * np.exp(-2j * np.pi * np.arange(n) / n))
    return abs(a1) / 2.0, float(np.mean(s**2))


def conversion_gain_db(c1, share_x, conv, z_if):
    """CG = |c1 share_X conv Z_IF|, pins to IF: the pairs' current, the share of it that enters
    the quad at f_RF, the LO's conversion and the X-to-IF transimpedance at the IF."""
    return 20.0 * math.log10(abs(c1 * share_x * conv * z_if))


# ---- noise, with the LO frozen, folded as a switching mixer folds it -------------------------

# Blocks before the quad: their noise reaches the IF through the switches, so it folds from every
# LO harmonic, and their flicker leaves the IF band, since s(t) has no DC part. The source is
# counted apart, at T0.
FOLDED = ("termination", "main pair", "auxiliary units", "tails")


@dataclass(frozen=True)
class NoiseSplit:
    """The static run's IF output density as the estimate counts it, V^2/Hz.

    front: the thermal part of the blocks before the quad (FOLDED); back_end: the whole density
    of the quad and every block after it, flicker included; dropped: the flicker of FOLDED.
    """

    front: float
    back_end: float
    dropped: float

    @classmethod
    def from_groups(cls, groups):
        """groups: {block: GroupNoise} of one static run, the source among them."""
        missing = set(FOLDED) - set(groups)
        if missing or "source" not in groups:
            raise ModelError(f"noise groups lack {sorted(missing | ({'source'} - set(groups)))}")
        _finite("noise groups", *[(g.thermal, g.flicker) for g in groups.values()])
        if any(g.thermal < 0 or g.flicker < 0 for g in groups.values()):
            raise ModelError("a block's noise density is negative")
        after = [g for name, g in groups.items() if name not in FOLDED and name != "source"]
        return cls(sum(groups[n].thermal for n in FOLDED),
                   sum(g.thermal + g.flicker for g in after),
                   sum(groups[n].flicker for n in FOLDED))


def noise_table(groups, gain_emf, mean_square):
    """Each block's density as the estimate counts it, referred to the EMF, V^2/Hz:
    {block: (thermal, flicker counted, flicker dropped)}. The source and FOLDED fold with the
    LO's mean square and lose their flicker; the rest count whole."""
    _finite("noise table", gain_emf, mean_square)
    if not gain_emf > 0 or not mean_square > 0:
        raise ModelError(f"gain {gain_emf!r} or mean square {mean_square!r} is not positive")
    table = {}
    for name, g in groups.items():
        if name in FOLDED or name == "source":
            table[name] = (mean_square * g.thermal / gain_emf**2, 0.0, g.flicker / gain_emf**2)
        else:
            table[name] = (g.thermal / gain_emf**2, g.flicker / gain_emf**2, 0.0)
    return table


def nf_ssb_db(front_in, s_back_end, gain_emf, conv, mean_square):
    """SSB noise figure at the IF, an estimate from the static (LO frozen) densities.

    front_in: the thermal density of the blocks before the quad, EMF-referred (NoiseSplit.front
    over the gain squared); it is white at RF and folds from every LO harmonic with the mean
    square of s(t), as does the source's. s_back_end: the output density of the quad and the
    blocks after it, flicker included, which the switches do not move. The signal sideband takes
    conv^2 of the source's 290 K density.
    """
    _finite("noise densities", front_in, s_back_end, gain_emf)
    if front_in < 0 or s_back_end < 0:
        raise ModelError(f"negative density: front {front_in!r}, back end {s_back_end!r}")
    s_source_0 = source_density(1.0, T0)
    noise_out = mean_square * (front_in + s_source_0) * gain_emf**2 + s_back_end
    return 10.0 * math.log10(noise_out / (conv**2 * s_source_0 * gain_emf**2))


@dataclass(frozen=True)
class FrontNoise:
    """The front's output density at code k: A(k)^2 e_in + m + k n_unit (thermal levels).

    A(k) = alpha |c1(k)|: gain from the EMF; e_in: input-referred voltage density (the
    termination's); m: the main pair and its tail; n_unit: one auxiliary unit and its tail.
    """

    alpha: float
    e_in: float
    m: float
    n_unit: float

    @classmethod
    def fit(cls, runs, e_in):
        """runs: (code, |c1|, gain_emf, EMF-referred front density) of each noise run, at two
        codes at least; e_in: the termination's EMF-referred density."""
        codes = {r[0] for r in runs}
        if len(codes) < 2:
            raise ModelError("noise runs at two codes at least are needed")
        _finite("noise runs", [r[1:] for r in runs], e_in)
        alpha = float(np.mean([r[2] / r[1] for r in runs]))
        rows = np.array([[1.0, r[0]] for r in runs])
        rhs = np.array([(r[3] - e_in) * (alpha * r[1]) ** 2 for r in runs])
        (m, n_unit), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
        if m < 0 or n_unit < 0:
            raise ModelError(f"noise fit gives m = {m:.4g}, n_unit = {n_unit:.4g}: negative")
        return cls(alpha, float(e_in), float(m), float(n_unit))

    def gain(self, c1):
        return self.alpha * abs(c1)

    def density(self, code, c1):
        """EMF-referred front density at a code."""
        return self.e_in + (self.m + code * self.n_unit) / self.gain(c1) ** 2


def termination_density(k_in, temp_c, r_source=R_SOURCE):
    """Input-referred density (per EMF) of the termination that makes the divider k_in."""
    k = abs(k_in)
    if not 0 < k < 1:
        raise ModelError(f"input divider {k_in!r} is not between 0 and 1")
    r_term = r_source * k / (1 - k)
    return 4 * K_BOLTZMANN * (temp_c + 273.15) * r_term * ((1 - k) / k) ** 2


def source_density(gain_emf, temp_k):
    return 4 * K_BOLTZMANN * temp_k * R_SOURCE * gain_emf**2
