#!/usr/bin/env python3
"""Clovane conversion-gain bench."""
from clovane.bench import run_bench, Runner, emit, one_tone


def main():
    r = Runner()

    # Trim on the test-mode sweeps
    pick, gain, report = r.trim()

    # Run one tone of -25 dBm at the trimmed code
    run = one_tone(r, "rf", pick.code, -25.0)

    # Measure CG, then the port and the IF output from the same run
    cg = run.cg_db()
    emit({
        "cg_db": cg,
        "cg_pred_db": gain.cg_pred_db,
        "cg_minus_test_db": cg - gain.cg_pred_db,
        "code": pick.code,
        "code_ratio": pick.ratio,
        "trim_residue": gain.residue,
        "x_min_v": run.x_min_v(),
        **report,
        "s11_db": run.s11_db(),
        "lo_leak_dbm": run.lo_leak_dbm(),
        "lo_if_2g4_dbv": run.lo_at_if_dbv(1),
        "lo_if_4g8_dbv": run.lo_at_if_dbv(2),
        "if_offset_mv": run.if_offset_mv(),
    })


if __name__ == "__main__":
    run_bench("rf_gain", main)
