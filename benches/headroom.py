#!/usr/bin/env python3
"""headroom: the trim sweeps on the schematic core, with device probes on every stage.

The bench lists no core among its cells and includes design/core.spice itself, so the core stays
schematic here whatever signoff supplies to the other benches (a C-only extraction changes no DC
voltage). Figures: headroom_pair_v, headroom_quad_v, headroom_aux_v and headroom_sink_v, the
least Vds - Vdsat over the sweeps (design-review R1); aux_load_margin_v, VDD less the highest
load node with the auxiliary pair swept alone; code and vcm_move_mv as records.
Exits non-zero when a simulation fails or the trim refuses the part.
"""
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
        "code": pick.code,
        "vcm_move_mv": report["vcm_move_mv"],
    })


if __name__ == "__main__":
    run_bench("headroom", main)
