"""Mode-change bench tests."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mode_change  # noqa: E402
from clovane.bench import BenchError  # noqa: E402


def _tone(levels, tau, t_stop):
    """A 40 MHz tone whose amplitude moves from each level to the next with time constant tau
    at every step time."""
    time = np.arange(0.0, t_stop, 5e-12)
    amp = np.full_like(time, levels[0])
    for t, before, after in zip(mode_change.step_times(), levels, levels[1:]):
        on = time >= t
        amp[on] = after + (before - after) * np.exp(-(time[on] - t) / tau)
    return time, amp * np.cos(2 * math.pi * mode_change.F_IF * time)


def test_settled_steps_read_near_zero_and_a_slow_one_reads_its_error():
    print("mode change: a 5 ns settle reads 0 dB; a 60 ns one reads its own error, either way")
    t_stop = mode_change.step_times()[-1] + 160e-9
    time, vif = _tone([10e-3, 5e-3, 2e-3, 10e-3], 5e-9, t_stop)
    errors = mode_change.settle_errors(time, vif)
    assert [e for _, _, e in errors] == pytest.approx([0, 0, 0], abs=1e-3)
    assert [late for _, late, _ in errors] == pytest.approx([5e-3, 2e-3, 10e-3], rel=1e-3)
    # falling (10 to 5 mV) and rising (2 to 10 mV) steps: both errors positive and near the
    # exponential's own, a factor of 2 in tau would miss by far
    time, vif = _tone([10e-3, 5e-3, 2e-3, 10e-3], 60e-9, t_stop)
    errors = mode_change.settle_errors(time, vif)
    assert all(e > 0 for _, _, e in errors)
    # the amplitude averaged over each 25 ns window, analytically
    def mean_amp(before, after, t0, t1, tau=60e-9):
        return after + (before - after) * tau * (math.exp(-t0 / tau) - math.exp(-t1 / tau)) / (t1 - t0)
    for (early, late, err), (b, a) in zip(errors, [(10e-3, 5e-3), (5e-3, 2e-3), (2e-3, 10e-3)]):
        want = abs(20 * math.log10(mean_amp(b, a, 100e-9, 125e-9) / mean_amp(b, a, 125e-9, 150e-9)))
        assert err == pytest.approx(want, rel=0.05)


def test_a_missing_tone_or_a_short_run_fails():
    t_stop = mode_change.step_times()[-1] + 160e-9
    time = np.arange(0.0, t_stop, 5e-12)
    with pytest.raises(BenchError):
        mode_change.settle_errors(time, np.zeros_like(time))
    time, vif = _tone([10e-3, 5e-3, 2e-3, 10e-3], 5e-9, mode_change.step_times()[-1] + 120e-9)
    with pytest.raises(Exception):
        mode_change.settle_errors(time, vif)


def test_pin_sources_step_mode_and_code_together():
    print("mode change: MODE and CODE pins step together, each mode with its own code")
    lines = mode_change.pin_sources(1.8, (0, 1, 2, 0), {0: 4, 1: 3, 2: 5})
    pins = {l.split()[0]: l for l in lines}
    assert set(pins) == {"vmode1", "vmode0", "vcode2", "vcode1", "vcode0"}
    t1, t2, t3 = mode_change.step_times()
    # mode0 is high in mode 01 alone: low, high after step 1, low after step 2
    values = [float(v) for v in pins["vmode0"].split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert any(abs(t - (t1 + mode_change.EDGE)) < 1e-15 and v == 1.8 for t, v in points)
    assert any(abs(t - (t2 + mode_change.EDGE)) < 1e-15 and v == 0.0 for t, v in points)
    assert points[-1][1] == 0.0
    # code 4 -> 3 -> 5 -> 4: code0 low, high, high, low
    values = [float(v) for v in pins["vcode0"].split("pwl(")[1].rstrip(")").split()]
    assert values[1::2] == [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0]
