#!/usr/bin/env python3
"""Clovane test-sweep headroom bench."""
from clovane.bench import HEADROOM_DEVICES, Runner, emit, run_bench


def main():
    r = Runner(schematic_core=True)
    print(f"headroom: trim sweeps with the core from {r.includes[0]}", flush=True)
    pick, _, report = r.trim(kinds=tuple(HEADROOM_DEVICES))
    emit({
        "headroom_pair_v": report["headroom_pair_v"],
        "headroom_quad_v": report["headroom_quad_v"],
        "headroom_aux_v": report["headroom_aux_v"],
        "headroom_sink_v": report["headroom_sink_v"],
        "aux_load_margin_v": report["aux_load_margin_v"],
        "bleed_margin_v": report["headroom_bleed_v"],
        "code": pick.code,
        "vcm_move_mv": report["vcm_move_mv"],
    })


if __name__ == "__main__":
    run_bench("headroom", main)
