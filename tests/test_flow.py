"""Flow bench tests"""
import shutil
import sys
from pathlib import Path

import pytest

from clovane.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"
SLOW = (CASE / "sta_slow.rpt").read_text()
FAST = (CASE / "sta_fast.rpt").read_text()
ROUTE = (CASE / flow.ROUTE_LOG).read_text()


def report(corner, setup, hold):
    """A timing report with the given slacks, one output each."""
    lines = [f"corner {corner}", "liberty kit.lib", "Found 0 unannotated drivers.",
             "Found 0 partially unannotated drivers.", f"endpoints {len(setup)}"]
    lines += [f"setup OUT{i} {value}" for i, value in enumerate(setup)]
    lines += [f"hold OUT{i} {value}" for i, value in enumerate(hold)]
    return "\n".join(lines) + "\n"


def test_known_run():
    # EN_AUX[1] is the slowest output at the slow corner, EN_AUX[0] at the fast one; EN_BLEED
    # holds least at both
    assert flow.figures(CASE) == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(3.771373, abs=1e-6),
        "hold_slack_slow_ns": pytest.approx(1.044744, abs=1e-6),
        "setup_slack_fast_ns": pytest.approx(5.239779, abs=1e-6),
        "hold_slack_fast_ns": pytest.approx(0.385957, abs=1e-6),
    }


def test_worst_slack_in_either_order():
    for setup, hold in (([0.5, -0.2], [0.3, 0.1]), ([-0.2, 0.5], [0.1, 0.3])):
        assert flow.slacks(report("slow", setup, hold), "slow") == {
            "setup": pytest.approx(-0.2), "hold": pytest.approx(0.1)}


def test_slacks_of_the_other_corner_fail():
    with pytest.raises(BenchError, match="slow"):
        flow.slacks(FAST, "slow")


@pytest.mark.parametrize("line", [
    "Found 0 unannotated drivers.",
    "Found 0 partially unannotated drivers.",
    "endpoints 11",
    "setup EN_AUX[1] 3.771373",
    "hold EN_BLEED 1.044744",
])
def test_missing_section_fails(line):
    assert line in SLOW.splitlines()
    with pytest.raises(BenchError):
        flow.slacks(SLOW.replace(line + "\n", ""), "slow")


def test_unannotated_driver_fails():
    with pytest.raises(BenchError, match="unannotated"):
        flow.slacks(SLOW.replace("Found 0 unannotated", "Found 2 unannotated"), "slow")


@pytest.mark.parametrize("value", ["3.8x", "nan", "INF", "1e+30", "-inf", ""])
def test_garbled_slack_fails(value):
    text = SLOW.replace("setup EN_AUX[1] 3.771373", f"setup EN_AUX[1] {value}")
    with pytest.raises(BenchError):
        flow.slacks(text, "slow")


def test_slack_given_twice_fails():
    text = SLOW.replace("setup TG 3.898955\n", "setup TG 3.898955\nsetup TG 9.0\n")
    with pytest.raises(BenchError, match="twice"):
        flow.slacks(text, "slow")


def test_route_count_is_the_last_iteration():
    assert flow.route_violations(ROUTE) == 0
    iterations = "".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in (41, 3, 7))
    assert flow.route_violations(iterations) == 7


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ROUTE.replace("Number of violations = 0.", "Number of violations = x."),
    ROUTE.replace("Number of violations = 0.", "Number of violations = -1."),
])
def test_missing_or_garbled_route_count_fails(text):
    with pytest.raises(BenchError):
        flow.route_violations(text)


def test_missing_report_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "sta_fast.rpt").unlink()
    with pytest.raises(BenchError, match="sta_fast"):
        flow.figures(tmp_path / "run")
