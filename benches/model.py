#!/usr/bin/env python3
"""Clovane model bench."""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clovane import measure, model, noise, trim
from clovane.bench import (BenchError, Runner, bench_mode, bleed_levels, emit, enables, env,
                           main_halves, pins, run_bench, side_by_side)

F_LO, F1, F2 = 2.400e9, 2.440e9, 2.460e9
F_IF, F_IM3 = F1 - F_LO, 2 * F1 - F2 - F_LO
P_AVAIL = -25.0
SOURCE_PROBES = {"vs": "xdut.sma", "vsa0": "xdut.sa0", "vsa1": "xdut.sa1", "vsa2": "xdut.sa2"}
SEGMENT_UNITS = (1, 2, 4)
STEER_SHARE = 0.25  # steering sweep: differential X current a side, share of the bias
K_PINS = 0.49  # pins over EMF at 2.44 GHz, about: the drive estimate only
BACK_END_DB = 5.0
SPAN_MARGIN = 1.6  # back-end sweep over the test sweep's own current span
# The block two-tone settles within 40 ns at 1.8 V and above from 27 C up, but at -40 C its floor
# still falls until about 80 ns, and at 1.71 V its product still moves, so those runs wait longer.
T_SETTLE, T_SETTLE_SLOW, T_LEN, T_STEP = 40e-9, 80e-9, 50e-9, "8p"
LO_PERIODS = 10
FLOOR_MARGIN_DB = 20.0
WORKERS = 4
WRITE = "set wr_singlescale\nset wr_vecnames"
# .noise from the IF up, the first point the IF; the summary count splits it device by device
NOISE_SWEEP = "dec 5 40e6 640e6 1"


def x_drive(icm, idc=0.0, it1=0.0, it2=0.0):
    """X drive of the open top: icm sunk a side (fxn copies ixp), differential idc and two tones."""
    return "\n".join([
        "vxs xp xps 0", f"ixp xps 0 dc {icm:.6g}", "fxn xn 0 vxs 1",
        f"idf xp xn dc {idc:.6g}",
        f"idt1 xp xn dc 0 sin(0 {it1:.6g} {F1:.6g})",
        f"idt2 xp xn dc 0 sin(0 {it2:.6g} {F2:.6g})"])


def test_mode(vdd, bleed):
    return enables(vdd, en_bias=1, en_load=1, en_bleed=bleed, en_keep=1 - bleed, lo_hold_p=1, tg=1)


def centre(table, column):
    return float(table[column][np.argmin(np.abs(table["vin"]))])


def load_level(table):
    return (centre(table, "op") + centre(table, "on")) / 2


def load_slope(icm, level_curve, bias):
    """|d level / d icm| of the load nodes at a bias, ohm."""
    slope = abs(float(np.interp(bias, icm, np.gradient(level_curve, icm))))
    if not slope > 0:
        raise BenchError("the load level does not move with the X current")
    return slope


def span_needed(table, icm, level_curve, bias):
    """Differential X current that a sweep spans, with margin: its ATB excursion over the load's
    slope at that bias (the back end must cover the sweep, and no more, to fit well)."""
    y = table["atbp"] - table["atbn"]
    excursion = float(np.max(np.abs(y - centre(table, "atbp") + centre(table, "atbn"))))
    return SPAN_MARGIN * excursion / load_slope(icm, level_curve, bias)


def match_bias(icm, level_curve, level):
    """Common-mode X current a side that puts the load nodes at a sweep's own level."""
    icm, lv = np.asarray(icm, dtype=float), np.asarray(level_curve, dtype=float)
    if np.any(np.diff(lv) >= 0) or not lv.min() <= level <= lv.max():
        raise BenchError(f"load level {level:.4f} V is not reached by the X-current sweep "
                         f"({lv.min():.4f}..{lv.max():.4f} V), or the load does not fall with it")
    return float(np.interp(level, lv[::-1], icm[::-1]))


# ---- block runs ---------------------------------------------------------------------------

def bias_curves(r):
    """Load level against the X current a side, with the bleeds on and off."""
    control = ["save v(xdut.op) v(xdut.on)", WRITE]
    # the bleeds-off curve starts low, since the auxiliary sweep alone may carry 0.05 mA a side
    for bleed, sweep in ((1, "0.2m 4.8m 0.1m"), (0, "0.05m 4.8m 0.05m")):
        control += bleed_levels(r.vdd, bleed)
        control += [f"dc ixp {sweep}",
                    "let level = (v(xdut.op) + v(xdut.on)) / 2", f"wrdata bias_{bleed}.dat level"]
    r.run("bias", pins() + "\n" + test_mode(r.vdd, 1) + "\n" + x_drive(2e-3),
          "\n".join(control), open_lo=False)
    curves = {}
    for bleed in (1, 0):
        t = r.table(f"bias_{bleed}.dat")
        curves[bleed] = (t[next(iter(t))], t["level"])
    return curves


def back_end(r, icm):
    """The back end's DC transfer at each sweep's bias, and its X-to-IF transfer at the trimmed
    code's. icm: {sweep: (current a side, bleeds on, differential current span)}."""
    i_both = icm["both"][0]
    control = ["alter @idf[acmag] = 1", WRITE, "ac lin 3 20e6 60e6",
               "let tr = real(v(ifp) - v(ifn))", "let ti = imag(v(ifp) - v(ifn))",
               "wrdata be_ac.dat tr ti", "save v(atbp) v(atbn)"]
    for name, (i, bleed, span_d) in icm.items():
        span = span_d / 2
        control += bleed_levels(r.vdd, bleed)
        control += [f"alter @ixp[dc] = {i:.6g}",
                    f"dc idf {-span:.6g} {span * 1.0001:.6g} {span / 15:.6g}",
                    "let y = v(atbp) - v(atbn)", f"wrdata be_{name}.dat y"]
    r.run("be", pins() + "\n" + test_mode(r.vdd, 1) + "\n" + x_drive(i_both),
          "\n".join(control), open_lo=False)
    out = {}
    for name in icm:
        t = r.table(f"be_{name}.dat")
        out[name] = model.BackEnd.from_sweep(2 * t[next(iter(t))], t["y"])
    ac = measure.read_table(r.dir / "be_ac.dat", columns=["tr", "ti"], min_rows=3)
    # per differential X current: i_d = 2 idf
    out["t_if"] = dict(zip((20e6, 40e6, 60e6), (ac["tr"] + 1j * ac["ti"]) / 2))
    return out


def steering(r, icm, v_cm):
    """Quad's DC steering: differential output against v_LP - v_LN at the LO's crossing level."""
    drive = "\n".join([x_drive(icm, idc=STEER_SHARE * icm), f"vlocm lom 0 {v_cm:.6g}",
                       "vlod lod 0 dc 0", "elp lp lom lod 0 0.5", "eln ln lom lod 0 -0.5"])
    control = "\n".join(["save v(xdut.op) v(xdut.on)", "dc vlod -2.4 2.4 0.08",
                         "let y = v(xdut.op) - v(xdut.on)", WRITE, "wrdata steer.dat y"])
    r.run("steer", pins() + "\n" + test_mode(r.vdd, 1) + "\n" + drive, control, open_lo=True)
    t = r.table("steer.dat")
    vd, y = t[next(iter(t))], t["y"]
    mid, half = (y[-1] + y[0]) / 2, (y[-1] - y[0]) / 2
    if not abs(half) > 0:
        raise BenchError("the quad does not steer")
    return vd, np.clip((y - mid) / half, -1, 1)


def source_nodes(r):
    """Impedance into SMA (half A's source), SA0..SA2 and across X, test mode at code 7, by AC
    current injection."""
    nodes = ("sma", "sa0", "sa1", "sa2", "x")
    lines = [f"ii_{n} 0 {n} dc 0 ac 0" for n in nodes[:-1]] + ["ii_x xp xn dc 0 ac 0"]
    levels = dict(en_bias=1, en_main=1, en_aux0=1, en_aux1=1, en_aux2=1, en_load=1,
                  en_bleed=1, lo_hold_p=1, tg=1)
    control = ["save v(sma) v(sa0) v(sa1) v(sa2) v(xp) v(xn)", WRITE]
    for n in nodes:
        probe = "v(xp) - v(xn)" if n == "x" else f"v({n})"
        control += [f"alter @ii_{n}[acmag] = 1", "ac dec 40 1e6 1e10",
                    f"let zr = real({probe})", f"let zi = imag({probe})",
                    f"wrdata z_{n}.dat zr zi", f"alter @ii_{n}[acmag] = 0"]
    r.run("source_ac", pins() + "\n" + enables(r.vdd, **levels) + "\n" + "\n".join(lines),
          "\n".join(control), open_lo=False)
    z = {}
    for n in nodes:
        t = measure.read_table(r.dir / f"z_{n}.dat", columns=["zr", "zi"], min_rows=10)
        f = t[next(iter(t))]
        z[n] = (f, t["zr"] + 1j * t["zi"])
    return z


def impedance(z, f):
    freq, zc = z
    if not freq[0] <= f <= freq[-1]:
        raise BenchError(f"{f:.4g} Hz outside the AC run")
    return complex(np.interp(f, freq, zc.real) + 1j * np.interp(f, freq, zc.imag))


def noise_runs(r, code):
    """Output density at the IF by block and gain from the EMF with the LO frozen (test mode) at
    the trimmed code, main pair alone and code 7; the input divider at 40 MHz and 2.44 GHz."""
    runs = {"trim": (3, code), "main": (1, 0), "seven": (3, 7)}
    control = [WRITE, "set filetype=ascii", "alter @vsw[acmag] = 1"]
    for i, (name, (tsel, k)) in enumerate(runs.items()):
        levels = {"vtsel1": tsel >> 1, "vtsel0": tsel & 1, "vcode2": (k >> 2) & 1,
                  "vcode1": (k >> 1) & 1, "vcode0": k & 1}
        control += [f"alter @{src}[dc] = {v * r.vdd:.6g}" for src, v in levels.items()]
        # each .noise leaves a spectrum plot and a totals plot: noise1, noise3, ... are spectra
        control += [f"noise v(ifp,ifn) vsw {NOISE_SWEEP}", f"setplot noise{2 * i + 1}",
                    f"write noise_{name}.raw"]
    control += ["ac lin 3 40e6 2.44e9", "let kr = real(v(rfp) - v(rfn))",
                "let ki = imag(v(rfp) - v(rfn))", "wrdata k_in.dat kr ki"]
    r.run("noise", pins(tm=1, tsel=3, code=code) + "\n.param vsw_v=0", "\n".join(control))
    roles = noise.core_roles(Path(env("SIGNOFF_NETLIST")).read_text())
    out = {}
    for name, (_, k) in runs.items():
        vectors = noise.read_raw(r.dir / f"noise_{name}.raw")
        if not abs(vectors["frequency"][0] / F_IF - 1) < 1e-6:
            raise BenchError(f"noise run {name} starts at {vectors['frequency'][0]:.4g} Hz, "
                             f"not at the IF")
        gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
        out[name] = {"code": k, "groups": noise.group_noise(vectors, roles), "gain_emf": gain}
    k = measure.read_table(r.dir / "k_in.dat", columns=["kr", "ki"], min_rows=3)
    out["k_if"], out["k_rf"] = (complex(k["kr"][i], k["ki"][i]) for i in (0, 2))
    return out


def lo_run(r, code):
    """LO phases at the quad in normal mode: edges, levels and duty over the last periods."""
    period = 1 / F_LO
    t_stop = 12e-9
    control = "\n".join(["save v(xdut.lp) v(xdut.ln)", f"tran 1p {t_stop:.4g} 0 2p",
                         "let lp = v(xdut.lp)", "let ln = v(xdut.ln)", WRITE, "wrdata lo.dat lp ln"])
    r.run("lo", pins(code=code) + "\n.param vsw_v=0", control)
    t = r.table("lo.dat")
    time = t[next(iter(t))]
    start = t_stop - (LO_PERIODS + 0.5) * period
    p = measure.edges(time, t["lp"], period, start, LO_PERIODS)
    n = measure.edges(time, t["ln"], period, start, LO_PERIODS)
    lo = model.LoEdges(period, (p["v_low"] + n["v_low"]) / 2, (p["v_high"] + n["v_high"]) / 2,
                       (p["t_rise"] + n["t_rise"]) / 2 / 0.8, (p["t_fall"] + n["t_fall"]) / 2 / 0.8,
                       (p["duty"] + n["duty"]) / 2)
    win = time >= start
    diff = t["lp"][win] - t["ln"][win]
    idx = np.nonzero(np.diff(np.sign(diff)))[0]
    if idx.size < 2 * LO_PERIODS - 1:
        raise BenchError(f"LO phases cross {idx.size} times in {LO_PERIODS} periods")
    cross = float(np.mean(t["lp"][win][idx]))
    return lo, cross


def settle_time(temp, vdd):
    return T_SETTLE if temp >= 0 and vdd >= 1.8 else T_SETTLE_SLOW


def back_end_tones(r, name, icm, i_tone, it2, t_settle):
    """Block two-tone: core (tails off), LO buffer and loads, differential current i_tone a
    tone at X; IF tones."""
    it = i_tone / 2
    levels = dict(en_bias=1, en_load=1, en_bleed=1, lo_run=1)
    control = "\n".join(["save v(ifp) v(ifn)", f"tran 1p {t_settle + T_LEN:.4g} 0 {T_STEP}",
                         "let vif = v(ifp) - v(ifn)", WRITE, f"wrdata {name}.dat vif"])
    r.run(name, pins() + "\n" + enables(r.vdd, **levels) + "\n"
          + x_drive(icm, it1=it, it2=it2 * it), control, open_lo=False)
    t = r.table(f"{name}.dat")
    time = t[next(iter(t))]
    fund, im3 = measure.tone(time, t["vif"], [F_IF, F_IM3], t_settle, T_LEN)
    return 2 * it, complex(fund), complex(im3)


# ---- the model ----------------------------------------------------------------------------

def print_noise_table(table):
    """Each block's share of the IF noise as the estimate counts it, referred to the EMF."""
    total = sum(t + f for t, f, _ in table.values())
    print("model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO frozen, trimmed "
          "code)", flush=True)
    print(f"model: {'block':16s} {'thermal':>8s} {'1/f':>8s} {'share':>6s} {'1/f left out':>12s}",
          flush=True)
    for group, (thermal, flicker, dropped) in table.items():
        print(f"model: {group:16s} {1e18 * thermal:8.2f} {1e18 * flicker:8.2f} "
              f"{100 * (thermal + flicker) / total:5.1f}% {1e18 * dropped:12.2f}", flush=True)
    print(f"model: {'total':16s} {1e18 * total:17.2f}", flush=True)


def source_node(name, table, column, gm, z, sign):
    s2 = float(measure.fit_poly(table["vin"], table[column], 4)[2])
    return model.SourceNode(name, s2, gm, impedance(z, 1e6), impedance(z, 2 * F1),
                            impedance(z, F2 - F1), sign)


def rule_figures(r, pick, chains, made, swept_chain):
    """The composite-null rule on its own TSEL=11 sweeps, judged by the model: its IIP3 at the
    best code less that at the rule's code and at the trimmed code, over the chains of every code
    and over the chains of the composite sweeps that the rule made."""
    # a sweep that cannot be read stops the bench; a refusal is a figure
    try:
        rule = r.rule(pick, made=made)
    except trim.BadSweepInput:
        raise
    except trim.TrimRefused as exc:
        print(f"model: rule refused ({exc.reason}): {exc}", flush=True)
        return {"rule_refused": 1}
    print(f"model: rule swept codes {', '.join(map(str, rule.swept))}", flush=True)
    figures = {"rule_refused": 0, "code_rule": rule.code, "k_dc": rule.k_dc,
               "k_dc_less_ratio": rule.k_dc - pick.ratio, "rule_sweeps": len(rule.sweeps),
               "rule_residue": rule.residue,
               "rule_loss_db": model.iip3_loss_db(chains, rule.code, P_AVAIL),
               "trim_loss_db": model.iip3_loss_db(chains, pick.code, P_AVAIL)}
    swept = {k: swept_chain(k, r.rule_sweeps[k]) for k in sorted(rule.swept)}
    figures["iip3_rule_dbm"] = swept[rule.code].iip3_dbm(P_AVAIL)
    for k, ch in swept.items():
        figures[f"iip3_swept_code{k}_dbm"] = ch.iip3_dbm(P_AVAIL)
    figures["rule_loss_swept_db"] = model.iip3_loss_db(swept, rule.code, P_AVAIL)
    return figures


def main():
    r = Runner(c_bench=1e-12)
    temp = float(env("SIGNOFF_TEMP"))
    pool = ThreadPoolExecutor(max_workers=side_by_side(WORKERS))

    # test-mode sweeps and the trim
    print("model: trim sweeps", flush=True)
    pick, gain, _ = r.trim(probes=SOURCE_PROBES)
    sweeps, code = r.sweeps, pick.code

    # block runs that need no back-end bias
    print(f"model: code {code}; bias curves, source nodes, noise, LO", flush=True)
    jobs = {"bias": pool.submit(bias_curves, r), "lo": pool.submit(lo_run, r, code),
            "z": pool.submit(source_nodes, r), "noise": pool.submit(noise_runs, r, code)}
    # the rule's first pair of composite sweeps, while the LO run holds the other worker
    k0 = trim.first_pair(pick.ratio)
    pair = {k: pool.submit(r.composite, k) for k in (k0, k0 + 1) if k != code}
    curves = jobs["bias"].result()
    icm = {}
    for name, bleed in (("both", 1), ("main", 1), ("aux", 0)):
        bias = match_bias(*curves[bleed], load_level(sweeps[name]))
        icm[name] = (bias, bleed, span_needed(sweeps[name], *curves[bleed], bias))
    i_both = icm["both"][0]
    lo, lo_cross = jobs["lo"].result()

    # back end at each sweep's bias, steering, block two-tone
    print("model: back end at " + ", ".join(f"{k} {v[0] * 1e3:.3f} mA a side, +-{v[2] * 5e2:.3f} mA"
                                            for k, v in icm.items()), flush=True)
    # the block two-tone 5 dB above the transistor two-tone's X current (G_T over the load's
    # slope), so that its product clears the one-tone floor
    # The half modes carry half the X current at the same RF power; the block two-tone keeps the
    # nominal mode's drive there, or the low-gain mode's product sank to 13 dB above the floor.
    i_x = (abs(gain.g_t) / load_slope(*curves[1], i_both) * K_PINS
           * model.emf_diff(P_AVAIL + BACK_END_DB) * 2 / main_halves(bench_mode()))
    t_settle = settle_time(temp, r.vdd)
    later = {"tones": pool.submit(back_end_tones, r, "be_tones", i_both, i_x, 1.0, t_settle),
             "floor": pool.submit(back_end_tones, r, "be_floor", i_both, i_x, 0.0, t_settle),
             "be": pool.submit(back_end, r, icm),
             "steer": pool.submit(steering, r, i_both, lo_cross)}
    be, (vd, s_curve) = later["be"].result(), later["steer"].result()
    z, static = jobs["z"].result(), jobs["noise"].result()
    i_tone, fund_be, im3_be = later["tones"].result()
    _, _, floor_be = later["floor"].result()
    pool.shutdown()

    margin = measure.db20(im3_be) - measure.db20(floor_be)
    if margin < FLOOR_MARGIN_DB:
        raise BenchError(f"back-end product stands {margin:.1f} dB above its one-tone floor, "
                         f"less than {FLOOR_MARGIN_DB} dB")

    # transconductors with the back end taken out
    g = {k: model.transconductor(sweeps[k]["vin"], sweeps[k]["atbp"] - sweeps[k]["atbn"], be[k])
         for k in ("main", "aux", "both")}
    gm_main, gm_unit = float(g["main"][1]), -float(g["aux"][1]) / 7
    if not (gm_main > 0 and gm_unit > 0):
        raise BenchError(f"transconductances {gm_main:.4g}, {gm_unit:.4g} A/V: wrong sign")
    # the halves in the mode share the sweep's curvature: as one node, their impedance in parallel
    halves = main_halves(bench_mode())
    z_main = (z["sma"][0], z["sma"][1] / halves)
    main_node = source_node("s", sweeps["main"], "vs", gm_main, z_main, 1)
    units = tuple(source_node(f"sa{j}", sweeps["aux"], f"vsa{j}", SEGMENT_UNITS[j] * gm_unit,
                              z[f"sa{j}"], -1) for j in range(3))

    # chains: at the trimmed code from its own sweep, and over the codes
    t_if = be["t_if"]
    if_phase = (t_if[20e6] / abs(t_if[20e6])) / (t_if[40e6] / abs(t_if[40e6]))
    tones = model.BackEndTones(i_tone, im3_be / fund_be)
    k_rf = static["k_rf"]

    def code_chain(k, g_k):
        return model.Chain(g_k, model.code_nodes(k, main_node, units), k_rf, tones, if_phase)

    # a composite sweep's chain, with the back end taken out at the trimmed code's bias, which one
    # code step moves by a unit's current
    def swept_chain(k, table):
        return code_chain(k, model.transconductor(table["vin"], table["atbp"] - table["atbn"],
                                                  be["both"]))

    chain = code_chain(code, g["both"])
    chains = {k: model.at_code(k, g["main"], g["aux"], main_node, units, k_rf, tones, if_phase,
                               composite=(code, g["both"]))
              for k in model.CODES}
    best = model.best_code(chains)

    # LO, gain
    _, s = model.switching(lo, vd, s_curve)
    conv, mean_square = model.conversion(s)
    # the pairs' RF current that enters the quad: X's admittance less its susceptance
    y_x = 1 / impedance(z["x"], F1)
    h_x = y_x.real / y_x

    def cg(c1):
        return model.conversion_gain_db(c1, abs(h_x), conv, abs(t_if[40e6]))

    # noise, an estimate: LO frozen; the blocks before the quad by their thermal part, folded by
    # s(t); the quad and the back end whole
    e_in = model.termination_density(static["k_if"], temp)
    runs, splits = {}, {}
    for name in ("main", "trim", "seven"):
        n = static[name]
        splits[name] = model.NoiseSplit.from_groups(n["groups"])
        runs[name] = (n["code"], abs(chains[n["code"]].c[1]), n["gain_emf"],
                      splits[name].front / n["gain_emf"] ** 2)
    fit = model.FrontNoise.fit(list(runs.values()), e_in)
    s_be = splits["trim"].back_end

    def nf(k):
        c1 = chains[k].c[1]
        return model.nf_ssb_db(fit.density(k, c1), s_be, fit.gain(c1), conv, mean_square)

    _, _, gain_trim, front_trim = runs["trim"]
    nf_trim = model.nf_ssb_db(front_trim, s_be, gain_trim, conv, mean_square)
    table = model.noise_table(static["trim"]["groups"], gain_trim, mean_square)
    print_noise_table(table)
    fund_slope, im3_slope = chain.im3_slope()
    h_s = main_node.h_2f

    figures = {
        "iip3_dbm": chain.iip3_dbm(P_AVAIL),
        "cg_db": cg(g["both"][1]),
        "nf_ssb_db": nf_trim,
        "nf_front_nv": 1e9 * math.sqrt(front_trim),
        "nf_back_end_nv": 1e9 * math.sqrt(s_be) / gain_trim,
        "nf_dropped_flicker_nv": 1e9 * math.sqrt(splits["trim"].dropped) / gain_trim,
        "back_end_iip3_dbm": chain.back_end_iip3_dbm(P_AVAIL),
        "back_end_floor_margin_db": margin,
        "code": code,
        "code_ratio": pick.ratio,
        "code_model": best,
        "code_gap": abs(best - code),
        "im3_slope": im3_slope,
        "fund_slope": fund_slope,
        "slope_ratio": im3_slope / fund_slope,
        "conv_db": 20 * math.log10(conv),
        "lo_mean_square": mean_square,
        "lo_edge_ps": 1e12 * (lo.t_rise + lo.t_fall) / 2,
        "lo_duty": lo.duty,
        "lo_cross_v": lo_cross,
        "h_s_2f_db": 20 * math.log10(abs(h_s)),
        "h_s_2f_deg": math.degrees(math.atan2(h_s.imag, h_s.real)),
        "c3_source_share": main_node.c3_source / float(g["main"][3]),
        "gm_main_ms": 1e3 * gm_main,
        "a3_over_b3_model": float(g["main"][3]) / (-float(g["aux"][3]) / 7),
    }
    for group, row in table.items():
        slug = group.lower().replace(" ", "_")
        figures[f"noise_{slug}_thermal"] = 1e18 * row[0]
        figures[f"noise_{slug}_flicker"] = 1e18 * row[1]
    for k, ch in chains.items():
        figures[f"iip3_code{k}_dbm"] = ch.iip3_dbm(P_AVAIL)
        figures[f"cg_code{k}_db"] = cg(ch.c[1])
        figures[f"nf_code{k}_db"] = nf(k)
    print("model: composite-null rule", flush=True)
    figures.update(rule_figures(r, pick, chains, {k: job.result() for k, job in pair.items()},
                                swept_chain))
    print("model: NF is an estimate from .noise with the LO frozen: the termination, pairs and "
          "tails count by their thermal noise, folded by the LO's switching function; the quad "
          "and the blocks after it count whole, flicker included", flush=True)
    emit(figures)
    (r.dir / "model.json").write_text(json.dumps(figures, indent=1))


if __name__ == "__main__":
    run_bench("model", main)
