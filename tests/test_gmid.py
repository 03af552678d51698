"""gm/ID lookup tests"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))
import gmid  # noqa: E402


def test_table_point_reads_back():
    # nfet_01v8, L = 0.15 um, tt, |Vgs| = 0.80 V: a swept point in moderate inversion.
    t = gmid.table("nfet_01v8", "tt")[0.15]
    i = int(np.argmin(abs(t["vgs"] - 0.80)))
    r = gmid.lookup("nfet_01v8", 0.15, "tt", t["gm_id"][i])
    assert r["vgs"] == pytest.approx(t["vgs"][i], abs=1e-9)
    for name in ("id_w", "ft", "gds_id", "vdsat"):
        assert r[name] == pytest.approx(t[name][i], rel=1e-9)


@pytest.mark.parametrize("device,l_um", [("nfet_01v8", 0.15), ("nfet_01v8_lvt", 0.35),
                                         ("pfet_01v8", 0.5)])
def test_current_density_falls_as_gm_id_rises(device, l_um):
    # Holds on the PMOS too, whose gm/ID has a bump in weak inversion.
    g = np.linspace(4, 16, 61)
    id_w = [gmid.lookup(device, l_um, "tt", x)["id_w"] for x in g]
    vgs = [gmid.lookup(device, l_um, "tt", x)["vgs"] for x in g]
    assert np.all(np.diff(id_w) < 0)
    assert np.all(np.diff(vgs) <= 0)


@pytest.mark.parametrize("gm_id", [0.5, 45.0])
def test_gm_id_outside_the_table_raises(gm_id):
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 0.15, "tt", gm_id)


def test_untabulated_length_and_corner_raise():
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8_lvt", 0.15, "tt", 10)
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", 0.15, "ss", 10)
