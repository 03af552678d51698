"""Command bench tests"""
import math

import numpy as np
import pytest

from clovane import bench


def test_emf_for_available_power():
    # -25 dBm available from a 100 ohm differential source is 25.1 mV peak EMF a side: a factor
    # of 2 or a lost sqrt would miss by far.
    assert bench.emf_peak(-25.0) == pytest.approx(0.02515, rel=1e-3)
    # 10 dB more power is sqrt(10) more EMF.
    assert bench.emf_peak(-15.0) / bench.emf_peak(-25.0) == pytest.approx(math.sqrt(10), rel=1e-9)


def _table(**cols):
    return {k: np.asarray(v, dtype=float) for k, v in cols.items()}


def test_headroom_takes_the_least_in_either_order():
    a = _table(hd_sink0=[0.30, 0.20, 0.25], hd_sink1=[0.40, 0.35, 0.31])
    b = _table(hd_sink0=[0.50, 0.12, 0.60], hd_sink1=[0.45, 0.44, 0.43])
    assert bench.headroom("sink", [a, b]) == pytest.approx(0.12)
    assert bench.headroom("sink", [b, a]) == pytest.approx(0.12)
    # a device in triode (negative headroom) is the least, not its magnitude
    c = _table(hd_sink0=[0.3, -0.05], hd_sink1=[0.1, 0.2])
    assert bench.headroom("sink", [a, c]) == pytest.approx(-0.05)


def test_headroom_over_sweeps_holding_different_devices():
    # the aux sweep watches all three segments, a both sweep at code 4 only segment 2
    aux = _table(hd_aux0=[0.30, 0.25], hd_aux1=[0.28, 0.26], hd_aux2=[0.27, 0.31])
    both = _table(hd_aux2=[0.22, 0.19])
    assert bench.headroom("aux", [aux, both]) == pytest.approx(0.19)
    assert bench.headroom("aux", [both, aux]) == pytest.approx(0.19)


def test_headroom_without_its_columns_fails():
    with pytest.raises(bench.BenchError):
        bench.headroom("quad", [_table(hd_sink0=[0.3])])


def test_emit_refuses_a_missing_figure(capsys):
    bench.emit({"cg_db": 8.5})
    assert capsys.readouterr().out == "cg_db = 8.5\n"
    with pytest.raises(bench.BenchError):
        bench.emit({"cg_db": float("nan")})
    with pytest.raises(bench.BenchError):
        bench.emit({"cg_db": None})


def test_pins_decode_code_and_select():
    p = bench.pins(tm=1, tsel=2, code=5)
    assert "tm_v=1" in p and "tsel1_v=1" in p and "tsel0_v=0" in p
    assert "code2_v=1" in p and "code1_v=0" in p and "code0_v=1" in p
    with pytest.raises(ValueError):
        bench.pins(code=8)


def test_runner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Runner()


def test_load_margin_takes_the_higher_load_node_in_either_order():
    a = _table(op=[1.60, 1.70, 1.65], on=[1.50, 1.40, 1.45])
    assert bench.load_margin(1.8, a) == pytest.approx(0.10)
    b = _table(op=[1.40, 1.50, 1.45], on=[1.60, 1.72, 1.65])
    assert bench.load_margin(1.8, b) == pytest.approx(0.08)
    # a load node above the rail is a negative margin, not its magnitude
    c = _table(op=[1.85, 1.70], on=[1.50, 1.40])
    assert bench.load_margin(1.8, c) == pytest.approx(-0.05)


def test_load_margin_without_load_nodes_fails():
    with pytest.raises(bench.BenchError):
        bench.load_margin(1.8, _table(op=[1.6, 1.7]))
    with pytest.raises(bench.BenchError):
        bench.load_margin(1.8, _table(op=[], on=[]))
    with pytest.raises(bench.BenchError):
        bench.load_margin(1.8, _table(op=[1.6, float("nan")], on=[1.5, 1.5]))


def test_defines_subckt_finds_the_core_and_nothing_else():
    cells = ("* cells\n.subckt tails S SA0 VSS\n.ends tails\n"
             ".SUBCKT core RFP RFN XP XN\n.ends core\n")
    assert bench.defines_subckt(cells, "core")
    assert bench.defines_subckt(cells, "tails")
    # a name that only starts like core, an instance and a comment are no definition
    other = ".subckt core_ext A B\n.ends\nxcore a b c core\n* .subckt core\n"
    assert not bench.defines_subckt(other, "core")
    assert not bench.defines_subckt("", "core")


def test_schematic_core_refused_when_signoff_supplies_one(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core RFP RFN\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(bench.BenchError):
        bench.Runner(schematic_core=True)
    cells.write_text(".subckt tails S VSS\n.ends tails\n")
    runner = bench.Runner(schematic_core=True)
    assert runner.includes == [bench.CORE_SCHEMATIC]
    assert bench.Runner().includes == []


def test_schematic_core_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError):
        bench.Runner(schematic_core=True)


def test_bench_capacitor_reaches_every_run_and_refuses_nonsense(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.Runner().params == ""
    assert bench.Runner(c_bench=1e-12).params == "\n.param c_bench=1e-12"
    assert "cbench c 0 {c_bench}" in bench.RF_NETWORK
    for bad in (0.0, -1e-12, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            bench.Runner(c_bench=bad)


def test_side_by_side_runs(monkeypatch):
    monkeypatch.delenv("CLOVANE_NGSPICE", raising=False)
    assert bench.side_by_side(4) == 4
    monkeypatch.setenv("CLOVANE_NGSPICE", "2")
    assert bench.side_by_side(4) == 2
    assert bench.side_by_side(1) == 1
    for garbled in ("0", "-1", "two", "1.5"):
        monkeypatch.setenv("CLOVANE_NGSPICE", garbled)
        with pytest.raises(bench.BenchError):
            bench.side_by_side(4)


def waiting_run(own):
    """A run on its own thread that takes a slot: (thread, the slot's name once taken, done)."""
    import threading
    got, done = [], threading.Event()

    def run():
        with bench.ngspice_slot(own) as name:
            got.append(name)
        done.set()

    worker = threading.Thread(target=run)
    worker.start()
    return worker, got, done


def test_shared_slots_bound_the_runs(tmp_path, monkeypatch):
    print("shared slots: the own slot, then each shared one; a third run waits for a release")
    import threading
    monkeypatch.setenv("CLOVANE_SHARED_SLOTS", f"{tmp_path / 'slots'}:1")
    own = threading.Lock()
    with bench.ngspice_slot(own) as first:
        assert first == "own"
        with bench.ngspice_slot(own) as second:
            assert second == "slot0"
            worker, got, done = waiting_run(own)
            assert not done.wait(3 * bench.SLOT_POLL)
            assert got == []
        assert done.wait(10 * bench.SLOT_POLL)
        worker.join()
        assert got == ["slot0"]
    # another process's hold on the shared slot counts too: with the own slot taken, a run
    # waits until that hold is released
    import fcntl
    assert bench.shared_slots() == (tmp_path / "slots", 1)
    with bench.ngspice_slot(own) as first:
        assert first == "own"
        held = open(tmp_path / "slots" / "slot0", "a")
        fcntl.flock(held, fcntl.LOCK_EX)
        worker, got, done = waiting_run(own)
        assert not done.wait(3 * bench.SLOT_POLL)
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()
        assert done.wait(10 * bench.SLOT_POLL)
        worker.join()
        assert got == ["slot0"]


def test_shared_slots_unset_or_garbled(monkeypatch):
    monkeypatch.delenv("CLOVANE_SHARED_SLOTS", raising=False)
    assert bench.shared_slots() is None
    with bench.ngspice_slot() as name:
        assert name == "unshared"
    for garbled in ("/tmp/slots", "/tmp/slots:", ":2", "/tmp/slots:two", "/tmp/slots:-1"):
        monkeypatch.setenv("CLOVANE_SHARED_SLOTS", garbled)
        with pytest.raises(bench.BenchError):
            bench.shared_slots()


def test_bleed_margin_is_the_least_of_either_bleed():
    # the main sweep's ends: OP high at one end, ON at the other
    print("bleed margin: least of the two bleeds, in either order")
    a = _table(hd_bleed0=[0.099, 0.27, 0.45], hd_bleed1=[0.45, 0.27, 0.101])
    assert bench.headroom("bleed", [a]) == pytest.approx(0.099)
    b = _table(hd_bleed0=[0.45, 0.27, 0.101], hd_bleed1=[0.099, 0.27, 0.45])
    assert bench.headroom("bleed", [b]) == pytest.approx(0.099)
    # a bleed in triode is a negative margin, not its magnitude
    c = _table(hd_bleed0=[-0.02, 0.3], hd_bleed1=[0.3, 0.01])
    assert bench.headroom("bleed", [c]) == pytest.approx(-0.02)


def test_bleed_margin_without_a_finite_value_fails():
    print("bleed margin: missing, empty or NaN columns fail")
    with pytest.raises(bench.BenchError):
        bench.headroom("bleed", [_table(hd_pair0=[0.3, 0.2])])
    with pytest.raises(bench.BenchError):
        bench.headroom("bleed", [_table(hd_bleed0=[], hd_bleed1=[0.2])])
    # NaN ahead of a small value and behind it: neither order may pass
    for column in ([float("nan"), 0.2], [0.2, float("nan")]):
        with pytest.raises(bench.BenchError):
            bench.headroom("bleed", [_table(hd_bleed0=column, hd_bleed1=[0.3, 0.3])])


class DeckRunner(bench.Runner):
    """A Runner that keeps each sweep's control block and writes a flat table in its place."""

    def __init__(self, folder):
        self.dir = folder
        self.vdd = 1.8
        self.includes = []
        self.params = ""
        self.controls = {}

    def run(self, name, params, control, open_lo=None):
        self.controls[name] = control
        columns = control.split("wrdata ")[1].split()[1:]
        rows = [" ".join(["0"] * (len(columns) + 1))] * bench.N_SWEEP
        (self.dir / f"{name}.dat").write_text(" ".join(["v-sweep"] + columns) + "\n"
                                              + "\n".join(rows) + "\n")


def test_sweep_probes_the_bleeds_as_pfets_with_the_main_tail_only(tmp_path):
    print("sweep: bleed probes on the PFET model in the main sweep, none in the aux sweep")
    runner = DeckRunner(tmp_path)
    main = runner.sweep("main", tsel=1, code=0, kinds=("bleed",))
    assert {"hd_bleed0", "hd_bleed1"} <= set(main)
    control = runner.controls["main"]
    probe = "@m.xdut.xload.xmbpa.msky130_fd_pr__pfet_01v8"
    # taken as ngspice gives them, without a magnitude
    assert f"let hd_bleed0 = {probe}[vds] - {probe}[vdsat]" in control
    assert "abs(" not in control
    aux = runner.sweep("aux", tsel=2, code=7, kinds=("bleed",))
    assert not any(c.startswith("hd_bleed") for c in aux)


def _levels(text):
    return {l.split()[1]: float(l.split()[3]) for l in text.splitlines()}


def test_enables_follow_the_gain_mode(monkeypatch):
    print("enables: the mode splits the pair and the bleeds, and sets EN_RB and AUX_HALF")
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    on = dict(en_bias=1, en_main=1, en_bleed=1, en_load=1, lo_run=1)
    nominal = _levels(bench.enables(1.8, **on))
    assert [nominal[n] for n in ("en_main_a", "en_main_b", "en_bleed_a", "en_bleed_b",
                                 "en_rb", "aux_half")] == [1.8, 1.8, 1.8, 1.8, 1.8, 0]
    low_power = _levels(bench.enables(1.8, mode=1, **on))
    assert [low_power[n] for n in ("en_main_a", "en_main_b", "en_bleed_a", "en_bleed_b",
                                   "en_rb", "aux_half")] == [1.8, 0, 1.8, 0, 0, 1.8]
    low_gain = _levels(bench.enables(1.8, mode=2, **on))
    assert [low_gain[n] for n in ("en_main_a", "en_main_b", "en_bleed_a", "en_bleed_b", "en_rb",
                                  "aux_half")] == [1.8, 0, 0, 0, 1.8, 1.8]
    assert _levels(bench.enables(1.8, mode=3, **on)) == nominal
    # the mode comes from signoff's at = {mode = N} when not given
    monkeypatch.setenv("SIGNOFF_MODE", "1.0")
    assert _levels(bench.enables(1.8, **on)) == low_power
    assert bench.bleed_sources() == ["vb_en_bleed_a"]
    assert bench.bleed_sources(0) == ["vb_en_bleed_a", "vb_en_bleed_b"]
    assert bench.bleed_sources(2) == []
    # bleeds off: the keepers in their place, in every mode
    assert bench.bleed_levels(1.8, 0, 0) == ["alter @vb_en_bleed_a[dc] = 0",
                                             "alter @vb_en_bleed_b[dc] = 0",
                                             "alter @vb_en_keep[dc] = 1.8"]
    assert bench.bleed_levels(1.8, 1, 2) == ["alter @vb_en_keep[dc] = 0"]
    assert bench.bleed_levels(1.8, 1, 1) == ["alter @vb_en_bleed_a[dc] = 1.8",
                                             "alter @vb_en_keep[dc] = 0"]
    # power-down: nothing on, whatever the mode
    assert set(_levels(bench.enables(1.8, mode=1)).values()) - {0.0} == {1.8}  # TGB only
    assert _levels(bench.enables(1.8, mode=1))["tgb"] == 1.8


def test_gain_mode_unset_or_garbled(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    assert bench.bench_mode() == 0
    assert [bench.main_halves(m) for m in (0, 1, 2, 3)] == [2, 1, 1, 2]
    for garbled in ("1.5", "x", "4", "-1", "nan"):
        monkeypatch.setenv("SIGNOFF_MODE", garbled)
        with pytest.raises(bench.BenchError):
            bench.bench_mode()
