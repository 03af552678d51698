#!/usr/bin/env python3
"""Clovane two-tone bench."""
from concurrent.futures import ThreadPoolExecutor

from clovane import measure
from clovane.bench import run_bench, BenchError, Runner, emf_peak, emit, pins

P_AVAIL = -25.0
F1, F2, F_LO = 2.440e9, 2.460e9, 2.400e9
F_FUND, F_IM3 = F1 - F_LO, 2 * F1 - F2 - F_LO  # 40 MHz, 20 MHz
T_START, T_LEN, T_STOP = 100e-9, 50e-9, 150e-9
C_BENCH = 1e-12
FLOOR_MARGIN_DB = 20.0


def if_tones(r, name, code, a1, a2):
    control = "\n".join([
        "save v(ifp) v(ifn) v(rfp) v(rfn)",
        f"tran 1p {T_STOP:.4g} 0 2p",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat vif vrf",
    ])
    params = pins(tm=0, code=code) + f"\n.param vsw_v=0 a1={a1:.6g} f1={F1:.6g} a2={a2:.6g} f2={F2:.6g}"
    r.run(name, params, control)
    t = r.table(f"{name}.dat")
    time = t[next(iter(t))]
    v_rf = abs(measure.tone(time, t["vrf"], F1, T_START, T_LEN))
    if not 0.5 * a1 < v_rf < 1.5 * a1:
        raise BenchError(f"{name}: RF at the pins is {v_rf:.4g} V peak, not about {a1:.4g} V")
    fund, im3 = (abs(x) for x in measure.tone(time, t["vif"], [F_FUND, F_IM3], T_START, T_LEN))
    return fund, im3


def main():
    r = Runner(c_bench=C_BENCH)

    # trim on the test-mode sweeps
    pick, _, _ = r.trim()
    a = emf_peak(P_AVAIL)

    # run the three transients side by side, one ngspice each
    runs = {"two_tone_trim": (pick.code, a, a), "two_tone_off": (0, a, a),
            "one_tone_floor": (pick.code, a, 0.0)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(if_tones, r, name, *args) for name, args in runs.items()}
        (fund_t, im3_t), (fund_0, im3_0), (fund_f, floor) = (jobs[n].result() for n in runs)
    margin = measure.db20(im3_t) - measure.db20(floor)
    print(f"two_tone: trimmed product {measure.db20(im3_t) - measure.db20(fund_t):.2f} dBc, "
          f"floor {measure.db20(floor) - measure.db20(fund_f):.2f} dBc", flush=True)
    if margin < FLOOR_MARGIN_DB:
        raise BenchError(f"the 20 MHz product at the trimmed code stands {margin:.1f} dB above the "
                         f"one-tone floor, less than {FLOOR_MARGIN_DB} dB: it would measure the floor")
    iip3_t = measure.iip3_dbm(P_AVAIL, fund_t, im3_t)
    iip3_0 = measure.iip3_dbm(P_AVAIL, fund_0, im3_0)
    emit({
        "iip3_trim_dbm": iip3_t,
        "iip3_off_dbm": iip3_0,
        "iip3_gain_db": iip3_t - iip3_0,
        "code": pick.code,
        "im3_floor_margin_db": margin,
        "im3_trim_dbc": measure.db20(im3_t) - measure.db20(fund_t),
        "floor_dbc": measure.db20(floor) - measure.db20(fund_f),
    })


if __name__ == "__main__":
    run_bench("two_tone", main)
