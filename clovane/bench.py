"""Clovane command-bench decks and the trim sequence on transistors."""

import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clovane import measure, trim

ROOT = Path(__file__).resolve().parent.parent
F_LO = 2.400e9
V_S = 0.060  # half span of the test sweep at the pins, V
# Step limit of the RF transients: 4 ps moved CG, S11, LO leakage, P1dB and two-tone IIP3 by at
# most 0.01 dB from 2 ps at tt (extracted core) and halves the two-tone runs.
RF_STEP = "4p"
N_SWEEP = 41

# Devices whose headroom (Vds - Vdsat) the trim sweeps report (design-review R1): the follower
# sinks, the quad switches that conduct in test mode (LP high: XQ1 and XQ3), the main pair, and
# a unit of each auxiliary segment (its source sits higher than the main pair's: less overdrive).
HEADROOM_DEVICES = {
    "sink": ["xdut.xload.xmsp", "xdut.xload.xmsn"],
    "quad": ["xdut.xcore.xq1", "xdut.xcore.xq3"],
    "pair": ["xdut.xcore.xm1a", "xdut.xcore.xm2a"],
    # first unit of auxiliary segments 0, 1, 2; a sweep watches only the segments its code enables
    "aux": ["xdut.xcore.xa00p", "xdut.xcore.xa10p", "xdut.xcore.xa20p"],
    # PMOS bleeds, on with the main tail alone
    "bleed": ["xdut.xload.xmbpa", "xdut.xload.xmbna"],
}
NFET = "msky130_fd_pr__nfet_01v8"
# ngspice gives a PFET's vds and vdsat with the type's sign taken out: both are positive for a
# bleed in saturation, and vds turns negative only if source and drain swap roles. Take vds - vdsat
# as it stands, because a magnitude would pass a swapped device.
PFET = "msky130_fd_pr__pfet_01v8"
DEVICE_MODELS = {"bleed": PFET}
# Kinds whose devices lie outside the core, in blocks that stay schematic
SCHEMATIC_KINDS = ("sink",)
CORE_SCHEMATIC = ROOT / "design" / "core.spice"

# One RF source network for every run of a bench, so that only source values change:
#   RFP -- 50 ohm -- [vsw: floating DC sweep] -- [tone 1] -- [tone 2] -- c
#   RFN -- 50 ohm ------------------------------ [tone 1] -- [tone 2] -- c -- c_bench -- ground
# At DC the capacitor is open, so vsw floats and the termination's centre tap keeps VCM_RF. One
# source holds one sin(): a second sin() on the same line would replace the first.
RF_NETWORK = """* RF source network (clovane/bench.py): floating DC sweep at DC, coupled tones at RF.
.param vsw_v=0 a1=0 f1=2.44e9 a2=0 f2=2.46e9 c_bench=100p
rsrcp rfp sa 50
vsw sa sb dc {vsw_v}
vt1p sb sc sin(0 {a1} {f1})
vt2p sc c sin(0 {a2} {f2})
rsrcn rfn sn 50
vt1n sn sd sin(0 {-a1} {f1})
vt2n sd c sin(0 {-a2} {f2})
cbench c 0 {c_bench}
"""


class BenchError(RuntimeError):
    """A simulation or a measurement of a bench could not be completed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def side_by_side(runs):
    """How many ngspice runs a bench starts at once: runs, or fewer where CLOVANE_NGSPICE says so."""
    limit = os.environ.get("CLOVANE_NGSPICE")
    if not limit:
        return runs
    if not limit.isdigit() or int(limit) < 1:
        raise BenchError(f"CLOVANE_NGSPICE={limit!r} is not a positive count")
    return min(runs, int(limit))


# A bench command holds one ngspice of its own; CLOVANE_SHARED_SLOTS = "DIR:N" lends it N more,
# shared by every bench through lock files DIR/slot0 .. slotN-1, so that the runs of all benches
# together stay within signoff's job count plus N. Unset, a bench runs what side_by_side() allows.
_OWN = threading.Lock()
SLOT_POLL = 0.2  # s between tries while every slot is held


def shared_slots():
    """(directory, count) from CLOVANE_SHARED_SLOTS, or None where it is not set."""
    value = os.environ.get("CLOVANE_SHARED_SLOTS")
    if not value:
        return None
    folder, _, count = value.rpartition(":")
    if not folder or not count.isdigit():
        raise BenchError(f"CLOVANE_SHARED_SLOTS={value!r} is not DIR:COUNT")
    return Path(folder), int(count)


@contextmanager
def ngspice_slot(own=_OWN):
    """Hold the bench's own slot or a free shared one while an ngspice run lasts."""
    slots = shared_slots()
    if slots is None:
        yield "unshared"
        return
    folder, count = slots
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        if own.acquire(blocking=False):
            try:
                yield "own"
            finally:
                own.release()
            return
        for k in range(count):
            handle = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield f"slot{k}"
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def emf_peak(p_avail_dbm, r_diff=100.0):
    """Peak EMF a side of a differential source of r_diff ohm that makes p_avail_dbm available.

    Available power = V_diff^2 / (8 r_diff) for a peak differential EMF V_diff = 2 * EMF a side.
    """
    p = 1e-3 * 10.0 ** (p_avail_dbm / 10.0)
    return math.sqrt(8.0 * r_diff * p) / 2.0


def top_without_includes():
    text = (ROOT / "design" / "clovane.spice").read_text()
    return "\n".join(l for l in text.splitlines() if not l.lower().startswith(".include"))


# The control logic's outputs, and the nets that an open top brings out as ports.
ENABLES = ("en_bias", "en_main_a", "en_main_b", "en_aux0", "en_aux1", "en_aux2", "aux_half",
           "en_load", "en_bleed_a", "en_bleed_b", "en_rb", "en_keep", "lo_run", "lo_hold_p", "tg",
           "tgb")
OPEN_NETS = ENABLES + ("xp", "xn", "sma", "smb", "sa0", "sa1", "sa2", "lp", "ln")

# Gain modes by the value of MODE[1:0]; 3 decodes as nominal.
MODES = {0: "nominal", 1: "low power", 2: "low gain", 3: "nominal"}
# Enables that the mode splits: a bench asks for the pair or the bleeds as one.
MODE_ENABLES = ("en_main", "en_bleed")


def bench_mode(value=None):
    """The gain mode of a run: signoff's at = {mode = N} (SIGNOFF_MODE), else 0 (nominal)."""
    text = os.environ.get("SIGNOFF_MODE", "") if value is None else str(value)
    if text == "":
        return 0
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if number not in MODES:
        raise BenchError(f"gain mode {text!r} is not one of {sorted(MODES)}")
    return int(number)


def half_only(mode):
    """Whether a mode runs half A of the main pair alone (MODE = 01 or 10)."""
    return bench_mode(mode) in (1, 2)


def main_halves(mode):
    return 1 if half_only(mode) else 2


def open_top(lo_detached=False):
    """The top as subcircuit clovane_open: the same instances in the same order (so that mismatch
    draws match the top's), the logic's outputs cut off and brought out with X, the source nodes
    and the LO lines, so that a block bench drives them. With lo_detached the LO buffer's outputs
    are cut off too."""
    lines = []
    for line in top_without_includes().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        if not words:
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "clovane":
            words = [".subckt", "clovane_open"] + words[2:] + list(OPEN_NETS)
        elif head == ".ends" and words[1:2] and words[1].lower() == "clovane":
            words = [".ends", "clovane_open"]
        elif head == "xctrl":
            words = [words[0]] + [f"{w}_ctrl" if w.lower() in ENABLES else w for w in words[1:]]
        elif head == "xlo" and lo_detached:
            words = [words[0]] + [f"{w}_buf" if w.lower() in ("lp", "ln") else w
                                  for w in words[1:-1]] + [words[-1]]
        out.append(" ".join(words))
    text = "\n".join(out)
    if ".subckt clovane_open" not in text or not all(f" {n}_ctrl " in text for n in ENABLES):
        raise BenchError("design/clovane.spice: could not open the top (xctrl or .subckt not found)")
    return text


def fixture(open_lo=None):
    """The shared fixture around the top; with open_lo set (False or True), around clovane_open
    with the opened nets on top-level nodes of the same names."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".include") and "clovane.spice" in line:
            out.append(top_without_includes() if open_lo is None else open_top(open_lo))
        elif open_lo is not None and line.lower().startswith("xdut"):
            out.append(line.rsplit(None, 1)[0] + " " + " ".join(OPEN_NETS) + " clovane_open")
        else:
            out.append(line)
    return "\n".join(out)


def enables(vdd, mode=None, **levels):
    """Bench sources on the opened logic outputs: each at 0 or vdd, TGB the complement of TG.
    en_main and en_bleed stand for both halves, which the gain mode splits as the logic does (low
    gain runs without bleeds); EN_RB and AUX_HALF follow the mode while the bias is on."""
    unknown = set(levels) - set(ENABLES) - set(MODE_ENABLES)
    if unknown:
        raise ValueError(f"no such enable: {sorted(unknown)}")
    mode = bench_mode(mode)
    full = not half_only(mode)
    values = {n: 0 for n in ENABLES}
    values.update({k: int(bool(v)) for k, v in levels.items() if k in ENABLES})
    for name in MODE_ENABLES:
        if name in levels:
            values[f"{name}_a"] = int(bool(levels[name]) and (name == "en_main" or mode != 2))
            values[f"{name}_b"] = int(bool(levels[name]) and full)
    if values["en_bias"]:
        values["en_rb"] = int(mode != 1)
        values["aux_half"] = int(not full)
    values["tgb"] = 1 - values["tg"]
    return "\n".join(f"vb_{n} {n} 0 {values[n] * vdd:.6g}" for n in ENABLES)


def bleed_sources(mode=None):
    """The bench sources on the bleed enables that a mode turns on with the main pair."""
    mode = bench_mode(mode)
    return ([] if mode == 2 else ["vb_en_bleed_a"]) + ([] if half_only(mode) else ["vb_en_bleed_b"])


def bleed_levels(vdd, bleed, mode=None):
    """alter lines for a bench run with the main pair's bleeds on (bleed = 1) or, as in the
    auxiliary pair's sweep, off with the keepers on in their place."""
    lines = [f"alter @{src}[dc] = {bleed * vdd:.6g}" for src in bleed_sources(mode)]
    return lines + [f"alter @vb_en_keep[dc] = {(1 - bleed) * vdd:.6g}"]


def pins(tm=0, tsel=0, code=0, pd=0, rstn=1):
    """Static pin levels as .param lines for benches/pins_static.spice."""
    if not 0 <= code <= 7 or not 0 <= tsel <= 3:
        raise ValueError(f"code {code} or tsel {tsel} out of range")
    return (f".param rstn_v={rstn} pd_v={pd} tm_v={tm} tsel1_v={tsel >> 1} tsel0_v={tsel & 1} "
            f"code2_v={(code >> 2) & 1} code1_v={(code >> 1) & 1} code0_v={code & 1}")


def defines_subckt(text, name):
    """Whether a netlist's text defines subcircuit name (case-insensitive, as ngspice reads it)."""
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", re.I | re.M)
    return bool(pattern.search(text))


def netlist(params, source, extra_includes=(), open_lo=None, mode=None):
    """The bench circuit: header, cells, own includes, top, fixture, pins, RF network, then
    parameter values and the gain mode (else the run's own). open_lo: see fixture()."""
    pins_static = (ROOT / "benches" / "pins_static.spice").read_text()
    return "\n".join([
        f"* {source}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        *(f".include {path}" for path in extra_includes),
        fixture(open_lo),
        pins_static,
        RF_NETWORK,
        params,
        f".param mode={bench_mode(mode)}",
    ])


class Runner:
    """Writes decks into the run folder and runs ngspice on them, one thread a run."""

    def __init__(self, schematic_core=False, c_bench=None, mode=None, folder=None):
        self.dir = Path(env("SIGNOFF_DIR")) / (folder or "")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.mode = bench_mode(mode)
        self.includes = []
        self.params = ""
        if c_bench is not None:
            if not (math.isfinite(c_bench) and c_bench > 0):
                raise ValueError(f"bench capacitor must be positive, got {c_bench!r}")
            self.params = f"\n.param c_bench={c_bench:.6g}"
        if schematic_core:
            # The core must come from the deck alone: a listed core would be signoff's copy,
            # extracted once drawn, and a second definition beside this one.
            try:
                cells = Path(env("SIGNOFF_NETLIST")).read_text()
            except OSError as exc:
                raise BenchError(f"cannot read signoff's netlist: {exc}") from exc
            if defines_subckt(cells, "core"):
                raise BenchError("signoff's netlist holds the core: a bench that probes the core's "
                                 "devices must not list core among its cells")
            self.includes.append(CORE_SCHEMATIC)
        self.dir.mkdir(parents=True, exist_ok=True)
        # The same interpreter settings as signoff's own plain-deck runs.
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def run(self, name, params, control, open_lo=None, edit=None):
        """One ngspice run of the bench circuit; edit, if given, rewrites the netlist's text."""
        deck = self.dir / f"{name}.sp"
        text = netlist(params + self.params, f"Clovane bench run {name}", self.includes, open_lo,
                       self.mode)
        if edit is not None:
            text = edit(text)
        deck.write_text(text + "\n.control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
        log = self.dir / f"{name}.log"
        with ngspice_slot():
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir,
                                  capture_output=True, text=True)
        log.write_text(proc.stdout + proc.stderr)
        bad = [l for l in (proc.stdout + proc.stderr).splitlines()
               if re.search(r"\berror\b", l, re.I) and "warning" not in l.lower()]
        if proc.returncode != 0 or bad:
            raise BenchError(f"ngspice failed on {name} (exit {proc.returncode}): "
                             f"{bad[:3]}; see {log}")
        return log

    def table(self, name):
        return measure.read_table(self.dir / name)

    # ---- test-mode sweeps -------------------------------------------------------------------

    def sweep(self, label, tsel, code, kinds=SCHEMATIC_KINDS, probes=None):
        """One test-mode DC sweep: pins at +-V_S (the EMF span set from the termination's own
        divider, measured in the same run), 41 points; writes vin, atbp, atbn, vcm, the load
        nodes op and on, and the headroom of each device of the given kinds of
        HEADROOM_DEVICES, and each node of probes ({column: node})."""
        probes = dict(probes or {})
        saves = ["v(rfp)", "v(rfn)", "v(atbp)", "v(atbn)", "v(xdut.vcm_rf)", "v(xdut.op)",
                 "v(xdut.on)"]
        lets = []
        cols = ["vin", "atbp", "atbn", "vcm", "op", "on"]
        for kind in kinds:
            for i, d in enumerate(HEADROOM_DEVICES[kind]):
                if kind == "aux" and not (code >> i) & 1:
                    continue  # a disabled segment carries no current: its Vdsat means nothing
                if kind == "bleed" and not tsel & 1:
                    continue  # the bleeds are off with the main tail
                inst = f"@m.{d}.{DEVICE_MODELS.get(kind, NFET)}"
                saves += [f"{inst}[vds]", f"{inst}[vdsat]"]
                lets.append(f"let hd_{kind}{i} = {inst}[vds] - {inst}[vdsat]")
                cols.append(f"hd_{kind}{i}")
        for col, node in probes.items():
            saves.append(f"v({node})")
            lets.append(f"let {col} = v({node})")
            cols.append(col)
        step = 1.0 / (N_SWEEP - 1) * 2
        control = "\n".join([
            "save " + " ".join(saves),
            # Divider of the floating source onto the pins, from a two-point run.
            "dc vsw -0.1 0.1 0.2",
            "let kdiv = (v(rfp)[1] - v(rfn)[1] - v(rfp)[0] + v(rfn)[0]) / 0.2",
            f"let emf_hi = {V_S} / kdiv",
            "let emf_lo = -emf_hi",
            f"let emf_st = emf_hi * {step:.10g}",
            # stop half a step past the end, so that rounding keeps the 41st point
            "let emf_stop = emf_hi + emf_st / 2",
            "dc vsw $&emf_lo $&emf_stop $&emf_st",
            "let vin = v(rfp) - v(rfn)",
            "let atbp = v(atbp)",
            "let atbn = v(atbn)",
            "let vcm = v(xdut.vcm_rf)",
            "let op = v(xdut.op)",
            "let on = v(xdut.on)",
            *lets,
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {label}.dat " + " ".join(cols),
        ])
        self.run(label, pins(tm=1, tsel=tsel, code=code) + "\n.param vsw_v=0", control)
        table = self.table(f"{label}.dat")
        if len(table["vin"]) < N_SWEEP:
            raise BenchError(f"sweep {label} has {len(table['vin'])} points, not {N_SWEEP}")
        return table

    def trim(self, kinds=SCHEMATIC_KINDS, probes=None):
        """The test program on transistors: main, aux at 7, pick, both at the code.
        Returns (pick, gain, report) where report holds the R1/R2 figures, with the headroom
        of the given kinds of HEADROOM_DEVICES; the three sweeps' tables stay in self.sweeps."""
        checks = dict(vdd=self.vdd)
        main = self.sweep("sweep_main", tsel=1, code=0, kinds=kinds, probes=probes)
        aux = self.sweep("sweep_aux", tsel=2, code=7, kinds=kinds, probes=probes)
        pick = trim.pick_code(main, aux, **checks)
        both = self.sweep("sweep_both", tsel=3, code=pick.code, kinds=kinds, probes=probes)
        gain = trim.gain_at_code(both, pick.b3, code=pick.code, **checks)
        report = {
            "vcm_move_mv": 1e3 * max(pick.main.vcm_move, pick.aux.vcm_move, gain.both.vcm_move),
            # With the auxiliary pair swept alone, the load nodes must stay below VDD: were the
            # bleeds on there, they would carry all of R_L's current and push OP/ON to the rail.
            "aux_load_margin_v": load_margin(self.vdd, aux),
        }
        for kind in kinds:
            # A pair that carries no current in a sweep (the main pair in the aux sweep, the
            # auxiliary pair in the main sweep) has no Vdsat to speak of there.
            # The bleeds are judged in the main sweep, whose ends lift the load nodes highest.
            # In the both sweep the auxiliary tails pull them lower.
            tables = {"pair": [main, both], "aux": [aux, both],
                      "bleed": [main]}.get(kind, [main, aux, both])
            report[f"headroom_{kind}_v"] = headroom(kind, tables)
        self.sweeps = {"main": main, "aux": aux, "both": both}
        return pick, gain, report

    def composite(self, code, kinds=SCHEMATIC_KINDS):
        """The TSEL=11 sweep at a code, as the composite-null rule takes it."""
        return self.sweep(f"sweep_both{code}", tsel=3, code=code, kinds=kinds)

    def rule(self, pick, kinds=SCHEMATIC_KINDS, made=None):
        """The composite-null rule (trim.rule_code) after trim(): trim()'s sweep at the trimmed
        code and the sweeps in made ({code: table}) are taken as they are, and any other code
        the rule asks for is swept here."""
        if not hasattr(self, "sweeps"):
            raise BenchError("the rule needs trim()'s sweeps: run trim() first")
        made = {**(made or {}), pick.code: self.sweeps["both"]}

        def composite(code):
            if code not in made:
                made[code] = self.composite(code, kinds)
            return made[code]

        result = trim.rule_code(pick, composite, vdd=self.vdd)
        self.rule_sweeps = made
        return result


def load_margin(vdd, table):
    """VDD less the highest load node (columns op and on) over a sweep."""
    try:
        highest = max(float(np.max(table["op"])), float(np.max(table["on"])))
    except (KeyError, ValueError) as exc:
        raise BenchError(f"no load node levels in the sweep: {exc}") from exc
    if not (math.isfinite(highest) and math.isfinite(vdd)):
        raise BenchError(f"load node level {highest!r} or supply {vdd!r} is not finite")
    return vdd - highest


def headroom(kind, tables):
    """Least Vds - Vdsat over the sweeps of every device of one kind (columns hd_KIND0, ...);
    a sweep may hold only some of them (the auxiliary segments its code enables)."""
    columns = [np.asarray(t[c], dtype=float) for t in tables for c in t
               if c.startswith(f"hd_{kind}")]
    if not columns or any(c.size == 0 for c in columns):
        raise BenchError(f"no headroom columns for {kind}")
    # Check every point first: min() would pass a NaN by, or stop on it, by its order.
    if not all(np.all(np.isfinite(c)) for c in columns):
        raise BenchError(f"headroom of {kind} holds a value that is not finite")
    return min(float(np.min(c)) for c in columns)


def check_pins(name, v_rf, emf):
    """v_rf, the differential peak at the RF pins, if it is about the EMF a side.

    The pins see about half the differential EMF (2 emf) across the 100 ohm termination, less the
    input capacitance's share: a reading far from that means the tone did not reach the mixer.
    """
    if not 0.5 * emf < v_rf < 1.5 * emf:
        raise BenchError(f"{name}: RF at the pins is {v_rf:.4g} V peak, not about {emf:.4g} V: "
                         "the tone did not reach the mixer")
    return v_rf


# One tone at the RF pins, read for CG and, from the same run, the port's own figures
F_RF = 2.440e9
ONE_TONE_START, ONE_TONE_LEN, ONE_TONE_STOP = 15e-9, 25e-9, 40e-9
R_REF = 100.0  # the source's differential resistance, the reference of S11


@dataclass(frozen=True)
class OneTone:
    """A one-tone run's table (time, vif, vrf, irfp, irfn, xp, xn; pin currents flow into the
    pins), the source's peak EMF a side and the start of the window."""

    name: str
    table: dict
    emf: float
    start: float = ONE_TONE_START

    @property
    def time(self):
        return self.table[next(iter(self.table))]

    def phasor(self, column, f):
        return measure.tone(self.time, self.table[column], f, self.start, ONE_TONE_LEN)

    def cg_db(self):
        """CG from the IF tone against the RF tone at the pins, both differential."""
        v_if = abs(self.phasor("vif", F_RF - F_LO))
        v_rf = check_pins(self.name, abs(self.phasor("vrf", F_RF)), self.emf)
        return measure.db20(v_if / v_rf)

    def port(self, f):
        """Pin voltage (differential, as v_p with v_n = 0) and pin currents at f."""
        return (self.phasor("vrf", f), 0.0, self.phasor("irfp", f), self.phasor("irfn", f))

    def s11_db(self):
        return measure.db20(measure.reflection(*self.port(F_RF), z0=R_REF))

    def lo_leak_dbm(self):
        return measure.port_power_dbm(*self.port(F_LO))

    def lo_at_if_dbv(self, harmonic):
        return measure.dbv_rms(self.phasor("vif", harmonic * F_LO))

    def if_offset_mv(self):
        return 1e3 * measure.window_mean(self.time, self.table["vif"], self.start, ONE_TONE_LEN)

    def x_min_v(self):
        win = (self.time >= self.start) & (self.time <= self.start + ONE_TONE_LEN)
        return float(min(np.min(self.table["xp"][win]), np.min(self.table["xn"][win])))


def one_tone(runner, name, code, p_avail_dbm, start=ONE_TONE_START):
    """One tone of p_avail_dbm available at F_RF, at code, LO running, read in the window from
    start. The source currents are saved from the RF network's own sources, whose direction runs
    from the pins into the source."""
    a = emf_peak(p_avail_dbm)
    control = "\n".join([
        "save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) i(vsw) i(vt1n)",
        f"tran 1p {start + ONE_TONE_LEN:.4g} 0 {RF_STEP}",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "let irfp = -i(vsw)",
        "let irfn = -i(vt1n)",
        "let xp = v(xdut.xp)",
        "let xn = v(xdut.xn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat vif vrf irfp irfn xp xn",
    ])
    runner.run(name, pins(tm=0, code=code)
               + f"\n.param vsw_v=0 a1={a:.6g} f1={F_RF:.6g} a2=0", control)
    return read_one_tone(runner.dir / f"{name}.dat", name, a, start)


ONE_TONE_COLUMNS = ("vif", "vrf", "irfp", "irfn", "xp", "xn")


def read_one_tone(path, name, emf, start=ONE_TONE_START):
    return OneTone(name, measure.read_table(path, ONE_TONE_COLUMNS), emf, start)


def rf_tones(runner, name, code, a1, a2, f1, f2, f_out, t_start, t_len):
    """Two RF tones (peak EMF a1 at f1 and a2 at f2 a side) at CODE in normal mode: the IF's
    complex amplitudes at each frequency of f_out over [t_start, t_start + t_len)."""
    control = "\n".join([
        "save v(ifp) v(ifn) v(rfp) v(rfn)",
        f"tran 1p {t_start + t_len:.4g} 0 {RF_STEP}",
        "let vif = v(ifp) - v(ifn)",
        "let vrf = v(rfp) - v(rfn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat vif vrf",
    ])
    params = pins(tm=0, code=code) + f"\n.param vsw_v=0 a1={a1:.6g} f1={f1:.6g} a2={a2:.6g} f2={f2:.6g}"
    runner.run(name, params, control)
    t = runner.table(f"{name}.dat")
    time = t[next(iter(t))]

    check_pins(name, abs(measure.tone(time, t["vrf"], f1, t_start, t_len)), a1)
    return tuple(complex(a) for a in measure.tone(time, t["vif"], list(f_out), t_start, t_len))


def emit(figures):
    """Print figures as signoff reads them: one `name = number` a line."""
    for name, value in figures.items():
        if value is None or not math.isfinite(float(value)):
            raise BenchError(f"figure {name} has no finite value: {value!r}")
        print(f"{name} = {float(value):.6g}", flush=True)


def run_bench(name, main):
    """Run a command bench's main(); any failure is a failed bench, printed with its reason."""
    try:
        main()
    except Exception as exc:
        print(f"{name} failed: {exc}", file=sys.stderr)
        sys.exit(1)
