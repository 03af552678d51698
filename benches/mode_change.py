#!/usr/bin/env python3
"""Clovane mode-change bench."""
import math
from concurrent.futures import ThreadPoolExecutor

from clovane import measure
from clovane.bench import (MODES, BenchError, Runner, emf_peak, emit, pins, run_bench,
                           side_by_side)

F_RF, F_LO = 2.440e9, 2.400e9
F_IF = F_RF - F_LO
P_AVAIL = -25.0
SEQUENCE = (0, 1, 2, 0)
T_FIRST = 40e-9
T_SEGMENT = 150e-9
T_SETTLE = 100e-9
T_READ = 25e-9  # one IF period
EDGE = 100e-12
# Both windows of a step come from the same run, so the step limit's error cancels between them:
# 16 ps, a quarter of the RF benches' runs (0.001 dB at ss_cold with 8 ps).
STEP = "16p"
PINS = ("mode1", "mode0", "code2", "code1", "code0")


def step_times(sequence=SEQUENCE):
    return [T_FIRST + k * T_SEGMENT for k in range(len(sequence) - 1)]


def pin_levels(mode, code):
    return {"mode1": mode >> 1, "mode0": mode & 1,
            "code2": (code >> 2) & 1, "code1": (code >> 1) & 1, "code0": code & 1}


def pin_sources(vdd, sequence, codes):
    """PWL sources on the mode and code pins: each mode with its own trimmed code, steps at
    step_times() with EDGE-long ramps."""
    levels = [pin_levels(m, codes[m]) for m in sequence]
    lines = []
    for pin in PINS:
        points = [(0.0, levels[0][pin])]
        for t, before, after in zip(step_times(sequence), levels, levels[1:]):
            points += [(t, before[pin]), (t + EDGE, after[pin])]
        pwl = " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points)
        lines.append(f"v{pin} s_{pin} 0 pwl({pwl})")
    return lines


def settle_errors(time, vif, sequence=SEQUENCE):
    """For each step: the IF tone's amplitude T_SETTLE after it and one IF period later, and
    the first against the second in dB, as a magnitude."""
    out = []
    for t in step_times(sequence):
        early = abs(measure.tone(time, vif, F_IF, t + T_SETTLE, T_READ))
        late = abs(measure.tone(time, vif, F_IF, t + T_SETTLE + T_READ, T_READ))
        if not (early > 0 and late > 0):
            raise BenchError(f"no IF tone after the step at {t * 1e9:.0f} ns")
        out.append((early, late, abs(20 * math.log10(early / late))))
    return out


def step_run(k, pair, codes, a):
    """One step from pair[0] to pair[1]: the IF tone's settling, as settle_errors() reads it."""
    r = Runner()
    t_stop = step_times(pair)[-1] + T_SETTLE + 2 * T_READ
    name = f"step{k + 1}"
    control = "\n".join([
        "save v(ifp) v(ifn)",
        f"tran 1p {t_stop:.4g} 0 {STEP}",
        "let vif = v(ifp) - v(ifn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat vif",
    ])
    sources = pin_sources(r.vdd, pair, codes)

    def edit(deck):
        for line in sources:
            static = next((l for l in deck.splitlines() if l.startswith(line.split()[0] + " ")),
                          None)
            if static is None:
                raise BenchError(f"the deck has no static source {line.split()[0]}")
            deck = deck.replace(static, line)
        return deck

    params = pins(tm=0) + f"\n.param vsw_v=0 a1={a:.6g} f1={F_RF:.6g} a2=0"
    r.run(name, params, control, edit=edit)
    table = r.table(f"{name}.dat")
    return settle_errors(table[next(iter(table))], table["vif"], pair)[0]


def main():
    # trim each mode on its own test-mode sweeps, as the tester stores a code a mode
    modes = sorted(set(SEQUENCE))
    with ThreadPoolExecutor(max_workers=side_by_side(len(modes))) as pool:
        jobs = {m: pool.submit(Runner(mode=m, folder=f"trim_mode{m}").trim) for m in modes}
        codes = {m: job.result()[0].code for m, job in jobs.items()}
    print("mode_change: codes " + ", ".join(f"{MODES[m]} {codes[m]}" for m in modes), flush=True)

    # one tone with the LO running, MODE and CODE stepped together, a run for each step
    a = emf_peak(P_AVAIL)
    steps = list(zip(SEQUENCE, SEQUENCE[1:]))
    with ThreadPoolExecutor(max_workers=side_by_side(len(steps))) as pool:
        jobs = [pool.submit(step_run, k, pair, codes, a) for k, pair in enumerate(steps)]
        results = [job.result() for job in jobs]

    figures = {f"code_mode{m}": codes[m] for m in modes}
    for k, (early, late, err) in enumerate(results):
        before, after = SEQUENCE[k], SEQUENCE[k + 1]
        figures[f"step{k + 1}_if_mv"] = 1e3 * late
        figures[f"step{k + 1}_error_db"] = err
        print(f"mode_change: {MODES[before]} to {MODES[after]}: IF tone {1e3 * early:.3f} mV "
              f"at +100 ns, {1e3 * late:.3f} mV a period later ({err:.3f} dB)", flush=True)
    figures["settle_error_db"] = max(err for _, _, err in results)
    emit(figures)


if __name__ == "__main__":
    run_bench("mode_change", main)
