"""Control logic bench tests"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from clovane.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CLEAN = """logic: 1024 pin combinations checked
logic: 262144 reset vectors with unknown inputs checked
failures = 3
vectors = 1024
reset_unknowns = 7
reset_vectors = 262144
logic: done
"""


def bench(folder, *args, env=None):
    """Run the bench from the project's root as signoff does; return (exit code, stdout)."""
    proc = subprocess.run([sys.executable, "benches/logic.py", str(folder), *args], cwd=ROOT,
                          env=env or {**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)
    print(proc.stdout, proc.stderr)
    return proc.returncode, proc.stdout


def figures(stdout):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in stdout.splitlines() if " = " in line)}


def test_parse_reads_each_count():
    assert logic.parse(CLEAN) == {"failures": 3, "vectors": 1024, "reset_unknowns": 7,
                                  "reset_vectors": 262144}


@pytest.mark.parametrize("name", logic.FIGURES)
def test_parse_refuses_a_missing_count(name):
    text = "\n".join(l for l in CLEAN.splitlines() if not l.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=name):
        logic.parse(text)


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "1e3", "0 0", "nan"])
def test_parse_refuses_a_garbled_count(value):
    with pytest.raises(BenchError, match="failures"):
        logic.parse(CLEAN.replace("failures = 3", f"failures = {value}"))


def test_parse_refuses_a_count_printed_twice():
    with pytest.raises(BenchError, match="twice"):
        logic.parse(CLEAN.replace("vectors = 1024\n", "vectors = 1024\nvectors = 0\n"))


def test_parse_refuses_a_run_that_stopped_early():
    with pytest.raises(BenchError, match="end"):
        logic.parse(CLEAN.replace("logic: done\n", ""))


def test_clean_decode_passes(tmp_path):
    code, out = bench(tmp_path)
    assert code == 0
    assert figures(out) == {"failures": 0, "vectors": 1024, "reset_unknowns": 0,
                            "reset_vectors": 262144}


def decode_copy(tmp_path, old, new):
    """A copy of the decode with one line changed."""
    text = (ROOT / logic.RTL).read_text()
    assert text.count(old) == 1
    copy = tmp_path / "clovane_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_complement_from_a_pin_is_counted(tmp_path):
    # TGB from TM instead of the gated test mode: wrong whenever TM = 1 while the decode is off
    # (384 of 1024 combinations, 65536 reset vectors), unknown for the 131072 reset vectors whose
    # TM is X or Z.
    rtl = decode_copy(tmp_path, "assign TGB        = ~test;", "assign TGB        = ~TM;")
    code, out = bench(tmp_path / "run", "--rtl", str(rtl))
    assert code == 0
    assert figures(out) == {"failures": 384 + 65536 + 131072, "vectors": 1024,
                            "reset_unknowns": 131072, "reset_vectors": 262144}


def test_spare_mode_runs_as_nominal(tmp_path):
    # Running MODE = 11 as a half mode sets AUX_HALF wrongly in the 64 of 1024 combinations that
    # are on with MODE = 11. The reset test still sees every output gated.
    rtl = decode_copy(tmp_path, "assign half    = MODE[1] ^ MODE[0];",
                      "assign half    = MODE[1] | MODE[0];")
    code, out = bench(tmp_path / "run", "--rtl", str(rtl))
    assert code == 0
    assert figures(out) == {"failures": 64, "vectors": 1024, "reset_unknowns": 0,
                            "reset_vectors": 262144}


def test_compile_error_fails_with_no_figure(tmp_path):
    rtl = decode_copy(tmp_path, "assign TGB        = ~test;", "assign TGB        = ~test")
    code, out = bench(tmp_path / "run", "--rtl", str(rtl))
    assert code != 0
    assert figures(out) == {}


def test_missing_simulator_fails_with_no_figure(tmp_path):
    code, out = bench(tmp_path, env={"PATH": str(tmp_path), "PYTHONPATH": str(ROOT)})
    assert code != 0
    assert figures(out) == {}
