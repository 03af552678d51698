"""gm/ID lookup"""
import functools
import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LINEAR = ("vgs", "vdsat")
LOG = ("id_w", "ft", "gds_id")


@functools.lru_cache(maxsize=None)
def table(device, corner):
    """{L: {column: array in rising Vgs}} of one device at one corner."""
    if device not in DEVICES:
        raise ValueError(f"no gm/ID table for device {device!r}; tabulated: {DEVICES}")
    if corner not in CORNERS:
        raise ValueError(f"no gm/ID table for corner {corner!r}; tabulated: {CORNERS}")
    path = os.path.join(TABLES, f"{device}_{corner}.csv")
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#")]
    names = lines[0].strip().split(",")
    data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    out = {}
    for l_um in np.unique(data[:, 0]):
        rows = data[data[:, 0] == l_um]
        rows = rows[np.argsort(rows[:, 1])]
        out[round(float(l_um), 4)] = {n: rows[:, i] for i, n in enumerate(names)}
    return out


def lengths(device, corner="tt"):
    """Tabulated lengths (um) of a device."""
    return sorted(table(device, corner))


def lookup(device, l_um, corner, gm_id):
    """ID/W (A/um), fT (Hz), gds/ID (1/V), Vgs and Vdsat (V, magnitudes) at this gm/ID."""
    tab = table(device, corner)
    key = round(float(l_um), 4)
    if key not in tab:
        raise ValueError(f"{device} has no table at L = {l_um} um; tabulated: {sorted(tab)}")
    t = tab[key]
    g = t["gm_id"]
    lo, hi = g.min(), g.max()
    if not lo <= gm_id <= hi:
        raise ValueError(f"gm/ID = {gm_id} is outside {device} L = {l_um} um at {corner}: "
                         f"{lo:.3g} to {hi:.3g} 1/V")
    # The PMOS models have a bump in weak inversion, so a gm/ID can occur twice: take the
    # crossing at the highest Vgs, and interpolate ID/W, fT and gds/ID in the logarithm.
    # Highest-Vgs segment [i, i+1] whose gm/ID values bracket the request.
    a, b = g[:-1], g[1:]
    hits = np.nonzero((np.minimum(a, b) <= gm_id) & (gm_id <= np.maximum(a, b)))[0]
    i = hits[-1]
    f = 0.0 if a[i] == b[i] else (gm_id - a[i]) / (b[i] - a[i])
    out = {}
    for n in LINEAR:
        out[n] = float(t[n][i] + f * (t[n][i + 1] - t[n][i]))
    for n in LOG:
        la, lb = np.log(t[n][i]), np.log(t[n][i + 1])
        out[n] = float(np.exp(la + f * (lb - la)))
    return out


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 5:
        sys.exit("usage: python3 sizing/gmid.py DEVICE L_UM CORNER GM_ID")
    r = lookup(sys.argv[1], float(sys.argv[2]), sys.argv[3], float(sys.argv[4]))
    print(" ".join(f"{k}={v:.4g}" for k, v in r.items()))
