#!/usr/bin/env python3
"""Clovane core null ratio"""

import os
import sys
from pathlib import Path

import numpy as np

from clovane.measure import MeasureError, fit_poly, read_table

CODE = 7  # the auxiliary sweep's code
V_S = 0.060  # half span of the differential input, V
POINTS = 41
SPAN_TOL = 0.02  # each end of the input range within 2% of +-V_S
COLUMNS = ("vin", "vout")


def sweep_fit(table, label):
    """Fifth-order fit of vout(vin) over one sweep; refuses a short or lopsided sweep."""
    vin = np.asarray(table["vin"], dtype=float)
    vout = np.asarray(table["vout"], dtype=float)
    if vin.size != POINTS:
        raise MeasureError(f"{label}: {vin.size} points, not {POINTS}")
    lo, hi = float(vin.min()), float(vin.max())
    if abs(hi - V_S) > SPAN_TOL * V_S or abs(lo + V_S) > SPAN_TOL * V_S:
        raise MeasureError(f"{label}: vin spans [{lo * 1e3:.2f}, {hi * 1e3:.2f}] mV, "
                           f"not +-{V_S * 1e3:.0f} mV")
    return fit_poly(vin, vout, order=5)


def null_ratio(main, aux, code=CODE):
    """a3/b3 with b3 = -c3(aux)/code: positive for a cross-coupled auxiliary pair."""
    a = sweep_fit(main, "main")
    c = sweep_fit(aux, "aux")
    b1, b3 = -c[1] / code, -c[3] / code
    if a[3] == 0 or b3 == 0:
        raise MeasureError("a cubic coefficient is zero: no ratio")
    return {"null_ratio": a[3] / b3, "main_a1": a[1], "main_a3": a[3],
            "aux_b1": b1, "aux_b3": b3}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        main_table = read_table(run / "main.dat", COLUMNS)
        aux_table = read_table(run / "aux.dat", COLUMNS)
        figures = null_ratio(main_table, aux_table)
    except MeasureError as exc:
        print(f"core_null: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
