"""Noise split tests."""
import math

import numpy as np
import pytest

from clovane import noise

CORE = """* core
.subckt core RFP RFN XP XN SMA SMB SA0 SA1 SA2 LP LN OP ON VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X1 SMA RFN XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 XP RFN SA2 VSS sky130_fd_pr__nfet_01v8
+ w=4 l=0.25
X4 ON LN XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
C5 XP VSS 1f
.ends core
"""

# Two points; per-device densities in V/rtHz, so that powers add: 3^2 + 4^2 = 5^2 and so on.
M1 = "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"
VECTORS = {
    "frequency": [40e6, 80e6],
    "inoise_spectrum": [1.0, 1.0],
    M1: [3.0, 3.0],
    M1 + ".1overf": [2.0, 1.0],
    M1 + ".id": [math.sqrt(5), math.sqrt(8)],
    "onoise_r.xdut.xload.xrla1p.rbody": [math.sqrt(8), math.sqrt(8)],
    "onoise_r.xdut.xload.xrla1p.rbody_thermal": [math.sqrt(8), math.sqrt(8)],
    "onoise_r.xdut.xload.xrla1p.rhead": [math.sqrt(3), math.sqrt(3)],
    "onoise_rsrcp": [math.sqrt(2), math.sqrt(2)],
    "onoise_rsrcp_thermal": [math.sqrt(2), math.sqrt(2)],
    "onoise_rsrcp_1overf": [0.0, 0.0],
    "onoise_spectrum": [math.sqrt(9 + 8 + 3 + 2)] * 2,
}


def raw_text(vectors):
    names = list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{vectors[names[0]][p]:.9e}")
        lines += [f"\t{vectors[n][p]:.9e}" for n in names[1:]]
    return "\n".join(lines) + "\n"


def arrays(vectors):
    return {k: np.asarray(v, dtype=float) for k, v in vectors.items()}


def test_raw_file_reads_back(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(raw_text(VECTORS))
    vectors = noise.read_raw(path)
    assert list(vectors) == list(VECTORS)
    assert vectors[M1 + ".1overf"] == pytest.approx([2.0, 1.0])
    assert vectors["frequency"] == pytest.approx([40e6, 80e6])


def test_raw_file_refuses_garbled_input(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")
    good = raw_text(VECTORS)
    cases = {
        "short": good.rsplit("\n", 3)[0],
        "word": good.replace("3.000000000e+00", "three", 1),
        "nan": good.replace("3.000000000e+00", "nan", 1),
        "count": good.replace("No. Variables: 12", "No. Variables: 13"),
        "values": good.replace("Values:", "Data:"),
        "complex": good.replace("Flags: real", "Flags: complex"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_raw(path)


def test_device_powers_add_and_keep_the_flicker_apart():
    devices = noise.device_noise(arrays(VECTORS))
    assert set(devices) == {"xdut.xcore.x1", "xdut.xload.xrla1p", "rsrcp"}
    total, flicker = devices["xdut.xcore.x1"]
    assert total == pytest.approx([9.0, 9.0]) and flicker == pytest.approx([4.0, 1.0])
    assert devices["xdut.xload.xrla1p"][0] == pytest.approx([11.0, 11.0])
    assert devices["rsrcp"][1] == pytest.approx([0.0, 0.0])


def test_device_powers_refuse_a_missed_device_or_an_unknown_vector():
    lost = dict(VECTORS)
    del lost["onoise_rsrcp"]
    with pytest.raises(noise.NoiseError):
        noise.device_noise(arrays(lost))
    odd = dict(VECTORS, **{"onoise.d.xdut.d1": [0.0, 0.0]})
    with pytest.raises(noise.NoiseError):
        noise.device_noise(arrays(odd))
    plain = {k: VECTORS[k] for k in ("frequency", "inoise_spectrum", "onoise_spectrum")}
    with pytest.raises(noise.NoiseError):
        noise.device_noise(arrays(plain))


def test_core_roles_from_the_nets():
    roles = noise.core_roles("* cells\n" + CORE)
    assert roles == {"x0": "dummy", "x1": "main pair", "x2": "auxiliary units", "x4": "quad"}
    with pytest.raises(noise.NoiseError):
        noise.core_roles(CORE.replace("X1 SMA RFN XN", "X1 OP RFN XN"))
    with pytest.raises(noise.NoiseError):
        noise.core_roles("* nothing\n")
    with pytest.raises(noise.NoiseError):
        noise.core_roles(CORE + CORE)


def test_groups_by_block():
    roles = noise.core_roles(CORE)
    assert noise.group_of("xdut.xcore.x2", roles) == "auxiliary units"
    assert noise.group_of("xdut.xload.xmbp", roles) == "bleeds"
    assert noise.group_of("xdut.xload.xrla1p", roles) == "R_L"
    assert noise.group_of("xdut.xload.xrlb2n", roles) == "R_L"
    assert noise.group_of("xdut.xload.xsbp", roles) == "load switches"
    assert noise.group_of("xdut.xload.xbps", roles) == "load switches"
    assert noise.group_of("xdut.xtails.xmta", roles) == "tails"
    assert noise.group_of("rsrcn", roles) == "source"
    assert noise.group_of("rifd", roles) == "bench"
    with pytest.raises(noise.NoiseError):
        noise.group_of("xdut.xcore.x99", roles)
    with pytest.raises(noise.NoiseError):
        noise.group_of("xdut.xnokit.x1", roles)


def test_group_noise_splits_thermal_from_flicker_at_a_point():
    roles = noise.core_roles(CORE)
    g = noise.group_noise(arrays(VECTORS), roles, point=0)
    assert g["main pair"] == noise.GroupNoise(pytest.approx(5.0), pytest.approx(4.0))
    assert g["R_L"].thermal == pytest.approx(11.0) and g["R_L"].flicker == 0.0
    assert g["source"].thermal == pytest.approx(2.0)
    assert g["quad"] == noise.GroupNoise(0.0, 0.0)
    g1 = noise.group_noise(arrays(VECTORS), roles, point=1)
    assert g1["main pair"].thermal == pytest.approx(8.0)
    assert set(g) == set(noise.GROUPS)
