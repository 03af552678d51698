#!/usr/bin/env python3
"""Clovane conversion-gain bench."""
import numpy as np

from clovane import measure
from clovane.bench import run_bench, Runner, emf_peak, emit, pins

F_RF = 2.440e9
T_START, T_LEN, T_STOP = 15e-9, 25e-9, 40e-9


def main():
    r = Runner()

    # Trim on the test-mode sweeps
    pick, gain, report = r.trim()

    # Run one tone of -25 dBm at the trimmed code
    a = emf_peak(-25.0)
    control = "\n".join([
        "save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)",
        f"tran 1p {T_STOP:.4g} 0 2p",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "let xp = v(xdut.xp)",
        "let xn = v(xdut.xn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata rf.dat vif vrf xp xn",
    ])
    r.run("rf", pins(tm=0, code=pick.code) + f"\n.param vsw_v=0 a1={a:.6g} f1={F_RF:.6g} a2=0",
          control)

    # Measure the IF tone against the RF at the pins
    t = r.table("rf.dat")
    time = t[next(iter(t))]
    v_if = abs(measure.tone(time, t["vif"], F_RF - 2.4e9, T_START, T_LEN))
    v_rf = abs(measure.tone(time, t["vrf"], F_RF, T_START, T_LEN))
    # The pins see about half the differential EMF (2a) across the 100 ohm termination, less
    # the input capacitance's share: a reading far from that is no conversion gain.
    if not 0.5 * a < v_rf < 1.5 * a:
        raise RuntimeError(f"RF at the pins is {v_rf:.4g} V peak, not about {a:.4g} V: "
                           "the tone did not reach the mixer")
    cg = measure.db20(v_if / v_rf)
    win = (time >= T_START) & (time <= T_START + T_LEN)
    emit({
        "cg_db": cg,
        "cg_pred_db": gain.cg_pred_db,
        "cg_minus_test_db": cg - gain.cg_pred_db,
        "code": pick.code,
        "code_ratio": pick.ratio,
        "trim_residue": gain.residue,
        "x_min_v": float(min(np.min(t["xp"][win]), np.min(t["xn"][win]))),
        **report,
    })


if __name__ == "__main__":
    run_bench("rf_gain", main)
