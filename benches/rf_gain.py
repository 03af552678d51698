#!/usr/bin/env python3
"""rf_gain: trim search in test mode, then conversion gain at the trimmed code.

1. The test program on transistors (clovane.bench.Runner.trim): main, aux and both sweeps give
   the trimmed code and the test-mode prediction cg_pred_db = 20 log10(G_T * 2/pi).
2. Normal mode at that code, LO running, one tone of -25 dBm available at 2.440 GHz (100 ohm
   differential source); transient to 40 ns, FFT window 15-40 ns (25 ns: whole periods of the
   2.44 GHz tone, the 2.4 GHz LO and the 40 MHz IF).
   cg_db = 20 log10(|V_IF,diff(40 MHz)| / |V_RF,diff at the pins(2.44 GHz)|).
Figures: cg_db, cg_pred_db, cg_minus_test_db, code, code_ratio (a3/b3), trim_residue, and the
design-review records: x_min_v (the X nodes' least voltage through the LO edges, R7), vcm_move_mv
(R2), the follower sinks' least headroom Vds - Vdsat over the sweeps and the load nodes' margin
below VDD in the auxiliary sweep (R1). The trim runs on the core that signoff supplies (extracted
once drawn), so it probes no device inside the core: the headroom bench prints the pairs' and the
quad's headroom from the schematic core.
Exits non-zero when a simulation fails or the trim refuses the part.
"""
import numpy as np

from clovane import measure
from clovane.bench import run_bench, Runner, emf_peak, emit, pins

F_RF = 2.440e9
T_START, T_LEN, T_STOP = 15e-9, 25e-9, 40e-9


def main():
    r = Runner()
    pick, gain, report = r.trim()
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
