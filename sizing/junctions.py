#!/usr/bin/env python3
"""SKY130 MOSFET junction areas"""
import sys


def junctions(w_um: float, nf: int) -> dict:
    # xschem symbols' default: W/nf a finger, 0.29 um strips, outer strips alternate S and D
    if w_um <= 0 or nf < 1:
        raise ValueError("width must be positive and nf at least 1")
    wf = w_um / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    return {
        "ad": nd * wf * 0.29,
        "as": ns * wf * 0.29,
        "pd": 2 * nd * (wf + 0.29),
        "ps": 2 * ns * (wf + 0.29),
    }


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 sizing/junctions.py W_um NF")
    j = junctions(float(argv[1]), int(argv[2]))
    print(" ".join(f"{k}={v:.4g}" for k, v in j.items()))


if __name__ == "__main__":
    main(sys.argv)
