"""The specification's table (spec/specification.yaml) against the specification's text.

The text is read from the shared specification; every limit, side, unit, condition and
the Monte Carlo count must agree. Mutated copies of the table must be caught.
"""
import copy
import itertools

import pytest
import yaml

from capshare import paths, spec


@pytest.fixture(scope="module")
def text():
    assert paths.SPEC_MD.is_file(), f"the specification's text is missing: {paths.SPEC_MD}"
    return paths.SPEC_MD.read_text()


@pytest.fixture(scope="module")
def table():
    return spec.load()


def test_table_matches_text(text, table):
    assert spec.compare(text, table) == []


def _row(t, rid):
    return next(r for r in t["rows"] if r["id"] == rid)


MUTATIONS = [
    ("gain eased", lambda t: _row(t, "gain")["limit"].update(min=54.0)),
    ("gain side swapped", lambda t: _row(t, "gain").update(limit={"max": 55.0})),
    ("gain unit", lambda t: _row(t, "gain").update(unit="V")),
    ("pm eased", lambda t: _row(t, "phase_margin")["limit"].update(min=59.0)),
    ("settling eased", lambda t: _row(t, "settling")["limit"].update(max=46.0)),
    ("settling step", lambda t: _row(t, "settling").update(step_V=0.4)),
    ("settling accuracy", lambda t: _row(t, "settling").update(accuracy_pct=1.0)),
    ("cm window widened", lambda t: _row(t, "output_cm")["limit"].update(halfwidth=0.041)),
    ("cm window centre", lambda t: _row(t, "output_cm")["limit"].update(centre=0.91)),
    ("cm vod", lambda t: _row(t, "output_cm").update(vod_V=0.7)),
    ("current eased", lambda t: _row(t, "supply_current")["limit"].update(max=401.0)),
    ("current unit", lambda t: _row(t, "supply_current").update(unit="mA")),
    ("sndr eased", lambda t: _row(t, "sndr")["limit"].update(min=71.0)),
    ("sndr band", lambda t: _row(t, "sndr").update(band_kHz=10)),
    ("pm load", lambda t: _row(t, "phase_margin").update(load_pF=2)),
    ("stretch made binding", lambda t: _row(t, "cmrr").update(kind="binding")),
    ("binding made stretch", lambda t: _row(t, "gain").update(kind="stretch")),
    ("psrr freq", lambda t: _row(t, "psrr").update(freq_kHz=10)),
    ("area eased", lambda t: _row(t, "area")["limit"].update(max=0.03)),
    ("row removed", lambda t: t["rows"].remove(_row(t, "psrr"))),
    ("row added", lambda t: t["rows"].append({"id": "extra", "kind": "binding", "title": "slew rate",
                                               "limit": {"min": 1}, "unit": "V/us", "applies_to": []})),
    ("corner dropped", lambda t: t["conditions"]["corners"].remove("fs")),
    ("cold end", lambda t: t["conditions"].update(temperatures_C=[-30, 27, 125])),
    ("hot end", lambda t: t["conditions"].update(temperatures_C=[-40, 27, 126])),
    ("low supply", lambda t: t["conditions"].update(supplies_V=[1.63, 1.8, 1.98])),
    ("high supply", lambda t: t["conditions"].update(supplies_V=[1.62, 1.8, 1.97])),
    ("mc runs", lambda t: t["conditions"]["monte_carlo"].update(runs=39)),
    ("clock", lambda t: t["system"].update(clock_MHz=8.0)),
    ("osr", lambda t: t["system"].update(osr=256)),
    ("cvc amplitude", lambda t: t["stimulus"].update(cvc_sine_fF=40)),
    ("cvc bin", lambda t: t["stimulus"].update(cvc_bin_near_Hz=870)),
    # the structure the text names: planted faults, cells, benches, row bindings
    ("fault mim_spacing_cut dropped", lambda t: t["faults"].pop("mim_spacing_cut")),
    ("fault shield_removed dropped", lambda t: t["faults"].pop("shield_removed")),
    ("fault worst selector dropped", lambda t: t["faults"].pop("worst_selector_best")),
    ("fault ports swapped dropped", lambda t: t["faults"].pop("lvs_ports_swapped")),
    ("fault W past tolerance dropped", lambda t: t["faults"].pop("lvs_w_past_tolerance")),
    ("fault gate changed", lambda t: t["faults"]["cascode_l_cut"].update(gate=["lvs"])),
    ("fault LVS gate dropped", lambda t: t["faults"]["cmfb_sense_short"].update(gate=["output_cm", "gain"])),
    ("fault made the project's", lambda t: t["faults"]["int_cap_opened"].update(source="issue")),
    ("project gate not marked", lambda t: t["faults"]["cmfb_sense_short"].pop("project_gates")),
    ("cell ota_cmfb_bulk dropped", lambda t: t["cells"].pop("ota_cmfb_bulk")),
    ("cell int_cmfb_divider dropped", lambda t: t["cells"].pop("int_cmfb_divider")),
    ("cell mod_cmfb_gatepair dropped", lambda t: t["cells"].pop("mod_cmfb_gatepair")),
    ("cell cvc_mod_capshare dropped", lambda t: t["cells"].pop("cvc_mod_capshare")),
    ("cell tsense_dvgs dropped", lambda t: t["cells"].pop("tsense_dvgs")),
    ("bench bulk junction current dropped", lambda t: t["benches"].pop("ota_bulk_junction_current")),
    ("bench trnoise dropped", lambda t: t["benches"].pop("noise_trnoise")),
    ("bench of the settling row dropped", lambda t: t["benches"].pop("int_settling")),
    ("gain unbound from variant (c)", lambda t: _row(t, "gain")["applies_to"].remove("ota_cmfb_bulk")),
    ("settling unbound from variant (a)", lambda t: _row(t, "settling")["applies_to"].remove("int_cmfb_divider")),
    ("psrr unbound from variant (b)", lambda t: _row(t, "psrr")["applies_to"].remove("ota_cmfb_gatepair")),
]


@pytest.mark.parametrize("name,mutate", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_mutated_table_is_caught(text, table, name, mutate):
    t = copy.deepcopy(table)
    mutate(t)
    assert spec.compare(text, t), f"mutation '{name}' was not caught"


STRUCTURE_GARBLES = [
    ("a variant dropped from item 1", "(a) resistive divider with source-follower buffers and an error amplifier, ", ""),
    ("a planted patch unparsed", "  - a MiM spacing cut (DRC);", "  - a MiM spacing cut [DRC]"),
    ("an unknown gate", "(layout check);", "(visual check);"),
    ("the integrator binding reworded", "as an SC integrator", "as an OTA"),
    ("the LVS duty reworded", "LVS alone must fail each", "LVS must fail each"),
    ("the bulk junction bench reworded", "Bench (c) measures the bulk junction current", "Bench (c) is done"),
]


@pytest.mark.parametrize("name,old,new", STRUCTURE_GARBLES, ids=[g[0] for g in STRUCTURE_GARBLES])
def test_garbled_structure_fails(text, table, name, old, new):
    assert old in text, f"the specification no longer reads {old!r}"
    with pytest.raises(spec.SpecError):
        spec.compare(text.replace(old, new), table)


def test_garbled_text_fails(text, table):
    garbled = text.replace("2. Binding rows for each variant", "2. Rows for each variant")
    with pytest.raises(spec.SpecError):
        spec.compare(garbled, table)
    with pytest.raises(spec.SpecError):
        spec.parse_text(text.replace(">= 55 dB", ">= fifty-five dB"))
    with pytest.raises(spec.SpecError):
        spec.parse_text("")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spec.SpecError):
        spec.load(tmp_path / "nope.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("rows: [\n")
    with pytest.raises(yaml.YAMLError):
        spec.load(bad)
    partial = tmp_path / "partial.yaml"
    partial.write_text("rows: []\n")
    with pytest.raises(spec.SpecError):
        spec.load(partial)


def test_ci_subset(table):
    """CI runs typical plus at least two extreme corners, all inside the full grid, and a
    short fixed-seed Monte Carlo on a mismatch section."""
    cond = table["conditions"]
    ci = table["ci"]["conditions"]
    grid = set(itertools.product(cond["corners"], cond["temperatures_C"], cond["supplies_V"]))
    keys = [(c["corner"], c["temp_C"], c["vdd_V"]) for c in ci]
    assert all(k in grid for k in keys)
    nom = cond["nominal"]
    assert (nom["corner"], nom["temp_C"], nom["vdd_V"]) in keys
    t_ext = (min(cond["temperatures_C"]), max(cond["temperatures_C"]))
    v_ext = (min(cond["supplies_V"]), max(cond["supplies_V"]))
    extremes = [k for k in keys if k[0] != "tt" and k[1] in t_ext and k[2] in v_ext]
    assert len(extremes) >= 2
    mc, cimc = cond["monte_carlo"], table["ci"]["monte_carlo"]
    assert 0 < cimc["runs"] < mc["runs"]
    assert isinstance(mc["seed"], int) and cimc["seed"] == mc["seed"]
    assert mc["section"].endswith("_mm") and cimc["section"].endswith("_mm")


def test_every_row_has_cells_and_every_cell_is_named(table):
    for r in table["rows"]:
        assert r["applies_to"], r["id"]
        for c in r["applies_to"]:
            assert c in table["cells"], (r["id"], c)
