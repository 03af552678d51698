#!/usr/bin/env python3
"""Clovane two-tone bench."""
import argparse
import math
from concurrent.futures import ThreadPoolExecutor

from clovane import measure
from clovane.bench import run_bench, BenchError, Runner, emf_peak, emit, env, rf_tones, side_by_side

P_AVAIL = -25.0
F1, F2, F_LO = 2.440e9, 2.460e9, 2.400e9
F_FUND, F_IM3 = F1 - F_LO, 2 * F1 - F2 - F_LO  # 40 MHz, 20 MHz
T_LEN = 50e-9
# Below 0 C the IF's DC level and the load nodes' common mode still settle after the LO starts
# (a decade in about 35 ns at ss_cold), so the window opens 50 ns later there. The warm corners
# keep the shorter run, which CI pays for.
T_START_WARM, T_START_COLD, COLD_C = 100e-9, 150e-9, 0.0
C_BENCH = 1e-12
FLOOR_MARGIN_DB = 20.0
R_LOAD = 10e3  # the fixture's differential IF load


def window_start(temp_c):
    """Start of the 50 ns window at a temperature in C (a number or its text)."""
    try:
        temp = float(temp_c)
    except (TypeError, ValueError):
        temp = math.nan
    if not math.isfinite(temp):
        raise BenchError(f"temperature {temp_c!r} is not a number")
    return T_START_COLD if temp < COLD_C else T_START_WARM


def if_tones(r, name, t_start, code, a1, a2):
    return rf_tones(r, name, code, a1, a2, F1, F2, (F_FUND, F_IM3), t_start, T_LEN)


def floor_refusal(margin, where):
    return (f"the 20 MHz product {where} stands {margin:.1f} dB above the one-tone floor, "
            f"less than {FLOOR_MARGIN_DB} dB: it would measure the floor")


def parse_args(argv=None):
    parser = argparse.ArgumentParser(
        description="Two-tone IIP3 on transistors. With no option it prints CI's figures; any "
                    "option prints the record's figures for one code and power instead.")
    parser.add_argument("--code", type=int, choices=range(8), metavar="K",
                        help="run the tones and the floor at code K instead of the trimmed code")
    parser.add_argument("--power", type=float, metavar="DBM",
                        help=f"available power of each tone (default {P_AVAIL:g} dBm)")
    parser.add_argument("--no-off", action="store_true", help="skip the CODE=0 run")
    args = parser.parse_args(argv)
    if args.power is not None and not math.isfinite(args.power):
        parser.error(f"--power {args.power} is not a power")
    args.record = args.code is not None or args.power is not None or args.no_off
    return args


def ci_figures(pick, p_avail, trimmed, off, floor):
    (fund_t, im3_t), (fund_0, im3_0), (fund_f, floor_f) = trimmed, off, floor
    margin = measure.db20(im3_t) - measure.db20(floor_f)
    print(f"two_tone: trimmed product {measure.db20(im3_t) - measure.db20(fund_t):.2f} dBc, "
          f"floor {measure.db20(floor_f) - measure.db20(fund_f):.2f} dBc", flush=True)
    if margin < FLOOR_MARGIN_DB:
        raise BenchError(floor_refusal(margin, "at the trimmed code"))
    iip3_t = measure.iip3_dbm(p_avail, fund_t, im3_t)
    iip3_0 = measure.iip3_dbm(p_avail, fund_0, im3_0)
    emit({
        "iip3_trim_dbm": iip3_t,
        "iip3_off_dbm": iip3_0,
        "iip3_gain_db": iip3_t - iip3_0,
        "code": pick.code,
        "im3_floor_margin_db": margin,
        "im3_trim_dbc": measure.db20(im3_t) - measure.db20(fund_t),
        "floor_dbc": measure.db20(floor_f) - measure.db20(fund_f),
    })


def record_figures(pick, p_avail, code, tones, off, floor):
    (fund, im3), (fund_f, floor_f) = tones, floor
    margin = measure.db20(im3) - measure.db20(floor_f)
    product = im3 / fund

    # Print the levels before the floor check, so that a refused point is still on record
    emit({
        "code": pick.code,
        "code_ratio": pick.ratio,
        "run_code": code,
        "p_avail_dbm": p_avail,
        "fund_out_dbm": measure.dbm_from_peak(abs(fund), R_LOAD),
        "im3_out_dbm": measure.dbm_from_peak(abs(im3), R_LOAD),
        "floor_out_dbm": measure.dbm_from_peak(abs(floor_f), R_LOAD),
        "im3_dbc": measure.db20(product),
        "floor_dbc": measure.db20(floor_f) - measure.db20(fund_f),
        "im3_floor_margin_db": margin,
        "im3_re": product.real,
        "im3_im": product.imag,
    })
    if margin < FLOOR_MARGIN_DB:
        raise BenchError(floor_refusal(margin, f"at code {code}, {p_avail:g} dBm"))

    iip3 = measure.iip3_dbm(p_avail, fund, im3)
    figures = {"iip3_dbm": iip3}
    if off is not None:
        iip3_0 = measure.iip3_dbm(p_avail, *off)
        figures.update(iip3_off_dbm=iip3_0, iip3_gain_db=iip3 - iip3_0)
    emit(figures)


def main(argv=None):
    args = parse_args(argv)
    r = Runner(c_bench=C_BENCH)

    # trim on the test-mode sweeps
    pick, _, _ = r.trim()
    p_avail = P_AVAIL if args.power is None else args.power
    code = pick.code if args.code is None else args.code
    a = emf_peak(p_avail)
    t_start = window_start(env("SIGNOFF_TEMP"))

    # run the transients side by side, one ngspice each
    tones = "two_tone_trim" if args.code is None else f"two_tone_code{code}"
    runs = {tones: (code, a, a), "two_tone_off": (0, a, a), "one_tone_floor": (code, a, 0.0)}
    if args.no_off:
        del runs["two_tone_off"]
    with ThreadPoolExecutor(max_workers=side_by_side(len(runs))) as pool:
        jobs = {name: pool.submit(if_tones, r, name, t_start, *settings)
                for name, settings in runs.items()}
        results = {name: job.result() for name, job in jobs.items()}

    if args.record:
        record_figures(pick, p_avail, code, results[tones], results.get("two_tone_off"),
                       results["one_tone_floor"])
    else:
        ci_figures(pick, p_avail, results[tones], results["two_tone_off"],
                   results["one_tone_floor"])


if __name__ == "__main__":
    run_bench("two_tone", main)
