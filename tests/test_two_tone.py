"""Two-tone bench tests."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import two_tone  # noqa: E402
from clovane.bench import BenchError  # noqa: E402


@pytest.mark.parametrize("temp, start", [(27, 100e-9), ("85", 100e-9), (0, 100e-9),
                                         (-40, 150e-9), ("-40", 150e-9), (-0.5, 150e-9)])
def test_window_opens_later_below_zero(temp, start):
    print(f"window at {temp} C from {two_tone.window_start(temp) * 1e9:.0f} ns")
    assert two_tone.window_start(temp) == pytest.approx(start)


@pytest.mark.parametrize("temp", ["", "cold", "nan", None, float("inf")])
def test_window_refuses_a_garbled_temperature(temp):
    with pytest.raises(BenchError):
        two_tone.window_start(temp)

