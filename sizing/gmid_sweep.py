#!/usr/bin/env python3
"""SKY130 gm/ID tables"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from junctions import junctions  # noqa: E402

# The kit's models are binned in W/nf, so the tables hold for fingers near 4 um.
W_UM = 4.0          # finger width of every swept device
VDS = 0.6           # |Vds|
VSTEP = 0.02        # |Vgs| step
DEVICES = {         # device -> lengths in um (the lvt has no model below 0.35 um)
    "nfet_01v8": (0.15, 0.25, 0.35, 0.5),
    "nfet_01v8_lvt": (0.35, 0.5),
    "pfet_01v8": (0.15, 0.25, 0.35, 0.5),
}
CORNERS = {         # the specification's corners that bear on a MOSFET: process, VDD, temperature
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.71, -40),
    "ss_hot": ("ss", 1.71, 85),
    "ff_hot": ("ff", 1.89, 85),
}
PROBES = ("gm", "id", "gds", "cgg", "vdsat")
COLUMNS = ("l_um", "vgs", "gm_id", "id_w", "ft", "gds_id", "vdsat")


def vgs_max(vdd):
    """Last |Vgs| of the sweep: the corner's VDD, down to a whole step."""
    return math.floor(vdd / VSTEP + 1e-9) * VSTEP


def instance(device, l_um):
    return f"x{device}_{int(round(l_um * 100)):03d}"


def probe(device, l_um, what):
    return f"@m.{instance(device, l_um)}.msky130_fd_pr__{device}[{what}]"


def deck(corner, lib):
    process, vdd, temp = CORNERS[corner]
    j = junctions(W_UM, 1)
    geo = f"w={W_UM} nf=1 ad={j['ad']:.4g} as={j['as']:.4g} pd={j['pd']:.4g} ps={j['ps']:.4g}"
    lines = [
        f"* gm/ID sweep, corner {corner}: {process}, {temp} C, |Vds| = {VDS} V, bulk at source",
        f'.lib "{lib}" {process}',
        f".temp {temp}",
        "vg g 0 0",
        "egp gp 0 g 0 -1",        # PMOS gate at -Vgs: its source and bulk are at 0
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    saves = []
    for device, lengths in DEVICES.items():
        pmos = device.startswith("pfet")
        for l_um in lengths:
            d, g = ("dp", "gp") if pmos else ("dn", "g")
            lines.append(f"{instance(device, l_um)} {d} {g} 0 0 sky130_fd_pr__{device} l={l_um} {geo}")
            saves += [probe(device, l_um, p) for p in PROBES]
    lines += [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(saves),
        f"dc vg 0 {vgs_max(vdd) + 1e-6:.6f} {VSTEP}",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, lib, ngspice, workdir):
    path = os.path.join(workdir, f"gmid_{corner}.sp")
    with open(path, "w") as f:
        f.write(deck(corner, lib))
    res = subprocess.run([ngspice, "-b", os.path.basename(path)], cwd=workdir,
                         capture_output=True, text=True)
    out = os.path.join(workdir, "sweep.txt")
    if res.returncode != 0 or not os.path.exists(out) or "error" in res.stdout.lower():
        sys.stderr.write(res.stdout[-3000:] + res.stderr[-3000:])
        raise SystemExit(f"gmid_sweep: ngspice failed at corner {corner}")
    with open(out) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    os.remove(out)
    return {n: data[:, i] for i, n in enumerate(names)}


def table(vec, device, l_um):
    """Rows (l, |Vgs|, gm/ID, ID/W, fT, gds/ID, |Vdsat|) of one device at one length."""
    vgs = vec["v-sweep"] if "v-sweep" in vec else vec[list(vec)[0]]
    gm, ids, gds, cgg, vdsat = (vec[probe(device, l_um, p)] for p in PROBES)
    ids, vdsat = np.abs(ids), np.abs(vdsat)
    keep = ids > 0
    if np.any(gm[keep] <= 0) or np.any(cgg[keep] <= 0) or np.any(gds[keep] <= 0):
        raise SystemExit(f"gmid_sweep: {device} L={l_um}: a probe has the wrong sign")
    rows = np.column_stack([
        np.full(keep.sum(), l_um), vgs[keep], gm[keep] / ids[keep], ids[keep] / W_UM,
        gm[keep] / (2 * math.pi * cgg[keep]), gds[keep] / ids[keep], vdsat[keep],
    ])
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables"))
    ap.add_argument("--corner", action="append", choices=list(CORNERS),
                    help="corner(s) to run (default: all)")
    args = ap.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("gmid_sweep: PDK_ROOT is not set")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corner or list(CORNERS):
        process, vdd, temp = CORNERS[corner]
        with tempfile.TemporaryDirectory(prefix="gmid_") as workdir:
            vec = run(corner, lib, args.ngspice, workdir)
        for device, lengths in DEVICES.items():
            rows = np.vstack([table(vec, device, l_um) for l_um in lengths])
            path = os.path.join(args.out, f"{device}_{corner}.csv")
            with open(path, "w") as f:
                f.write(f"# generated by sizing/gmid_sweep.py (make sizing): ngspice .dc of |Vgs| 0..{vgs_max(vdd):.2f} V "
                        f"step {VSTEP} V, sky130_fd_pr__{device}, corner {corner} ({process}, {vdd} V, "
                        f"{temp} C), |Vds| = {VDS} V, bulk at source, W = {W_UM} um nf = 1\n")
                f.write("# units: l_um um, vgs V (|Vgs|), gm_id 1/V, id_w A/um, ft Hz, gds_id 1/V, vdsat V (|Vdsat|)\n")
                f.write(",".join(COLUMNS) + "\n")
                for r in rows:
                    f.write(f"{r[0]:g},{r[1]:.3f}," + ",".join(f"{x:.5g}" for x in r[2:]) + "\n")
            print(f"wrote {path}: {len(rows)} rows")


if __name__ == "__main__":
    main()
