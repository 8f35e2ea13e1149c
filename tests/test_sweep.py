"""gm/ID sweep tables: sanity of the project's own ngspice sweeps and failure on bad input.

The module runs the sweep of three corner sections (tt, sf, fs) once, one ngspice process
each, into a temporary folder.
"""
import json
import os

import numpy as np
import pytest

from capshare import ngspice, sweep


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    for c in ("tt", "sf", "fs"):
        sweep.run_corner(c, out)
    idx = sweep.write_index(out)
    return out, idx


def _falling_branch(tab, t, i, k):
    """From the last |VGS| at which gm/ID is still at or above 14 /V to the end of the sweep."""
    idv, gm = tab[f"{t}_id"][k, i], tab[f"{t}_gm"][k, i]
    g = gm / idv
    k0 = int(np.where(g >= 14)[0][-1])
    return tab["vgs"][k0:], g[k0:]


def test_gmid_falls_with_vgs_above_peak(tables):
    out, _ = tables
    tab = sweep.load("tt", out)
    k = int(np.argmin(np.abs(tab["vds"] - 0.9)))
    for t in sweep.TYPES:
        for i, L in enumerate(tab[f"{t}_L"]):
            v, g = _falling_branch(tab, t, i, k)
            assert len(v) > 40, (t, L)
            assert np.all(np.diff(g) < 0), f"{t} L={L}: gm/ID does not fall with |VGS|"
            assert g[0] >= 14, (t, L, g[0])
            assert g[-1] < 8, (t, L, g[-1])          # strong inversion at |VGS| = 1.8 V


def test_nfet_density_above_pfet(tables):
    out, _ = tables
    tab = sweep.load("tt", out)
    j = int(np.argmin(np.abs(tab["vgs"] - 1.2)))
    k = int(np.argmin(np.abs(tab["vds"] - 0.9)))
    assert np.allclose(tab["nfet_L"], tab["pfet_L"])
    n = tab["nfet_id"][k, :, j]
    p = tab["pfet_id"][k, :, j]
    assert np.all(n > 1.5 * p), (n, p)


def test_skew_sections_recorded_by_measurement(tables):
    out, idx = tables
    on_disk = json.loads((out / "index.json").read_text())
    assert on_disk == json.loads(json.dumps(idx))
    # The combined library's sf section measures nfet fast / pfet slow, fs the reverse.
    assert on_disk["corners"]["sf"]["measured"] == "nfet fast, pfet slow"
    assert on_disk["corners"]["fs"]["measured"] == "nfet slow, pfet fast"
    assert on_disk["corners"]["tt"]["measured"] == "nfet typical, pfet typical"
    r = on_disk["corners"]
    assert r["sf"]["ref_id_uA"]["nfet"] > r["tt"]["ref_id_uA"]["nfet"] > r["fs"]["ref_id_uA"]["nfet"]
    assert r["fs"]["ref_id_uA"]["pfet"] > r["tt"]["ref_id_uA"]["pfet"] > r["sf"]["ref_id_uA"]["pfet"]


def test_skew_label_just_past_tolerance_both_sides():
    tt = {"nfet": 100.0, "pfet": 100.0}
    assert sweep.skew_label({"nfet": 105.1, "pfet": 94.9}, tt) == "nfet fast, pfet slow"
    assert sweep.skew_label({"nfet": 94.9, "pfet": 105.1}, tt) == "nfet slow, pfet fast"
    assert sweep.skew_label({"nfet": 104.9, "pfet": 95.1}, tt) == "nfet typical, pfet typical"


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.load("tt", tmp_path)
    with pytest.raises(FileNotFoundError):
        sweep.write_index(tmp_path)


def test_garbled_table_raises(tables, tmp_path):
    out, _ = tables
    good = (out / "tt.npz").read_bytes()
    (tmp_path / "tt.npz").write_bytes(good[: len(good) // 3])
    with pytest.raises(ValueError):
        sweep.load("tt", tmp_path)
    (tmp_path / "tt.npz").write_bytes(b"not a table")
    with pytest.raises(ValueError):
        sweep.load("tt", tmp_path)


def test_table_lacking_a_vector_raises(tables, tmp_path):
    out, _ = tables
    tab = sweep.load("tt", out)
    del tab["pfet_gds"]
    np.savez(tmp_path / "tt.npz", **tab)
    with pytest.raises(ValueError, match="pfet_gds"):
        sweep.load("tt", tmp_path)


def test_table_with_nan_or_falling_current_raises(tables, tmp_path):
    out, _ = tables
    tab = sweep.load("tt", out)
    bad = dict(tab)
    bad["nfet_gm"] = tab["nfet_gm"].copy()
    bad["nfet_gm"][0, 0, 50] = np.nan
    np.savez(tmp_path / "tt.npz", **bad)
    with pytest.raises(ValueError, match="non-finite"):
        sweep.load("tt", tmp_path)
    bad = dict(tab)
    bad["pfet_id"] = tab["pfet_id"].copy()
    bad["pfet_id"][0, 0, 100] = bad["pfet_id"][0, 0, 99] * 0.5
    np.savez(tmp_path / "tt.npz", **bad)
    with pytest.raises(ValueError, match="does not rise"):
        sweep.load("tt", tmp_path)


def test_truncated_sweep_output_raises(tables, tmp_path):
    out, _ = tables
    dat = (out / "run" / "tt" / "nfet.dat").read_text().splitlines()
    names = [sweep._vec("nfet", i, q) for i in range(len(sweep.L_VALUES)) for q in sweep.QUANTS]
    (tmp_path / "n.dat").write_text("\n".join(dat[:1] + [dat[1][: len(dat[1]) // 2]]) + "\n")
    with pytest.raises(ValueError):
        sweep._read_dat(tmp_path / "n.dat", names)
    (tmp_path / "h.dat").write_text("\n".join(["x y"] + dat[1:3]) + "\n")
    with pytest.raises(ValueError):
        sweep._read_dat(tmp_path / "h.dat", names)
    with pytest.raises(FileNotFoundError):
        sweep._read_dat(tmp_path / "absent.dat", names)


def test_unknown_section_and_missing_ngspice_fail(tmp_path, monkeypatch):
    with pytest.raises(ngspice.NgspiceError):
        sweep.run_corner("nokit", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        sweep.run_corner("tt", tmp_path)
