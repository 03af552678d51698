"""Clovane test-mode trim."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from clovane.measure import MeasureError, TableError, fit_poly, read_table

# Trim limits (architecture: "How the cancellation is built and trimmed").
V_S = 0.060  # sweep half span at the pins, V
MIN_POINTS = 21  # fewest sweep points accepted
SPAN_TOL = 0.10  # each end of the vin range within 10% of +-V_S
VCM_MAX = 5e-3  # VCM_RF movement allowed over a sweep (max - min), V
AGREE_TOL = 0.05  # full-sweep vs inner-sweep cubic, relative to the full-sweep value
INNER = 0.7  # inner fit over |vin| <= 0.7 * half span
RESIDUE_MAX = 0.75  # composite |c3| allowed at the picked code, in code steps of |b3|
AUX_CODE = 7  # the aux sweep runs at full code
CODE_MAX = 7  # 3-bit code
ORDER = 5  # fit order
VDD = 1.8
ATB_MIN = 0.25  # lowest single-ended bus level, V
ATB_HEADROOM = 0.45  # highest single-ended bus level is vdd - this, V
COLUMNS = ("vin", "atbp", "atbn", "vcm")

# Composite-null rule
# The composite null lies below a3/b3 on the extracted core (k_DC - a3/b3 = -0.06 to -0.44 over
# the locked corners), so the first pair is centred that way.
DEPARTURE = -0.2  # d: typical composite departure, code steps
RF_OFFSET = 0.2  # delta: RF null over the composite null, code steps
K_DC_OUTSIDE = 0.25  # farthest k_DC may lie outside the swept codes, code steps
STEP_MIN = 0.5  # least composite step between the pair, in b3

REASONS = {
    "input": "missing or garbled sweep file",
    "points": "too few sweep points",
    "span": "vin does not span +-V_S symmetrically",
    "atb_window": "single-ended ATB level outside its window",
    "vcm_moved": "VCM_RF moved over the sweep",
    "fit_disagree": "whole and inner fits disagree on the cubic",
    "aux_straight": "auxiliary pair wired straight",
    "code_range": "code outside 0..7",
    "no_null": "composite cubic not nulled",
    "null_outside": "composite null outside the swept codes",
    "degenerate": "zero coefficient",
}


class TrimRefused(Exception):
    """The trim refuses the part or its data; .reason is a key of REASONS."""

    def __init__(self, reason, message):
        if reason not in REASONS:
            raise ValueError(f"unknown refusal reason {reason!r}")
        super().__init__(message)
        self.reason = reason


class BadSweepInput(TrimRefused):
    """A sweep file that is missing or garbled (bad input: the CLI exits 2)."""

    def __init__(self, message):
        super().__init__("input", message)


@dataclass(frozen=True)
class SweepFit:
    """One sweep's fits and the levels checked.

    c, c_inner: fifth-order coefficients by power (c[k] multiplies vin**k) of y = atbp - atbn,
    over the whole sweep and over |vin| <= 0.7 * half_span.
    c3_disagreement: |c_inner[3] - c[3]| / |c[3]|.
    """

    label: str
    c: np.ndarray
    c_inner: np.ndarray
    c3_disagreement: float
    half_span: float
    n_points: int
    vcm_move: float
    atb_low: float
    atb_high: float


@dataclass(frozen=True)
class CodePick:
    code: int
    ratio: float  # a3 / b3
    a1: float
    a3: float
    b1: float
    b3: float
    main: SweepFit
    aux: SweepFit


@dataclass(frozen=True)
class GainPrediction:
    g_t: float  # test-mode DC gain, V/V (c1 of the both sweep)
    cg_pred_db: float  # 20 log10(|G_T| * 2/pi)
    c3: float  # composite cubic of the both sweep, V/V^3
    residue: float  # |c3| / |b3|, in code steps
    code: object  # the code the sweep was taken at, when given
    both: SweepFit


def atb_max_for(vdd):
    """Default upper ATB window edge: vdd - 0.45 V."""
    return vdd - ATB_HEADROOM


def load_sweep(path):
    """read_table with the trim's columns; a missing or garbled file raises BadSweepInput."""
    try:
        return read_table(path, columns=COLUMNS, min_rows=1)
    except TableError as exc:
        raise BadSweepInput(str(exc)) from exc


def _relative(a, ref):
    if ref == 0:
        return math.inf
    return abs(a - ref) / abs(ref)


def fit_sweep(
    table,
    *,
    label="sweep",
    atb_min=ATB_MIN,
    atb_max=None,
    vdd=VDD,
    v_s=V_S,
    vcm_max=VCM_MAX,
    agree_tol=AGREE_TOL,
    check_agreement=True,
):
    """Check one sweep and fit y = atbp - atbn against vin; returns SweepFit.

    table: dict with arrays vin, atbp, atbn, vcm (e.g. from load_sweep). atb_max defaults to
    vdd - 0.45. Raises TrimRefused (reasons input, points, span, atb_window, vcm_moved and, with
    check_agreement, fit_disagree).
    """
    if atb_max is None:
        atb_max = atb_max_for(vdd)
    if not atb_min < atb_max:
        raise ValueError(f"ATB window [{atb_min}, {atb_max}] is empty")
    try:
        cols = {k: np.asarray(table[k], dtype=float) for k in COLUMNS}
    except KeyError as exc:
        raise BadSweepInput(f"{label}: no column {exc.args[0]!r}") from exc
    n = cols["vin"].size
    if any(v.ndim != 1 or v.size != n for v in cols.values()):
        raise BadSweepInput(f"{label}: columns of unequal length")
    if not all(np.all(np.isfinite(v)) for v in cols.values()):
        raise BadSweepInput(f"{label}: NaN or inf in the sweep")
    if n < MIN_POINTS:
        raise TrimRefused("points", f"{label}: {n} points, at least {MIN_POINTS} needed")

    vin = cols["vin"]
    lo, hi = float(vin.min()), float(vin.max())
    if abs(hi - v_s) > SPAN_TOL * v_s or abs(lo + v_s) > SPAN_TOL * v_s:
        raise TrimRefused(
            "span",
            f"{label}: vin spans [{lo * 1e3:.2f}, {hi * 1e3:.2f}] mV, not +-{v_s * 1e3:.1f} mV "
            f"to {SPAN_TOL:.0%}",
        )

    levels = np.concatenate([cols["atbp"], cols["atbn"]])
    atb_low, atb_high = float(levels.min()), float(levels.max())
    if atb_low < atb_min or atb_high > atb_max:
        raise TrimRefused(
            "atb_window",
            f"{label}: ATB levels span [{atb_low:.4f}, {atb_high:.4f}] V, outside the window "
            f"[{atb_min:.4f}, {atb_max:.4f}] V",
        )

    vcm_move = float(cols["vcm"].max() - cols["vcm"].min())
    if vcm_move > vcm_max:
        raise TrimRefused(
            "vcm_moved",
            f"{label}: VCM_RF moved {vcm_move * 1e3:.2f} mV over the sweep, "
            f"more than {vcm_max * 1e3:.1f} mV",
        )

    y = cols["atbp"] - cols["atbn"]
    half_span = (hi - lo) / 2.0
    inner = np.abs(vin) <= INNER * half_span * (1 + 1e-9)
    try:
        c = fit_poly(vin, y, order=ORDER)
        c_inner = fit_poly(vin[inner], y[inner], order=ORDER)
    except MeasureError as exc:
        raise BadSweepInput(f"{label}: {exc}") from exc
    disagreement = _relative(c_inner[3], c[3])
    if check_agreement and not disagreement <= agree_tol:
        raise TrimRefused(
            "fit_disagree",
            f"{label}: cubic {c[3]:.6g} V/V^3 over +-{half_span * 1e3:.1f} mV but "
            f"{c_inner[3]:.6g} over +-{INNER * half_span * 1e3:.1f} mV "
            f"({disagreement:.1%} apart, at most {agree_tol:.0%}): clipped chain?",
        )
    return SweepFit(
        label=label,
        c=c,
        c_inner=c_inner,
        c3_disagreement=disagreement,
        half_span=half_span,
        n_points=n,
        vcm_move=vcm_move,
        atb_low=atb_low,
        atb_high=atb_high,
    )


def _as_fit(sweep, label, check_agreement, checks):
    if isinstance(sweep, SweepFit):
        if check_agreement and not sweep.c3_disagreement <= checks.get("agree_tol", AGREE_TOL):
            raise TrimRefused(
                "fit_disagree",
                f"{sweep.label}: whole and inner cubics {sweep.c3_disagreement:.1%} apart",
            )
        return sweep
    return fit_sweep(sweep, label=label, check_agreement=check_agreement, **checks)


def pick_code(main, aux, *, aux_code=AUX_CODE, **checks):
    """Steps 1-3: a1, a3 from the main sweep, b1, b3 from the aux sweep at aux_code, and the code.

    main, aux: table dicts or SweepFit. checks: keyword arguments of fit_sweep (atb_min,
    atb_max, vdd, v_s, vcm_max, agree_tol). Returns CodePick. Raises TrimRefused: the sweeps'
    own reasons; aux_straight when b1 and a1 differ in sign; code_range when round(a3/b3) is
    outside 0..7; degenerate when a1 or b3 is zero.
    """
    if not (isinstance(aux_code, int) and 1 <= aux_code <= CODE_MAX):
        raise ValueError(f"aux_code must be 1..{CODE_MAX}, got {aux_code!r}")
    m = _as_fit(main, "main", True, checks)
    x = _as_fit(aux, "aux", True, checks)
    a1, a3 = float(m.c[1]), float(m.c[3])
    b1, b3 = -float(x.c[1]) / aux_code, -float(x.c[3]) / aux_code
    if a1 == 0 or b3 == 0:
        raise TrimRefused("degenerate", f"a1 = {a1:.6g}, b3 = {b3:.6g}: nothing to trim")
    if (b1 > 0) != (a1 > 0):
        raise TrimRefused(
            "aux_straight",
            f"b1 = {b1:.6g} and a1 = {a1:.6g} differ in sign: the auxiliary pair adds to the "
            "main pair (wired straight), it cannot cancel its cubic",
        )
    ratio = a3 / b3
    code = math.floor(ratio + 0.5)
    if not 0 <= code <= CODE_MAX:
        why = "the auxiliary cubic has the main pair's opposite sign" if ratio < 0 else (
            "the auxiliary pair is too weak at full code"
        )
        raise TrimRefused(
            "code_range",
            f"a3/b3 = {ratio:.4g} rounds to {code}, outside 0..{CODE_MAX}: {why}; no trim",
        )
    return CodePick(code=code, ratio=ratio, a1=a1, a3=a3, b1=b1, b3=b3, main=m, aux=x)


def gain_at_code(both, b3, *, code=None, residue_max=RESIDUE_MAX, **checks):
    """Step 4: G_T = c1 of the both sweep, cg_pred_db = 20 log10(|G_T| * 2/pi).

    both: table dict or SweepFit of the TSEL=11 sweep at the picked code. b3: the aux cubic per
    code step (CodePick.b3). checks: keyword arguments of fit_sweep; the whole/inner agreement
    is not applied here (the nulled cubic is small by design), the residue rule is.
    Returns GainPrediction. Raises TrimRefused: the sweep's own reasons; no_null when
    |c3| > residue_max * |b3|; degenerate when b3 or G_T is zero.
    """
    b3 = float(b3)
    if not math.isfinite(b3):
        raise ValueError(f"b3 must be finite, got {b3!r}")
    if b3 == 0:
        raise TrimRefused("degenerate", "b3 = 0: no code step to compare the residue with")
    f = _as_fit(both, "both", False, checks)
    g_t, c3 = float(f.c[1]), float(f.c[3])
    if g_t == 0:
        raise TrimRefused("degenerate", "G_T = 0: no gain to predict from")
    residue = abs(c3) / abs(b3)
    if residue > residue_max:
        raise TrimRefused(
            "no_null",
            f"composite cubic {c3:.6g} V/V^3 is {residue:.2f} code steps of |b3| = {abs(b3):.6g}, "
            f"more than {residue_max}: the null was not reached",
        )
    cg = 20.0 * math.log10(abs(g_t) * 2.0 / math.pi)
    return GainPrediction(g_t=g_t, cg_pred_db=cg, c3=c3, residue=residue, code=code, both=f)


@dataclass(frozen=True)
class RuleTrim:
    """The composite-null rule's result.

    k_dc: code where the line through the first pair's composite cubics crosses zero.
    sweeps: {code: SweepFit} of the TSEL=11 sweeps, in the order made. residue: |c3| / |b3| at
    residue_code, the swept code nearest k_dc. gain: G_T and CG_pred from the sweep at code.
    """

    code: int
    k_dc: float
    sweeps: dict
    residue: float
    residue_code: int
    gain: GainPrediction
    pick: CodePick

    @property
    def swept(self):
        return tuple(self.sweeps)

    @property
    def g_t(self):
        return self.gain.g_t

    @property
    def cg_pred_db(self):
        return self.gain.cg_pred_db


def first_pair(ratio, departure=DEPARTURE, rf_offset=RF_OFFSET):
    """Lower code k0 of the first two composite sweeps, k0 and k0 + 1 both in 0..7."""
    k0 = math.floor(ratio + departure + rf_offset)
    return min(max(k0, 0), CODE_MAX - 1)


def rule_code(pick, composite, *, departure=DEPARTURE, rf_offset=RF_OFFSET,
              residue_max=RESIDUE_MAX, outside_max=K_DC_OUTSIDE, **checks):
    """Trim on the composite null: sweeps at k0 and k0 + 1, k_DC between them, code
    round(k_DC + rf_offset), and a third sweep when that code lies outside the pair.

    pick: CodePick from pick_code. composite(code): the TSEL=11 sweep at that code, as a table
    dict or SweepFit, called once a code. checks: keyword arguments of fit_sweep. Returns
    RuleTrim. Raises TrimRefused: the sweeps' own reasons; input when composite gives nothing;
    no_null when the composite cubic steps towards a null by less than STEP_MIN of b3 from k0
    to k0 + 1, or when its residue at the swept code nearest k_DC exceeds residue_max steps;
    null_outside when k_DC lies more than outside_max steps outside the swept codes.
    """
    b3 = float(pick.b3)
    if not (math.isfinite(b3) and b3 != 0):
        raise TrimRefused("degenerate", f"b3 = {b3!r}: no code step to trim with")
    sweeps = {}

    def sweep_at(code):
        table = composite(code)
        if table is None:
            raise BadSweepInput(f"no composite sweep at code {code}")
        sweeps[code] = _as_fit(table, f"both{code}", False, checks)
        return float(sweeps[code].c[3])

    # Composite null from the first pair
    k0 = first_pair(pick.ratio, departure, rf_offset)
    c_low, c_high = sweep_at(k0), sweep_at(k0 + 1)
    step = c_low - c_high
    if not step / b3 >= STEP_MIN:
        raise TrimRefused(
            "no_null",
            f"composite cubic {c_low:.6g} at code {k0} and {c_high:.6g} at {k0 + 1} does not "
            f"step towards a null by {STEP_MIN} of b3 = {b3:.6g} a code",
        )
    k_dc = k0 + c_low / step

    # Code, and its range check before any third sweep
    code = min(max(math.floor(k_dc + rf_offset + 0.5), 0), CODE_MAX)
    low, high = min(k0, code), max(k0 + 1, code)
    if not low - outside_max <= k_dc <= high + outside_max:
        raise TrimRefused(
            "null_outside",
            f"k_DC = {k_dc:.3f} lies more than {outside_max} step outside codes {low}..{high} "
            f"(a3/b3 = {pick.ratio:.3f})",
        )
    if code not in sweeps:
        sweep_at(code)

    # Residue at the swept code nearest the null
    nearest = min(sweeps, key=lambda k: (abs(k - k_dc), abs(sweeps[k].c[3])))
    residue = abs(float(sweeps[nearest].c[3])) / abs(b3)
    if residue > residue_max:
        raise TrimRefused(
            "no_null",
            f"composite cubic at code {nearest}, nearest k_DC = {k_dc:.3f}, is {residue:.2f} "
            f"code steps of |b3| = {abs(b3):.6g}, more than {residue_max}: the null was not "
            "reached",
        )

    # Gain from the chosen code's own sweep
    gain = gain_at_code(sweeps[code], b3, code=code, residue_max=math.inf, **checks)
    return RuleTrim(code=code, k_dc=k_dc, sweeps=sweeps, residue=residue, residue_code=nearest,
                    gain=gain, pick=pick)


def _finite_float(text):
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(v):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return v


def _code_file(text):
    code, eq, path = text.partition("=")
    if not eq or not path or not code.strip().isdigit() or not 0 <= int(code) <= CODE_MAX:
        raise argparse.ArgumentTypeError(f"{text!r} is not CODE=FILE with CODE in 0..{CODE_MAX}")
    return int(code), path


class SweepNeeded(Exception):
    """The rule needs a composite sweep that was not given."""

    def __init__(self, codes):
        super().__init__(f"codes {codes}")
        self.codes = codes


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m clovane.trim",
        description="Pick the auxiliary-pair code from test-mode DC sweeps, and predict the gain.",
    )
    sub = p.add_subparsers(dest="cmd", required=True)

    def window(sp):
        sp.add_argument("--vdd", type=_finite_float, default=VDD, help="supply, V (1.8)")
        sp.add_argument("--atb-min", type=_finite_float, default=ATB_MIN,
                        help="lowest single-ended ATB level, V (0.25)")
        sp.add_argument("--atb-max", type=_finite_float, default=None,
                        help="highest single-ended ATB level, V (vdd - 0.45)")
        sp.add_argument("--v-s", type=_finite_float, default=V_S,
                        help="sweep half span at the pins, V (0.06)")

    pk = sub.add_parser("pick", help="steps 1-3: the code from the main and aux sweeps")
    pk.add_argument("--main", required=True, help="TSEL=01 sweep table")
    pk.add_argument("--aux", required=True, help="TSEL=10 sweep table")
    pk.add_argument("--aux-code", type=int, default=AUX_CODE, help="code of the aux sweep (7)")
    window(pk)
    gn = sub.add_parser("gain", help="step 4: G_T and the gain prediction at the code")
    gn.add_argument("--both", required=True, help="TSEL=11 sweep table at the picked code")
    gn.add_argument("--b3", type=_finite_float, required=True, help="b3 from pick, V/V^3")
    gn.add_argument("--code", type=int, default=None, help="the code of the both sweep")
    window(gn)
    rl = sub.add_parser("rule", help="the composite-null rule: code, k_DC and the gain")
    rl.add_argument("--main", required=True, help="TSEL=01 sweep table")
    rl.add_argument("--aux", required=True, help="TSEL=10 sweep table")
    rl.add_argument("--aux-code", type=int, default=AUX_CODE, help="code of the aux sweep (7)")
    rl.add_argument("--both", type=_code_file, action="append", default=[], metavar="CODE=FILE",
                    help="TSEL=11 sweep table at a code; repeat for each code swept")
    window(rl)
    return p


def _run_rule(args, checks):
    files = {}
    for code, path in args.both:
        if code in files:
            raise ValueError(f"two --both files for code {code}")
        files[code] = path
    pick = pick_code(load_sweep(args.main), load_sweep(args.aux), aux_code=args.aux_code,
                     **checks)
    k0 = first_pair(pick.ratio)
    missing = [k for k in (k0, k0 + 1) if k not in files]
    if missing:
        raise SweepNeeded(missing)

    def composite(code):
        if code not in files:
            raise SweepNeeded([code])
        return load_sweep(files[code])

    r = rule_code(pick, composite, **checks)
    return [("code", r.code), ("k_dc", r.k_dc), ("ratio", pick.ratio), ("sweeps", len(r.sweeps)),
            ("residue", r.residue), ("residue_code", r.residue_code), ("g_t", r.g_t),
            ("cg_pred_db", r.cg_pred_db), ("b3", pick.b3)]


def main(argv=None):
    args = _parser().parse_args(argv)  # exits 2 on bad arguments
    checks = dict(atb_min=args.atb_min, atb_max=args.atb_max, vdd=args.vdd, v_s=args.v_s)
    try:
        if checks["atb_max"] is None:
            checks["atb_max"] = atb_max_for(args.vdd)
        if not checks["atb_min"] < checks["atb_max"]:
            raise ValueError(f"ATB window [{checks['atb_min']}, {checks['atb_max']}] is empty")
        if not checks["v_s"] > 0:
            raise ValueError(f"--v-s must be positive, got {checks['v_s']}")
        if args.cmd == "rule":
            out = _run_rule(args, checks)
        elif args.cmd == "pick":
            r = pick_code(load_sweep(args.main), load_sweep(args.aux),
                          aux_code=args.aux_code, **checks)
            out = [("code", r.code), ("a1", r.a1), ("a3", r.a3), ("b1", r.b1), ("b3", r.b3)]
        else:
            if args.code is not None and not 0 <= args.code <= CODE_MAX:
                raise ValueError(f"--code must be 0..{CODE_MAX}, got {args.code}")
            r = gain_at_code(load_sweep(args.both), args.b3, code=args.code, **checks)
            out = [("g_t", r.g_t), ("cg_pred_db", r.cg_pred_db), ("c3", r.c3),
                   ("residue", r.residue)]
    except BadSweepInput as exc:
        print(f"clovane.trim: bad input: {exc}", file=sys.stderr)
        return 2
    except SweepNeeded as exc:
        codes = " and ".join(str(k) for k in exc.codes)
        print(f"clovane.trim: sweep TSEL=11 at code {codes}, then give it as --both CODE=FILE",
              file=sys.stderr)
        for k in exc.codes:
            print(f"sweep_code = {k}")
        return 3
    except TrimRefused as exc:
        print(f"clovane.trim: refused ({exc.reason}): {exc}", file=sys.stderr)
        return 1
    except ValueError as exc:
        print(f"clovane.trim: bad input: {exc}", file=sys.stderr)
        return 2
    for name, value in out:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
