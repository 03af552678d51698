"""Tests of the finger merge"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge_fingers"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def params(words):
    return dict(w.split("=") for w in words[6:])


def test_known_answer():
    text, fingers, count, dropped = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert (fingers, count, dropped) == (6, 3, 1)
    devs = devices(text)
    first = devs[0]
    assert first[1:6] == ["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    p = params(first)
    # three fingers D G S at L 0.15: the continuation line's finger counts
    assert (p["m"], p["mult"]) == ("3", "3")
    assert float(p["ad"]) == pytest.approx((0.58 + 1.16 + 0.58) / 3)
    assert float(p["as"]) == pytest.approx((0.58 + 0.58 + 1.16) / 3)
    assert float(p["pd"]) == pytest.approx((4.29 + 8.58 + 4.29) / 3)
    assert (p["w"], p["l"]) == ("4", "0.15")
    # the finger with source and drain the other way round stays apart, as does L 0.25
    assert devs[1][1:4] == ["S", "G", "D"] and params(devs[1])["m"] == "1"
    assert params(devs[2])["l"] == "0.25" and params(devs[2])["m"] == "1"
    # the dummy is gone; wiring capacitors and the subcircuit lines pass
    assert "VSS VSS VSS VSS" not in text
    assert "Cw0 D VSS 1.5e-15" in text and "Cw1 G S 2e-16" in text
    assert ".subckt pair D G S VSS" in text and ".ends pair" in text


def test_device_order_follows_the_first_finger():
    text, *_ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    lines = text.splitlines()
    assert lines.index(".subckt pair D G S VSS") < min(
        i for i, line in enumerate(lines) if line.startswith("XF")) < lines.index("Cw0 D VSS 1.5e-15")


@pytest.mark.parametrize("case, says", [("garbled.spice", "unparsed parameter"),
                                        ("three_nets.spice", "four nets"),
                                        ("no_fet.spice", "no kit FET")])
def test_bad_input_fails(case, says):
    with pytest.raises(merge_fingers.MergeError, match=says):
        merge_fingers.merge((CASES / case).read_text())


def test_already_multiplied_fails():
    text = (CASES / "fingers.spice").read_text().replace("l=0.25", "l=0.25 m=2")
    with pytest.raises(merge_fingers.MergeError, match="already multiplied"):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="merge_fingers"):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"),
                            str(tmp_path / "out.spice")])


def test_written_file_names_its_source(tmp_path):
    out = tmp_path / "out.spice"
    merge_fingers.main(["merge_fingers.py", str(CASES / "fingers.spice"), str(out)])
    head = out.read_text().splitlines()[:2]
    assert head[0] == "* pair: Magic's extraction with parallel fingers merged"
    assert "scripts/merge_fingers.py" in head[1] and "6 fingers" in head[1]


def drain_current(tmp_path, name, netlist):
    """ngspice: drain current of the subcircuit at VD 1.0 V, VG 0.9 V, on the kit's tt models."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / f"{name}.spice").write_text(netlist)
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}", f'.lib "{lib}" tt', f".include {name}.spice",
        "vd d 0 1.0", "vg g 0 0.9", "xp d g 0 0 pair", ".control", "op",
        "print -i(vd)", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    for line in run.stdout.splitlines():
        if line.strip().startswith("-i(vd)"):
            return float(line.split("=")[1])
    raise AssertionError(f"no current in ngspice's output: {run.stdout[-400:]} {run.stderr[-400:]}")


def test_merged_netlist_carries_the_same_current(tmp_path):
    source = (CASES / "fingers.spice").read_text()
    merged, *_ = merge_fingers.merge(source)
    per_finger = drain_current(tmp_path, "fingers", source)
    assert per_finger > 1e-4
    assert drain_current(tmp_path, "merged", merged) == pytest.approx(per_finger, rel=1e-6)
