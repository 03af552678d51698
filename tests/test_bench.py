"""Tests of the measurements the command benches make themselves (clovane/bench.py)."""
import math

import numpy as np
import pytest

from clovane import bench


def test_emf_for_available_power():
    # -25 dBm available from a 100 ohm differential source is 25.1 mV peak EMF a side
    # (architecture, two-tone definition): a factor of 2 or a lost sqrt would miss by far.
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
