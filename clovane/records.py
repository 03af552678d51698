"""Clovane record measurements."""

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = tuple(range(8))

# The interpolation between codes errs by at most an eighth of this ratio of the product's second
# difference to its slope, in code steps: 0.5 keeps the fractional null within 0.06 step.
LINEARITY_MAX = 0.5
HALF_STEP = 0.5

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*)\s*=(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FLOOR_REFUSAL = "above the one-tone floor"


class RecordError(ValueError):
    """A run's output or a record's data that cannot be read or measured."""


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise RecordError(f"{where}: {text!r} is not a number")
    return float(text)


# ---- signoff's and the bench's printed figures

def parse_log(text, source):
    """Figures a bench printed as `name = number` lines, in order."""
    figures = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name = match[1].lower()
        value = number(match[2], f"{source}:{line_number}: {name}")
        if name in figures and figures[name] != value:
            raise RecordError(f"{source}:{line_number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def parse_summary(text, bench, corner):
    """The figures signoff prints for one run: `BENCH CORNER: name=value, name=value`."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RecordError(f"signoff printed {len(lines)} lines for {bench} at {corner}, not one")
    figures = {}
    fields = lines[0][len(prefix):].split(",")
    # signoff shortens a long line to its first figures and "and N more"
    shortened = re.fullmatch(r"(.*\S) and \d+ more\s*", fields[-1])
    if shortened:
        fields[-1] = shortened.group(1)
    for field in fields:
        name, equals, value = field.strip().partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name.strip()):
            raise RecordError(f"{bench} at {corner}: signoff printed {field.strip()!r}, not name=value")
        figures[name.strip().lower()] = number(value, f"{bench} at {corner}: {name.strip()}")
    return figures


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    status: str  # measured, under the floor, failed, no bench
    figures: dict
    reason: str


def read_run(bench, corner, returncode, stdout, log_text):
    """One `signoff sim` run from its exit status, its printed text and the bench's own log.

    log_text is None where the run left no log."""
    if returncode == 2 and f"there is no bench {bench}" in stdout:
        return Run(bench, corner, "no bench", {}, f"{bench} bench not present (signoff has no bench {bench})")
    figures = parse_log(log_text, f"{bench} at {corner}") if log_text is not None else {}
    if returncode == 0:
        if log_text is None:
            raise RecordError(f"{bench} at {corner} passed but left no log")
        summary = parse_summary(stdout, bench, corner)
        if not summary:
            raise RecordError(f"{bench} at {corner}: signoff printed no figure")
        for name, value in summary.items():
            # signoff rounds what it prints to 5 digits
            if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
                raise RecordError(f"{bench} at {corner}: signoff printed {name}={value:g}, "
                                  f"the bench's log {figures.get(name)}")
        return Run(bench, corner, "measured", figures, "")

    # a bench that ran to its end while signoff judged a row of it unmet is a measured run
    missed = [line.strip() for line in stdout.splitlines()
              if line.startswith("row ") and ", missed" in line]
    exited = f"the command of bench {bench} exited with" in stdout
    if missed and not exited and log_text is not None and " failed: " not in log_text:
        summary = parse_summary(stdout, bench, corner)
        for name, value in summary.items():
            if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-12):
                raise RecordError(f"{bench} at {corner}: signoff printed {name}={value:g}, "
                                  f"the bench's log {figures.get(name)}")
        return Run(bench, corner, "measured", figures, "; ".join(missed))

    prefix = f"{bench} {corner}: "
    said = [line.strip().removeprefix(prefix) for line in stdout.splitlines() if line.startswith(prefix)]
    said += [line.strip() for line in (log_text or "").splitlines() if " failed: " in line]
    reason = said[0] if said else f"signoff exited with {returncode} and said nothing of {bench}"
    refused = any(FLOOR_REFUSAL in line for line in said)
    if refused and "im3_floor_margin_db" in figures:
        return Run(bench, corner, "under the floor", figures, reason)
    return Run(bench, corner, "failed", figures, reason)


# ---- slope of the output levels against input power

@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    worst_residual: float


def fit_line(x, y):
    """Least-squares straight line through (x, y) points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise RecordError(f"x and y must be 1-D and of equal length ({x.shape} vs {y.shape})")
    if x.size < 2:
        raise RecordError(f"{x.size} point(s): a slope needs at least 2")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError("a level is NaN or inf")
    if np.ptp(x) == 0:
        raise RecordError("every point is at the same input power")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (slope * x + intercept))))
    return Line(float(slope), float(intercept), residual)


@dataclass(frozen=True)
class Slopes:
    fund: Line
    im3: Line
    ratio: float
    iip3_dbm: float  # input power where the fitted lines cross
    powers: tuple


def fit_slopes(points):
    """Fundamental and IM3 output levels against input power: {p_avail_dbm: (fund_dbm, im3_dbm)}."""
    if not isinstance(points, dict):
        raise RecordError("points must map input power to (fundamental, product) levels")
    powers = sorted(points)
    try:
        fund = fit_line(powers, [points[p][0] for p in powers])
        im3 = fit_line(powers, [points[p][1] for p in powers])
    except (TypeError, IndexError) as exc:
        raise RecordError(f"a point is not a (fundamental, product) pair: {exc}") from None
    if fund.slope <= 0:
        raise RecordError(f"the fundamental falls with input power (slope {fund.slope:.4g})")
    if im3.slope == fund.slope:
        raise RecordError("the fitted lines are parallel: no intercept")
    crossing = (fund.intercept - im3.intercept) / (im3.slope - fund.slope)
    return Slopes(fund, im3, im3.slope / fund.slope, crossing, tuple(powers))


# ---- RF-optimal code

@dataclass(frozen=True)
class Optimum:
    code: int  # code of the least product
    fraction: object  # fractional null between codes, or None
    depth: object  # |product| at the fractional null, referred to the fundamental
    linearity: object  # |second difference| / |first difference| about the code
    reason: str  # why there is no fraction


def _closest_on_segment(z_a, z_b):
    """Share t in [0, 1] of the way from z_a to z_b at which |z| is least, and that |z|."""
    step = z_b - z_a
    t = min(1.0, max(0.0, -(z_a * step.conjugate()).real / abs(step) ** 2))
    return t, abs(z_a + t * step)


def rf_optimum(products, codes=CODES):
    """Code of least IM3 from {code: complex product referred to the fundamental}, and the null
    between codes from the product's complex amplitude, interpolated linearly in code."""
    codes = tuple(codes)
    missing = [code for code in codes if code not in products]
    if missing:
        raise RecordError(f"no product read at code(s) {missing}")
    values = {}
    for code in codes:
        try:
            z = complex(products[code])
        except (TypeError, ValueError):
            raise RecordError(f"code {code}: {products[code]!r} is not a complex amplitude") from None
        if not (cmath.isfinite(z) and z != 0):
            raise RecordError(f"code {code}: product {z!r} is zero or not finite")
        values[code] = z
    best = min(codes, key=lambda code: (abs(values[code]), code))

    if best - 1 not in values or best + 1 not in values:
        return Optimum(best, None, None, None, f"the least product is at code {best}, the end of the "
                       "range: no null between codes")
    z_down, z_best, z_up = values[best - 1], values[best], values[best + 1]
    linearity = abs(z_up - 2 * z_best + z_down) / abs((z_up - z_down) / 2)
    if linearity > LINEARITY_MAX:
        return Optimum(best, None, None, linearity, f"the product is not linear in code about code "
                       f"{best} (second difference {linearity:.2f} of the slope, {LINEARITY_MAX} allowed)")
    t_down, depth_down = _closest_on_segment(z_down, z_best)
    t_up, depth_up = _closest_on_segment(z_best, z_up)
    if depth_down < depth_up:
        return Optimum(best, best - 1 + t_down, depth_down, linearity, "")
    return Optimum(best, best + t_up, depth_up, linearity, "")


def within_half_step(fraction, ratio):
    """Whether the RF null lies within half a code step of the DC trim's null a3/b3."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (fraction, ratio)):
        raise RecordError(f"null {fraction!r} or ratio {ratio!r} is not a number")
    return abs(fraction - ratio) <= HALF_STEP


# ---- a page of corner sections

def corner_sections(text, headings):
    """A record page's sections, one a corner: {corner: its lines, heading first}.

    headings: {corner: the title of its section}. Every second-level heading of the page must be
    one of them, once, so that a page in another layout is refused rather than dropped.
    """
    sections, current = {}, None
    titles = {title: corner for corner, title in headings.items()}
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            if title not in titles:
                raise RecordError(f"section {title!r} is not a corner's")
            current = titles[title]
            if current in sections:
                raise RecordError(f"corner {current} has two sections")
            sections[current] = []
        if current is not None:
            sections[current].append(line)
    for lines in sections.values():
        while lines and not lines[-1].strip():
            lines.pop()
        lines.append("")
    return sections


# ---- mismatch samples of one bench at one corner

SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<number>\d+)")


def sample_folders(spec_dir, bench, corner):
    """{sample number: folder} of a `signoff sim --samples N` run, as spec/BENCH/CORNER_sample_N."""
    folders = {}
    parent = Path(spec_dir) / bench
    if not parent.is_dir():
        raise RecordError(f"{parent}: no runs of {bench}")
    for path in parent.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if match and match["corner"] == corner and path.is_dir():
            folders[int(match["number"])] = path
    if not folders:
        raise RecordError(f"{parent}: no sample of {bench} at {corner}")
    return dict(sorted(folders.items()))


def read_sample(bench, corner, number, log_text, needs):
    """One sample's run from its bench's log: measured when every figure in needs was printed and
    the bench said nothing failed, else failed with the bench's own reason."""
    where = f"{bench} at {corner} sample {number}"
    if log_text is None:
        return Run(bench, f"{corner} sample {number}", "failed", {}, f"{where} left no log")
    figures = parse_log(log_text, where)
    said = [line.strip() for line in log_text.splitlines() if " failed: " in line]
    missing = [name for name in needs if name not in figures]
    if said:
        return Run(bench, f"{corner} sample {number}", "failed", figures, said[0])
    if missing:
        return Run(bench, f"{corner} sample {number}", "failed", figures,
                   f"{where} printed no {', '.join(missing)}")
    return Run(bench, f"{corner} sample {number}", "measured", figures, "")
