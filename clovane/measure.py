"""Clovane measurements."""

import cmath
import math
import re
from dataclasses import dataclass

import numpy as np

__all__ = [
    "MeasureError",
    "TableError",
    "read_table",
    "tone",
    "iip3_dbm",
    "fit_poly",
    "poly_eval",
    "db20",
    "dbm_from_peak",
    "edges",
    "window_mean",
    "reflection",
    "port_power_dbm",
    "dbv_rms",
    "Intercept",
    "iip2_dbm",
    "p1db_dbm",
    "least",
    "median",
]


class MeasureError(ValueError):
    """A measurement refused its input."""


class TableError(MeasureError):
    """An ngspice table that is missing, empty or garbled."""


# A plain decimal or exponent number, as ngspice's wrdata prints it. Python's float() alone
# would also take "1_0", "infinity" or "nan", which are no data.
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_NONFINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


def read_table(path, columns=None, min_rows=2):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Layout: optional '#' comment lines, then one header line of whitespace-separated vector
    names (the scale first, e.g. `v-sweep v(atbp) v(atbn)`), then rows of numbers, one field a
    name. Blank lines are skipped.

    columns: names that must be in the header (None: no requirement).
    min_rows: fewest data rows accepted.
    Returns {name: numpy float array}, in header order (the scale is the first key).
    Raises TableError on a missing or empty file, a missing header, a duplicate or missing
    column, a row with the wrong number of fields, a field that is not a number, NaN or inf,
    or fewer than min_rows rows.
    """
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except FileNotFoundError as exc:
        raise TableError(f"{path}: no such file") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: cannot read: {exc}") from exc

    names = None
    rows = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            if fields[0].startswith("#"):
                continue
            if all(_NUMBER.match(f) or _NONFINITE.match(f) for f in fields):
                raise TableError(
                    f"{path}:{lineno}: numbers where the header of vector names should be "
                    "(write the table with `set wr_vecnames`)"
                )
            if len(set(fields)) != len(fields):
                raise TableError(f"{path}:{lineno}: duplicate vector names in header {fields}")
            names = fields
            continue
        if len(fields) != len(names):
            raise TableError(
                f"{path}:{lineno}: {len(fields)} fields where the header names {len(names)}"
            )
        row = []
        for name, field in zip(names, fields):
            if _NONFINITE.match(field):
                raise TableError(f"{path}:{lineno}: {name} is {field} (not finite)")
            if not _NUMBER.match(field):
                raise TableError(f"{path}:{lineno}: {name} field {field!r} is not a number")
            row.append(float(field))
        if not all(math.isfinite(v) for v in row):
            raise TableError(f"{path}:{lineno}: a field overflows to inf")
        rows.append(row)

    if names is None:
        raise TableError(f"{path}: empty file (no header, no data)")
    if columns is not None:
        missing = [c for c in columns if c not in names]
        if missing:
            raise TableError(f"{path}: missing column(s) {missing}; the header has {names}")
    if len(rows) < min_rows:
        raise TableError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return {name: data[:, i].copy() for i, name in enumerate(names)}


# Resampling limit: a window of this many grid points is refused (pass a coarser dt).
_MAX_GRID = 20_000_000


def waveform(t, y):
    """t and y as float arrays, refusing what no transient gives: unequal or not 1-D, fewer than 2
    points, NaN or inf, time not strictly increasing."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError(f"t and y must be 1-D and of equal length ({t.shape} vs {y.shape})")
    if t.size < 2:
        raise MeasureError("fewer than 2 time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("t or y holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time points must be strictly increasing")
    return t, y


def tone(t, y, f, t_start, t_len, dt=1e-12):
    """Complex peak amplitude of the component of y(t) at frequency f.

    The window is [t_start, t_start + t_len) and must hold a whole number of periods of every
    frequency asked (1e-6 relative tolerance), and the data must cover it. The transient's
    time points need not be uniform: y is linearly interpolated onto a uniform grid of
    N = max(ceil(t_len/dt), ceil(32 * t_len * max(f))) points, so at least 32 points a period
    of the highest frequency asked and no coarser than dt. The default dt = 1 ps gives 417
    points a period of 2.4 GHz LO feedthrough, so that it does not fold into IF tones.

    Single-bin DFT on that grid: a = (2/N) * sum y(t_k) exp(-j 2 pi f t_k), with the phase
    referred to t = 0: a component A cos(2 pi f t + phi) gives a = A exp(j phi).

    f: a positive frequency (returns a complex) or a sequence of them (returns an array).
    """
    t, y = waveform(t, y)
    freqs = np.atleast_1d(np.asarray(f, dtype=float))
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError(f"frequencies must be positive and finite, got {f!r}")
    if not (math.isfinite(t_len) and t_len > 0 and math.isfinite(t_start)):
        raise MeasureError(f"window length must be positive, got {t_len!r}")
    if not (math.isfinite(dt) and dt > 0):
        raise MeasureError(f"resampling step must be positive, got {dt!r}")

    for fi in freqs:
        periods = fi * t_len
        n = round(periods)
        if n < 1 or abs(periods - n) > 1e-6 * periods:
            raise MeasureError(
                f"window of {t_len:.6g} s holds {periods:.9g} periods of {fi:.6g} Hz, "
                "not a whole number"
            )

    n_grid = max(math.ceil(t_len / dt - 1e-9), math.ceil(32 * t_len * freqs.max() - 1e-9))
    if n_grid > _MAX_GRID:
        raise MeasureError(f"{n_grid} grid points for this window; pass a coarser dt")
    h = t_len / n_grid
    slack = 1e-3 * h
    t_end = t_start + t_len
    if t[0] > t_start + slack or t[-1] < t_end - slack:
        raise MeasureError(
            f"data cover [{t[0]:.6g}, {t[-1]:.6g}] s, not the window "
            f"[{t_start:.6g}, {t_end:.6g}] s"
        )
    grid = t_start + h * np.arange(n_grid)
    yg = np.interp(grid, t, y)
    amps = np.array([2.0 / n_grid * np.sum(yg * np.exp(-2j * np.pi * fi * grid)) for fi in freqs])
    if np.ndim(f) == 0:
        return complex(amps[0])
    return amps


def db20(x):
    """20*log10|x|; refuses zero, NaN and inf."""
    m = abs(x)
    if not (math.isfinite(m) and m > 0):
        raise MeasureError(f"db20 of {x!r}")
    return 20.0 * math.log10(m)


def dbm_from_peak(v_peak, r=50.0):
    """Power in dBm of a sine of peak voltage v_peak across r ohms: v_peak^2 / (2 r)."""
    if not (r > 0 and math.isfinite(r)):
        raise MeasureError(f"resistance must be positive, got {r!r}")
    return db20(v_peak) - 10.0 * math.log10(2.0 * r * 1e-3)


def iip3_dbm(p_avail_dbm, a_fund, a_im3):
    """Third-order input intercept from one tone's available power and the output amplitudes.

    IIP3 = P_avail + (20 log10|a_fund| - 20 log10|a_im3|) / 2, with a_fund the output amplitude
    of one fundamental and a_im3 that of its third-order product (same units, any phase).
    Refuses a zero product (no intercept can be read) and a product not below the tone
    (fundamental and product swapped, or a part in gross compression).
    """
    if not math.isfinite(p_avail_dbm):
        raise MeasureError(f"available power {p_avail_dbm!r} is not finite")
    f_abs, p_abs = abs(a_fund), abs(a_im3)
    if not (math.isfinite(f_abs) and math.isfinite(p_abs)):
        raise MeasureError("tone or product amplitude is not finite")
    if p_abs == 0:
        raise MeasureError("third-order product is zero: no intercept can be read")
    if f_abs <= p_abs:
        raise MeasureError(
            f"third-order product |{p_abs:.6g}| is not below the fundamental |{f_abs:.6g}| "
            "(arguments swapped?)"
        )
    return p_avail_dbm + (db20(f_abs) - db20(p_abs)) / 2.0


def fit_poly(x, y, order=5, odd=False):
    """Least-squares polynomial fit y ~ sum_k c[k] x**k.

    Returns a numpy array c of length order + 1, indexed by power: c[0] is the offset, c[1] the
    slope, c[3] the cubic coefficient. With odd=True only odd powers up to order are fitted
    (for order 5: c1, c3, c5) and the even entries are exactly zero; otherwise c0..c_order.
    x is scaled by max|x| inside the fit for conditioning and the coefficients are scaled back.
    Refuses fewer points than fitted coefficients + 2, NaN/inf, and rank-deficient data
    (e.g. too few distinct x).
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (isinstance(order, (int, np.integer)) and order >= 1):
        raise MeasureError(f"order must be a positive integer, got {order!r}")
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y must be 1-D and of equal length ({x.shape} vs {y.shape})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("x or y holds NaN or inf")
    powers = list(range(1, order + 1, 2)) if odd else list(range(order + 1))
    if x.size < len(powers) + 2:
        raise MeasureError(
            f"{x.size} points for {len(powers)} coefficients; at least {len(powers) + 2} needed"
        )
    scale = float(np.max(np.abs(x)))
    if scale == 0:
        raise MeasureError("all x are zero")
    u = x / scale
    basis = np.column_stack([u**p for p in powers])
    d, _res, rank, _sv = np.linalg.lstsq(basis, y, rcond=None)
    if rank < len(powers):
        raise MeasureError(f"rank {rank} for {len(powers)} coefficients: too few distinct x")
    c = np.zeros(order + 1)
    for p, dp in zip(powers, d):
        c[p] = dp / scale**p
    return c


def poly_eval(c, x):
    """Evaluate sum_k c[k] x**k (the form fit_poly returns)."""
    x = np.asarray(x, dtype=float)
    return sum(ck * x**k for k, ck in enumerate(c))


def edges(t, v, period, t_start, periods):
    """Levels, 10-90 % edges and duty at half swing of a periodic square-ish wave.

    Over `periods` whole periods from t_start: v_low and v_high are the mean minimum and maximum
    a period; t_rise and t_fall the mean 10-90 % times of the rising and falling edges; duty the
    mean share of a period spent above the half-swing level. Refuses a window that the data do
    not cover, a swing under 10 % of the high level, and a period without exactly one rising
    and one falling crossing of each threshold.
    """
    t, v = waveform(t, v)
    if not (isinstance(periods, (int, np.integer)) and periods >= 1 and period > 0):
        raise MeasureError(f"need a positive period and a whole number of periods, got "
                           f"{period!r}, {periods!r}")
    t_end = t_start + periods * period
    if t[0] > t_start or t[-1] < t_end:
        raise MeasureError(f"data cover [{t[0]:.4g}, {t[-1]:.4g}] s, not [{t_start:.4g}, "
                           f"{t_end:.4g}] s")
    lows, highs = [], []
    for k in range(periods):
        inside = (t >= t_start + k * period) & (t <= t_start + (k + 1) * period)
        lows.append(float(np.min(v[inside])))
        highs.append(float(np.max(v[inside])))
    v_low, v_high = float(np.mean(lows)), float(np.mean(highs))
    swing = v_high - v_low
    if not swing > 0.1 * abs(v_high):
        raise MeasureError(f"swing {swing:.4g} V is no square wave")

    def crossings(level):
        above = v >= level
        idx = np.nonzero(above[1:] != above[:-1])[0]
        times = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
        rising = above[idx + 1]
        keep = (times >= t_start) & (times < t_end)
        return times[keep & rising], times[keep & ~rising]

    r10, f10 = crossings(v_low + 0.1 * swing)
    r50, f50 = crossings(v_low + 0.5 * swing)
    r90, f90 = crossings(v_low + 0.9 * swing)
    if not all(len(x) == periods for x in (r10, f10, r50, f50, r90, f90)):
        raise MeasureError("not one rising and one falling crossing of each threshold a period")

    def following(a, b):
        """For each time in a, the next time in b (wrapping by a period)."""
        out = []
        for x in a:
            later = b[b >= x]
            out.append(later[0] - x if later.size else b[0] + periods * period - x)
        return np.array(out)

    t_rise = float(np.mean(following(r10, r90)))
    t_fall = float(np.mean(following(f90, f10)))
    high = following(r50, f50)
    if np.any(high >= period):
        raise MeasureError("a high time of a period or more")
    return {"v_low": v_low, "v_high": v_high, "t_rise": t_rise, "t_fall": t_fall,
            "duty": float(np.mean(high)) / period}


def window_mean(t, y, t_start, t_len):
    """Mean of y(t) over [t_start, t_start + t_len], by the trapezoid rule on the transient's own
    points, with y linearly interpolated at the window's ends. Refuses a window the data do not
    cover."""
    t, y = waveform(t, y)
    if not (math.isfinite(t_start) and math.isfinite(t_len) and t_len > 0):
        raise MeasureError(f"window length must be positive, got {t_len!r}")
    t_end = t_start + t_len
    if t[0] > t_start or t[-1] < t_end:
        raise MeasureError(f"data cover [{t[0]:.6g}, {t[-1]:.6g}] s, not the window "
                           f"[{t_start:.6g}, {t_end:.6g}] s")
    inside = (t > t_start) & (t < t_end)
    tw = np.concatenate([[t_start], t[inside], [t_end]])
    yw = np.interp(tw, t, y)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2.0 / t_len)


def _phasors(*values):
    out = []
    for v in values:
        try:
            z = complex(v)
        except (TypeError, ValueError):
            raise MeasureError(f"{v!r} is not a phasor") from None
        if not cmath.isfinite(z):
            raise MeasureError(f"phasor {z!r} is not finite")
        out.append(z)
    return out


def reflection(v_p, v_n, i_p, i_n, z0=100.0):
    """Reflection coefficient S11 of a differential port against a z0 ohm differential reference.

    Phasors at one frequency: v_p, v_n the pin voltages, i_p, i_n the currents flowing into the
    pins. The differential voltage v_p - v_n and current (i_p - i_n) / 2 give the incident wave
    a = (v + z0 i) / 2 and the reflected b = (v - z0 i) / 2, and S11 = b / a, the same as
    (Z - z0) / (Z + z0) for Z = v / i. A current of the wrong sign turns a passive port's
    |S11| < 1 into its inverse. Refuses a port with no incident wave.
    """
    v_p, v_n, i_p, i_n = _phasors(v_p, v_n, i_p, i_n)
    if not (math.isfinite(z0) and z0 > 0):
        raise MeasureError(f"reference impedance must be positive, got {z0!r}")
    v = v_p - v_n
    i = (i_p - i_n) / 2.0
    incident = (v + z0 * i) / 2.0
    if incident == 0:
        raise MeasureError("no incident wave at the port: voltage and current are both zero "
                           "or the port is -z0")
    return ((v - z0 * i) / 2.0) / incident


def port_power_dbm(v_p, v_n, i_p, i_n):
    """Differential power at a port at one frequency, in dBm, as |v| |i| / 2 from the phasors of
    the pin voltages and the pin currents (either direction), v = v_p - v_n, i = (i_p - i_n) / 2.

    Into a resistive source this is the power delivered. It is never below the real power, so a
    reading that holds the transient's numerical floor bounds the true figure from above.
    """
    v_p, v_n, i_p, i_n = _phasors(v_p, v_n, i_p, i_n)
    power = abs(v_p - v_n) * abs(i_p - i_n) / 4.0
    if not power > 0:
        raise MeasureError("no voltage or no current at the port: the power is zero")
    return 10.0 * math.log10(power / 1e-3)


def dbv_rms(v_peak):
    """dBV of a sine of peak amplitude v_peak: 20 log10 of its rms value against 1 V rms."""
    return db20(v_peak) - 10.0 * math.log10(2.0)


@dataclass(frozen=True)
class Intercept:
    """An intercept in dBm; with bound set, the figure proves only intercept >= dbm."""

    dbm: float
    bound: bool
    margin_db: float  # the product above the floor


def iip2_dbm(p_avail_dbm, a_fund, a_im2, a_floor, margin_db=20.0):
    """Second-order input intercept from one tone's available power and output amplitudes.

    a_fund is one fundamental, a_im2 the difference product of the two tones, a_floor the same
    frequency in the one-tone run (the numerical floor), all in the same units. A product at least
    margin_db above the floor gives IIP2 = P_avail + 20 log10|a_fund / a_im2|. A balanced circuit
    has no product, so one under the floor plus margin_db reads as the bound it proves,
    IIP2 >= P_avail + 20 log10|a_fund / a_floor| - margin_db.
    """
    if not math.isfinite(p_avail_dbm):
        raise MeasureError(f"available power {p_avail_dbm!r} is not finite")
    if not (math.isfinite(margin_db) and margin_db >= 0):
        raise MeasureError(f"floor margin {margin_db!r} must be a non-negative number")
    fund, im2, floor = (abs(z) for z in _phasors(a_fund, a_im2, a_floor))
    if fund == 0 or floor == 0:
        raise MeasureError("fundamental or floor is zero: the run holds no signal")
    if fund <= im2:
        raise MeasureError(f"second-order product |{im2:.6g}| is not below the fundamental "
                           f"|{fund:.6g}| (arguments swapped?)")
    above = db20(im2) - db20(floor) if im2 > 0 else -math.inf
    if above >= margin_db:
        return Intercept(p_avail_dbm + db20(fund) - db20(im2), False, above)
    return Intercept(p_avail_dbm + db20(fund) - db20(floor) - margin_db, True, above)


def p1db_dbm(points, cg_ref_db):
    """Input 1 dB compression point from conversion gain against available power.

    points: {p_avail_dbm: cg_db}, in any order; cg_ref_db: the gain at a small-signal reference.
    The first pair of neighbouring powers, from the lowest up, whose gain crosses cg_ref_db - 1
    is interpolated linearly in dB. Refuses a sweep that never falls 1 dB and one whose lowest
    power already has, since the crossing then lies outside the sweep.
    """
    try:
        pairs = sorted((float(p), float(g)) for p, g in dict(points).items())
        ref = float(cg_ref_db)
    except (TypeError, ValueError):
        raise MeasureError(f"points {points!r} or reference {cg_ref_db!r} are not numbers") from None
    if len(pairs) < 2:
        raise MeasureError(f"{len(pairs)} point(s): a crossing needs at least 2")
    if not all(math.isfinite(v) for pair in pairs for v in pair) or not math.isfinite(ref):
        raise MeasureError("a power or a gain is NaN or inf")
    target = ref - 1.0
    if pairs[0][1] <= target:
        raise MeasureError(f"gain at {pairs[0][0]:g} dBm is already {pairs[0][1] - ref:+.2f} dB "
                           "from the reference: P1dB lies below the sweep")
    for (p_a, g_a), (p_b, g_b) in zip(pairs, pairs[1:]):
        if g_b <= target:
            return p_a + (target - g_a) * (p_b - p_a) / (g_b - g_a)
    raise MeasureError(f"gain falls at most {min(g for _, g in pairs) - ref:+.2f} dB up to "
                       f"{pairs[-1][0]:g} dBm: P1dB lies above the sweep")


def _ranked(samples):
    try:
        ranked = sorted((float(value), bool(bound)) for value, bound in samples)
    except (TypeError, ValueError):
        raise MeasureError(f"samples {samples!r} are not (value, bound) pairs") from None
    if not ranked:
        raise MeasureError("no samples")
    if not all(math.isfinite(value) for value, _ in ranked):
        raise MeasureError("a sample is NaN or inf")
    return ranked


def least(samples):
    """Least of (value, bound) samples, where bound means the sample is at least its value.

    Returns (value, bound): a bound when no measured sample shares the least value."""
    ranked = _ranked(samples)
    return ranked[0]


def median(samples):
    """Median of (value, bound) samples; returns (value, bound). A bound sample may lie higher,
    so the median is exact only when every sample up to its rank is measured."""
    ranked = _ranked(samples)
    n = len(ranked)
    values = [value for value, _ in ranked]
    value = values[n // 2] if n % 2 else (values[n // 2 - 1] + values[n // 2]) / 2.0
    return value, any(bound for _, bound in ranked[: n // 2 + 1])
