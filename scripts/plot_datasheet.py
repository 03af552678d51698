#!/usr/bin/env python3
"""Clovane datasheet plots"""

import argparse
import datetime
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from clovane import trim  # noqa: E402
from clovane.measure import MeasureError, fit_poly, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
CODES = tuple(range(8))
SWEEPS = ("main", "aux", "both")
VIEWS = ("schematic", "extracted")
P_TWO_TONE = -25.0  # dBm a tone, where the benches and the model read IIP3
IIP3_LIMIT = -3.0  # dBm, trimmed code, worst corner
CG_LIMIT = 3.0  # dB, every corner
NF_STRETCH = 14.0  # dB, stretch row
POLE_LIMIT = 200.0  # MHz
F_REF = 1e6  # IF band reference frequency, Hz
SIZE = (6.0, 4.0)  # inches at 100 dpi: 600 x 400 px
DPI = 100

MODEL_KEYS = ("iip3_dbm", "cg_db", "nf_ssb_db", "code", "code_model", "fund_slope", "im3_slope")
CODE_FIGURES = {"iip3": "iip3_code{}_dbm", "cg": "cg_code{}_db", "nf": "nf_code{}_db"}
RECORDS = {
    "code_sweep": {"required": ("run", "view", "corner", "p_dbm", "trim_code", "code", "iip3_dbm"),
                   "optional": ("cg_db",)},
    "slope": {"required": ("run", "view", "corner", "code", "p_dbm", "fund_dbm", "im3_dbm"),
              "optional": ("floor_dbm",)},
}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)


class PlotError(RuntimeError):
    """An input that is missing or garbled."""


# ---- inputs ---------------------------------------------------------------------------------

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PlotError(f"{path}: cannot be read as JSON: {error}") from None


def number(value, what):
    """A finite JSON number; a bool, a string or a NaN is no figure."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{what} is {value!r}, not a finite number")
    return float(value)


def code_value(value, what):
    value = number(value, what)
    if value != int(value) or not 0 <= value <= 7:
        raise PlotError(f"{what} is {value!r}, not a code 0..7")
    return int(value)


def read_model(path):
    """model.json of one model run: its figures, with every key the plots need checked."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not an object of figures")
    keys = list(MODEL_KEYS) + [form.format(k) for form in CODE_FIGURES.values() for k in CODES]
    missing = [key for key in keys if key not in data]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    figures = {key: number(data[key], f"{path}: {key}") for key in keys}
    for key in ("code", "code_model"):
        figures[key] = code_value(data[key], f"{path}: {key}")
    return figures


def code_series(figures, kind):
    """Codes 0..7 and the model's figure of that kind (iip3, cg or nf) at each."""
    form = CODE_FIGURES[kind]
    return list(CODES), [figures[form.format(k)] for k in CODES]


def series(data, key, path, length=None):
    values = data[key]
    if not isinstance(values, list) or not values:
        raise PlotError(f"{path}: {key} is not a list of numbers")
    values = [number(v, f"{path}: {key}[{i}]") for i, v in enumerate(values)]
    if length is not None and len(values) != length:
        raise PlotError(f"{path}: {key} has {len(values)} values, not {length}")
    return values


def read_record(path, kind):
    """A transistor record (code_sweep or slope) in the format of RECORDS, checked."""
    data = read_json(path)
    form = RECORDS[kind]
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not an object")
    missing = [key for key in form["required"] if key not in data]
    unknown = [key for key in data if key not in form["required"] + form["optional"]]
    if missing or unknown:
        raise PlotError(f"{path}: " + "; ".join(filter(None, [
            missing and f"no {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}"])))
    for key in ("run", "corner"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise PlotError(f"{path}: {key} is {data[key]!r}, not a name")
    if data["view"] not in VIEWS:
        raise PlotError(f"{path}: view is {data['view']!r}, not one of {', '.join(VIEWS)}")
    record = {key: data[key] for key in ("run", "view", "corner")}

    if kind == "code_sweep":
        record["p_dbm"] = number(data["p_dbm"], f"{path}: p_dbm")
        record["trim_code"] = code_value(data["trim_code"], f"{path}: trim_code")
        if not isinstance(data["code"], list) or not data["code"]:
            raise PlotError(f"{path}: code is not a list of codes")
        codes = [code_value(c, f"{path}: code[{i}]") for i, c in enumerate(data["code"])]
        if codes != sorted(set(codes)):
            raise PlotError(f"{path}: codes {codes} are not distinct and ascending")
        record["code"] = codes
        for key in ("iip3_dbm", "cg_db"):
            if key in data:
                record[key] = series(data, key, path, len(codes))
        return record

    record["code"] = code_value(data["code"], f"{path}: code")
    p = series(data, "p_dbm", path)
    if len(p) < 3 or any(b <= a for a, b in zip(p, p[1:])):
        raise PlotError(f"{path}: p_dbm needs 3 or more powers in rising order, has {p}")
    record["p_dbm"] = p
    for key in ("fund_dbm", "im3_dbm", "floor_dbm"):
        if key in data:
            record[key] = series(data, key, path, len(p))
    swapped = [x for x, f, i in zip(p, record["fund_dbm"], record["im3_dbm"]) if i >= f]
    if swapped:
        raise PlotError(f"{path}: the product is not below the fundamental at {swapped} dBm")
    return record


def optional_record(path, kind):
    """The record if its file exists (a garbled one still fails), else None."""
    if not Path(path).exists():
        print(f"plot_datasheet: no transistor record {path}: model alone", flush=True)
        return None
    record = read_record(path, kind)
    print(f"plot_datasheet: transistor record {path} ({record['view']}, run {record['run']})",
          flush=True)
    return record


def read_if_band(path):
    """IF gain in dB against frequency as the deck's `wrdata` writes it: rows of frequency and
    gain, or a table with a header of vector names whose gain column is gdb."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file (run if_band with its wrdata line)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.split()]
    if not lines:
        raise PlotError(f"{path}: empty file")
    if not NUMBER.match(lines[0][1][0]):
        try:
            table = read_table(path, columns=("gdb",), min_rows=20)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        freq, gain = table[next(iter(table))], table["gdb"]
    else:
        rows = []
        for n, fields in lines:
            if len(fields) != 2 or not all(NUMBER.match(f) for f in fields):
                raise PlotError(f"{path}:{n}: {fields} is not a frequency and a gain")
            rows.append([float(f) for f in fields])
        freq, gain = np.array(rows).T
    if freq.size < 20:
        raise PlotError(f"{path}: {freq.size} points, at least 20 needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise PlotError(f"{path}: a value overflows")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequencies are not positive and rising")
    if not freq[0] <= F_REF <= freq[-1]:
        raise PlotError(f"{path}: the sweep does not reach {F_REF / 1e6:g} MHz")
    return freq, gain


def pole_hz(freq, gain):
    """First frequency where the gain falls 3 dB below its 1 MHz value, interpolated linearly."""
    target = float(np.interp(F_REF, freq, gain)) - 3.0
    for k in range(int(np.searchsorted(freq, F_REF)), len(freq) - 1):
        if gain[k] >= target > gain[k + 1]:
            return float(freq[k] + (target - gain[k]) * (freq[k + 1] - freq[k]) / (gain[k + 1] - gain[k]))
    raise PlotError("the IF gain never falls 3 dB below its 1 MHz value")


def read_vdd(folder):
    path = Path(folder) / "header.spice"
    try:
        found = VDD_LINE.findall(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise PlotError(f"{path}: no single .param vdd line")
    return float(found[0])


def read_sweeps(folder):
    """The trim's three sweeps in one run folder (main, aux at code 7, both at the code)."""
    tables = {}
    for name in SWEEPS:
        try:
            tables[name] = read_table(Path(folder) / f"sweep_{name}.dat", columns=trim.COLUMNS,
                                      min_rows=trim.MIN_POINTS)
        except MeasureError as error:
            raise PlotError(str(error)) from None
    return tables


def trim_summary(tables, vdd):
    """The trim on the sweeps: code, a3, b3 and the composite cubic of the both sweep."""
    try:
        pick = trim.pick_code(tables["main"], tables["aux"], vdd=vdd)
        gain = trim.gain_at_code(tables["both"], pick.b3, code=pick.code, vdd=vdd)
    except trim.TrimRefused as error:
        raise PlotError(f"the trim refuses these sweeps ({error.reason}): {error}") from None
    return {"code": pick.code, "ratio": pick.ratio, "a3": pick.a3, "b3": pick.b3, "c3_both": gain.c3}


def composite_c3(summary):
    """The composite cubic a3 - k b3 at every code, V/V^3."""
    return list(CODES), [summary["a3"] - k * summary["b3"] for k in CODES]


def nonlinear_part(table):
    """y = atbp - atbn less its fitted offset and slope, and the fitted cubic term alone."""
    vin = np.asarray(table["vin"], dtype=float)
    y = np.asarray(table["atbp"] - table["atbn"], dtype=float)
    try:
        c = fit_poly(vin, y, order=trim.ORDER)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    return vin, y - c[0] - c[1] * vin, c[3] * vin**3, float(c[3])


def slope_points(record):
    """Transistor levels in dB re the fitted fundamental at -25 dBm, and both fitted slopes."""
    p = np.array(record["p_dbm"])
    fund_fit = np.polyfit(p, record["fund_dbm"], 1)
    im3_fit = np.polyfit(p, record["im3_dbm"], 1)
    ref = float(np.polyval(fund_fit, P_TWO_TONE))
    out = {"p": p, "fund": np.array(record["fund_dbm"]) - ref, "im3": np.array(record["im3_dbm"]) - ref,
           "fund_slope": float(fund_fit[0]), "im3_slope": float(im3_fit[0])}
    if "floor_dbm" in record:
        out["floor"] = np.array(record["floor_dbm"]) - ref
    return out


def slope_lines(figures, p):
    """The model's fundamental and product in dB re its fundamental at -25 dBm."""
    p = np.asarray(p, dtype=float)
    fund = figures["fund_slope"] * (p - P_TWO_TONE)
    im3 = -2 * (figures["iip3_dbm"] - P_TWO_TONE) + figures["im3_slope"] * (p - P_TWO_TONE)
    return fund, im3


def view_of(root):
    """What the transistor runs in a signoff folder simulated: the extracted core or the schematic."""
    nets = Path(root) / "netlists"
    extracted, schematic = (nets / "core.spice").is_file(), (nets / "core.schematic.spice").is_file()
    if extracted == schematic:
        raise PlotError(f"{nets}: cannot tell whether the core was extracted")
    return "extracted core" if extracted else "schematic"


# ---- drawing --------------------------------------------------------------------------------

class Plots:
    def __init__(self, root, records, out, run=None, sweep_bench="rf_gain", corners=CORNERS):
        self.root, self.records, self.out = Path(root), Path(records), Path(out)
        self.run, self.sweep_bench, self.corners = run, sweep_bench, tuple(corners)

    def folder(self, bench, corner):
        return self.root / "spec" / bench / corner

    def label(self, paths):
        """The run's name for a title: --run, or the folder and the date of its newest input."""
        if self.run:
            return self.run
        stamp = max(Path(p).stat().st_mtime for p in paths)
        day = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date()
        return f"{self.root} ({day})"

    def models(self, corners=None):
        figures, paths = {}, []
        for corner in corners or self.corners:
            path = self.folder("model", corner) / "model.json"
            print(f"plot_datasheet: reading {path}", flush=True)
            figures[corner] = read_model(path)
            paths.append(path)
        return figures, self.label(paths)

    def figure(self, title, subtitle):
        fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
        ax.set_title(f"{title}\n{subtitle}", fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.tick_params(labelsize=8)
        return fig, ax

    def save(self, fig, ax, name, legend="best"):
        ax.legend(fontsize=7, loc=legend)
        fig.tight_layout()
        self.out.mkdir(parents=True, exist_ok=True)
        path = self.out / f"{name}.png"
        fig.savefig(path, dpi=DPI)
        plt.close(fig)
        print(f"plot_datasheet: wrote {path}", flush=True)

    def code_plot(self, name, kind, title, unit, record_key=None):
        figures, run = self.models()
        record = optional_record(self.records / "code_sweep.json", "code_sweep") if record_key else None
        fig, ax = self.figure(title, f"model, run {run}")
        for corner, values in figures.items():
            codes, ys = code_series(values, kind)
            ax.plot(codes, ys, "-", color=COLOURS[corner], label=f"model, {corner}")
            ax.plot(values["code"], ys[values["code"]], "o", color=COLOURS[corner])
        ax.plot([], [], "ko", label="trimmed code (DC trim)")
        if kind == "iip3":
            for corner, values in figures.items():
                best = values["code_model"]
                ax.plot(best, code_series(values, kind)[1][best], "^", color=COLOURS[corner], mfc="none")
            ax.plot([], [], "k^", mfc="none", label="IIP3-optimal code (model)")
        if record and record_key in record:
            ax.plot(record["code"], record[record_key], "ks", mfc="none",
                    label=f"transistors, {record['view']}, {record['corner']} (doc/records)")
        limits = {"iip3": f"limit {IIP3_LIMIT:g} dBm", "cg": f"limit {CG_LIMIT:g} dB",
                  "nf": f"stretch row {NF_STRETCH:g} dB"}
        level = {"iip3": IIP3_LIMIT, "cg": CG_LIMIT, "nf": NF_STRETCH}[kind]
        ax.axhline(level, color="grey", ls="--", lw=1, label=limits[kind])
        ax.set_xlabel("CODE", fontsize=9)
        ax.set_ylabel(unit, fontsize=9)
        ax.set_xticks(CODES)
        self.save(fig, ax, name)

    def iip3_code(self):
        self.code_plot("iip3_code", "iip3", "IIP3 against code, two tones of -25 dBm", "IIP3 (dBm)",
                       "iip3_dbm")

    def cg_code(self):
        self.code_plot("cg_code", "cg", "Conversion gain against code, 40 MHz IF", "CG (dB)", "cg_db")

    def nf_code(self):
        self.code_plot("nf_code", "nf",
                       "SSB noise figure against code: an estimate from .noise with the LO frozen",
                       "NF (dB)")

    def im3_slope(self):
        figures, run = self.models(("tt",))
        model = figures["tt"]
        record = optional_record(self.records / "slope.json", "slope")
        fig, ax = self.figure("Fundamental and IM3 against input power, tt",
                              f"model, run {run}")
        p = np.linspace(-40.0, model["iip3_dbm"] + 5.0, 50)
        fund, im3 = slope_lines(model, p)
        ax.plot(p, fund, "-", color="tab:blue", label=f"model fundamental, slope {model['fund_slope']:.2f}")
        ax.plot(p, im3, "-", color="tab:red", label=f"model IM3, slope {model['im3_slope']:.2f}")
        ax.plot(model["iip3_dbm"], model["iip3_dbm"] - P_TWO_TONE, "kx",
                label=f"model IIP3 {model['iip3_dbm']:.1f} dBm")
        if record:
            points = slope_points(record)
            where = f"{record['view']}, doc/records"
            ax.plot(points["p"], points["fund"], "s", color="tab:blue", mfc="none",
                    label=f"transistors fundamental, slope {points['fund_slope']:.2f} ({where})")
            ax.plot(points["p"], points["im3"], "s", color="tab:red", mfc="none",
                    label=f"transistors IM3, slope {points['im3_slope']:.2f}")
            if "floor" in points:
                ax.plot(points["p"], points["floor"], "v", color="grey", mfc="none",
                        label="one-tone floor at 20 MHz")
        ax.set_xlabel("available power a tone (dBm)", fontsize=9)
        ax.set_ylabel("output, dB re the fundamental at -25 dBm", fontsize=9)
        self.save(fig, ax, "im3_slope", legend="lower right")

    def if_band(self):
        curves, paths = {}, []
        for corner in self.corners:
            path = self.folder("if_band", corner) / "if_band.dat"
            print(f"plot_datasheet: reading {path}", flush=True)
            curves[corner] = read_if_band(path)
            paths.append(path)
        fig, ax = self.figure("IF band in test mode (TSEL = 11, CODE = 4)",
                              f"{view_of(self.root)}, run {self.label(paths)}")
        for corner, (freq, gain) in curves.items():
            pole = pole_hz(freq, gain) / 1e6
            ax.semilogx(freq, gain, color=COLOURS[corner], label=f"{corner}: pole {pole:.0f} MHz")
        ax.axvline(POLE_LIMIT * 1e6, color="grey", ls="--", lw=1, label=f"limit {POLE_LIMIT:g} MHz")
        ax.set_xlabel("frequency (Hz)", fontsize=9)
        ax.set_ylabel("IF gain (dB)", fontsize=9)
        self.save(fig, ax, "if_band")

    def sweeps(self, corner):
        folder = self.folder(self.sweep_bench, corner)
        print(f"plot_datasheet: reading the trim sweeps in {folder}", flush=True)
        tables = read_sweeps(folder)
        return tables, trim_summary(tables, read_vdd(folder)), [folder / f"sweep_{n}.dat" for n in SWEEPS]

    def sweep_view(self):
        return "model's block runs" if self.sweep_bench == "model" else view_of(self.root)

    def trim_cubic(self):
        tables, summary, paths = self.sweeps("tt")
        fig, ax = self.figure("Trim sweeps at tt: y = V(ATBP) - V(ATBN) less offset and slope",
                              f"{self.sweep_view()}, {self.sweep_bench} run {self.label(paths)}")
        names = {"main": "main (TSEL = 01)", "aux": "auxiliary, CODE = 7 (TSEL = 10)",
                 "both": f"both, CODE = {summary['code']} (TSEL = 11)"}
        for (name, table), colour in zip(tables.items(), ("tab:blue", "tab:green", "tab:red")):
            vin, rest, cubic, c3 = nonlinear_part(table)
            ax.plot(1e3 * vin, 1e3 * rest, "o", ms=3, color=colour, label=f"{names[name]}")
            ax.plot(1e3 * vin, 1e3 * cubic, "-", color=colour, lw=1, label=f"fitted c3 = {c3:.3g} V/V³")
        ax.set_xlabel("vin (mV)", fontsize=9)
        ax.set_ylabel("y less offset and slope (mV)", fontsize=9)
        self.save(fig, ax, "trim_cubic")

    def trim_c3_code(self):
        fig_data, paths = {}, []
        for corner in self.corners:
            _, summary, used = self.sweeps(corner)
            fig_data[corner] = summary
            paths += used
        fig, ax = self.figure("Composite cubic a3 - CODE * b3 from the trim sweeps",
                              f"{self.sweep_view()}, {self.sweep_bench} run {self.label(paths)}")
        for corner, summary in fig_data.items():
            codes, c3 = composite_c3(summary)
            ax.plot(codes, c3, "-", color=COLOURS[corner],
                    label=f"{corner}: a3/b3 = {summary['ratio']:.2f}, CODE = {summary['code']}")
            ax.plot(summary["code"], summary["c3_both"], "o", color=COLOURS[corner])
        ax.plot([], [], "ko", label="both sweep at the trimmed code")
        ax.axhline(0, color="grey", lw=1)
        ax.set_xlabel("CODE", fontsize=9)
        ax.set_ylabel("c3 (V/V³)", fontsize=9)
        ax.set_xticks(CODES)
        self.save(fig, ax, "trim_c3_code")


PLOTS = ("iip3_code", "cg_code", "nf_code", "im3_slope", "if_band", "trim_cubic", "trim_c3_code")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff/clovane",
                        help="signoff's folder of finished runs (default: %(default)s)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="PLOT",
                        help=f"plots to draw (default: all of {', '.join(PLOTS)})")
    parser.add_argument("--records", default="doc/records", help="transistor records (default: %(default)s)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--run", help="name of the run for the titles (default: the folder and its date)")
    parser.add_argument("--sweeps", default="rf_gain", choices=("rf_gain", "model"),
                        help="bench whose trim sweeps are drawn (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="corners drawn (default: all four)")
    args = parser.parse_args(argv)

    plots = Plots(args.root, args.records, args.out, args.run, args.sweeps, args.corners)
    if plots.corners != CORNERS:
        print(f"plot_datasheet: corners {', '.join(plots.corners)} only", flush=True)
    failed = []
    names = args.only or PLOTS
    for name in names:
        print(f"plot_datasheet: {name}", flush=True)
        try:
            getattr(plots, name)()
        except PlotError as error:
            print(f"plot_datasheet: {name} not drawn: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plot_datasheet: {len(failed)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plot_datasheet: {len(names)} plots in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
