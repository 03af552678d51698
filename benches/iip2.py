#!/usr/bin/env python3
"""Clovane second-order intercept bench."""
from concurrent.futures import ThreadPoolExecutor

from clovane import measure
from clovane.bench import run_bench, Runner, emf_peak, emit, rf_tones, side_by_side

P_AVAIL = -15.0
F1, F2, F_LO = 2.460e9, 2.500e9, 2.400e9
F_FUND, F_IM2 = F1 - F_LO, F2 - F1  # 60 MHz, 40 MHz
# Read from 100 ns, as the IIP3 bench does. From 25 ns the IF output was still settling, and the
# one-tone floor at 40 MHz stood near -86 dBc in most tt samples.
T_START, T_LEN = 100e-9, 50e-9
C_BENCH = 1e-12
FLOOR_MARGIN_DB = 20.0
R_LOAD = 10e3  # the fixture's differential IF load


def if_tones(r, name, code, a1, a2):
    return rf_tones(r, name, code, a1, a2, F1, F2, (F_FUND, F_IM2), T_START, T_LEN)


def main():
    r = Runner(c_bench=C_BENCH)

    # Trim on the test-mode sweeps
    pick, _, _ = r.trim()

    # Run both tones, and the first alone for the floor at 40 MHz, side by side
    a = emf_peak(P_AVAIL)
    runs = {"two_tone": (a, a), "one_tone_floor": (a, 0.0)}
    with ThreadPoolExecutor(max_workers=side_by_side(len(runs))) as pool:
        jobs = {name: pool.submit(if_tones, r, name, pick.code, *amps)
                for name, amps in runs.items()}
        (fund, im2), (fund_f, floor) = (jobs[name].result() for name in runs)

    # Read the intercept, or the bound that a product under the floor proves
    intercept = measure.iip2_dbm(P_AVAIL, fund, im2, floor, FLOOR_MARGIN_DB)
    figures = {
        "iip2_dbm": intercept.dbm,
        "iip2_bound": int(intercept.bound),
        "code": pick.code,
        "code_ratio": pick.ratio,
        "p_avail_dbm": P_AVAIL,
        "fund_out_dbm": measure.dbm_from_peak(abs(fund), R_LOAD),
        "floor_out_dbm": measure.dbm_from_peak(abs(floor), R_LOAD),
        "floor_dbc": measure.db20(floor) - measure.db20(fund_f),
    }
    if im2 != 0:
        figures["im2_out_dbm"] = measure.dbm_from_peak(abs(im2), R_LOAD)
        figures["im2_dbc"] = measure.db20(im2) - measure.db20(fund)
        figures["im2_floor_margin_db"] = intercept.margin_db
    emit(figures)
    if intercept.bound:
        print(f"iip2: the 40 MHz product lies under the floor plus {FLOOR_MARGIN_DB:g} dB, so "
              f"iip2_dbm is the bound it proves (IIP2 >= {intercept.dbm:.2f} dBm)", flush=True)


if __name__ == "__main__":
    run_bench("iip2", main)
