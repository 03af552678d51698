#!/usr/bin/env python3
"""Junction areas and perimeters of a fingered SKY130 MOSFET.

The rule is the kit's xschem symbols' default: each finger has W/nf of width, and a
diffusion strip 0.29 um long between gates; the outer strips alternate source and drain.
    ad = int((nf+1)/2) * W/nf * 0.29        pd = 2*int((nf+1)/2) * (W/nf + 0.29)
    as = int((nf+2)/2) * W/nf * 0.29        ps = 2*int((nf+2)/2) * (W/nf + 0.29)
Usage: python3 sizing/junctions.py W_um NF  ->  prints the SPICE instance parameters.
"""
import sys


def junctions(w_um: float, nf: int) -> dict:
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
        sys.exit(__doc__)
    j = junctions(float(argv[1]), int(argv[2]))
    print(" ".join(f"{k}={v:.4g}" for k, v in j.items()))


if __name__ == "__main__":
    main(sys.argv)
