#!/usr/bin/env python3
"""Clovane input compression bench."""
from concurrent.futures import ThreadPoolExecutor

from clovane import measure
from clovane.bench import run_bench, Runner, emit, one_tone, side_by_side

P_REF = -25.0
POWERS = (-9.0, -7.0, -5.0, -3.0)
MAX_RUNS = 5

# Start the window at 10 ns, 5 ns before rf_gain's, to shorten each run to 35 ns. P1dB reads gain
# drops, and at tt and ss_hot those from a 10 ns start lie within 0.006 dB of a 15 ns start (P1dB
# within 0.02 dB).
T_START = 10e-9


def label(p_avail_dbm):
    return f"m{-p_avail_dbm:g}" if p_avail_dbm < 0 else f"p{p_avail_dbm:g}"


def main():
    r = Runner()

    # Trim on the test-mode sweeps
    pick, _, _ = r.trim()

    # Run the reference and the sweep side by side at the trimmed code
    powers = (P_REF, *POWERS)
    with ThreadPoolExecutor(max_workers=side_by_side(MAX_RUNS)) as pool:
        jobs = {p: pool.submit(one_tone, r, f"rf_{label(p)}", pick.code, p, T_START) for p in powers}
        gains = {p: job.result().cg_db() for p, job in jobs.items()}

    # Print each point before the crossing, so that a sweep without one is still on record
    emit({"code": pick.code, **{f"cg_{label(p)}_db": gains[p] for p in powers},
          **{f"cg_drop_{label(p)}_db": gains[p] - gains[P_REF] for p in POWERS}})
    emit({"p1db_dbm": measure.p1db_dbm({p: gains[p] for p in POWERS}, gains[P_REF])})


if __name__ == "__main__":
    run_bench("p1db", main)
