"""The xschem schematics of ota_cmfb_gatepair, ota_cmfb_bulk and ota_cmfb_divider against the
sizing table, and their headless netlists.

Every check here has a case just past it that must fail (one W changed by 0.001 um, one net
renamed, two ports swapped, a capacitor's W, L or MF changed, a capacitor's plate on the wrong
net) and a removed or garbled input that must fail (missing .sch or .sym, a garbled .sch or
capacitor record, a missing symbol, xschem not on PATH, a kit name that is not on this
machine). Netlists of copies go to pytest's temporary folders, never to build/.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest
import yaml

from capshare import paths, schematic as S

CELL = "ota_cmfb_gatepair"
BULK = "ota_cmfb_bulk"
DIV = "ota_cmfb_divider"
CELLS = (CELL, BULK, DIV)
CASES = paths.ROOT / "tests" / "cases" / "schematic"


def table(cell: str = CELL):
    return S.load_cell(cell)


def copy_cell(dst: Path, cell: str = CELL) -> Path:
    """A copy of the committed .sch and .sym in dst."""
    dst.mkdir(parents=True, exist_ok=True)
    for ext in ("sch", "sym"):
        shutil.copy(S.XSCHEM_DIR / f"{cell}.{ext}", dst / f"{cell}.{ext}")
    return dst


def first_device(cell: str = CELL):
    name, dev = next(iter(table(cell)["devices"].items()))
    return name, dev


def edit_device_attr(sch: Path, name: str, key: str, value: str) -> None:
    """Set `key=value` in the instance block of device `name` in a .sch copy."""
    text = sch.read_text()
    pat = re.compile(r"(\{name=" + re.escape(name) + r"\n(?:[^}]*\n)*?)" + re.escape(key) + r"=[^\n]*\n")
    new, n = pat.subn(lambda m: m.group(1) + f"{key}={value}\n", text, count=1)
    assert n == 1, f"{key} of {name} not found in {sch}"
    sch.write_text(new)


@pytest.fixture(scope="module")
def all_netlists(tmp_path_factory):
    out = {}
    for cell in CELLS:
        d = tmp_path_factory.mktemp("netlists_" + cell)
        out[cell] = {False: S.netlist(cell, lvs=False, out_dir=d), True: S.netlist(cell, lvs=True, out_dir=d)}
    return out


@pytest.fixture(scope="module")
def netlists(all_netlists):
    return all_netlists[CELL]


# ---------------------------------------------------------------- committed files vs the table

@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_and_symbol_agree_with_table(cell):
    assert S.check_schematic(cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_files_are_what_the_table_writes(tmp_path, cell):
    S.write_schematic(cell, out_dir=tmp_path)
    for ext in ("sch", "sym"):
        assert (tmp_path / f"{cell}.{ext}").read_text() == (S.XSCHEM_DIR / f"{cell}.{ext}").read_text(), \
            f"xschem/{cell}.{ext} is not what the sizing table writes: run python -m capshare schematic --cell {cell} --write"


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_saved_by_xschem_still_agrees(tmp_path, cell):
    """Loaded and saved again by xschem (as an edit in its window would), the schematic
    still parses and agrees with the table."""
    saved = tmp_path / "saved.sch"
    rc, out = S._run_xschem(["--tcl", "set undo_type memory", "--command",
                             f"xschem saveas {saved} schematic", str(S.XSCHEM_DIR / f"{cell}.sch")], tmp_path)
    assert rc == 0 and saved.is_file(), out
    assert S.compare_sch(S.parse_sch(saved), table(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_in_table_port_order(cell):
    sym = S.parse_sym(S.XSCHEM_DIR / f"{cell}.sym")
    assert [n for n, _ in sym["pins"]] == table(cell)["ports"]
    dirs = dict(sym["pins"])
    assert dirs["OUTP"] == dirs["OUTN"] == "out"
    assert dirs["INP"] == dirs["INN"] == dirs["VCM"] == dirs["IBIAS"] == "in"
    assert dirs["VDD"] == dirs["VSS"] == "inout"


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_attribute_and_net_as_table(cell):
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{cell}.sch")
    t = table(cell)["devices"]
    assert set(parsed["devices"]) == set(t)
    caps = res = 0
    for name, dev in t.items():
        s = parsed["devices"][name]
        assert float(s["W"]) == pytest.approx(dev["w"], rel=1e-12)
        assert float(s["L"]) == pytest.approx(dev["l"], rel=1e-12)
        assert "sky130_fd_pr__" + s["model"] == dev["model"]
        assert s["symbol"] == S.KIT_MODELS[dev["model"]]
        if dev["model"] == "sky130_fd_pr__cap_mim_m3_1":
            caps += 1
            assert int(s["MF"]) == dev["m"] and s["nf"] is None and s["mult"] is None
            assert [s["c0"], s["c1"]] == [dev["c0"], dev["c1"]]
        elif dev["model"] == "sky130_fd_pr__res_high_po":
            res += 1
            assert int(s["mult"]) == dev["m"] and s["nf"] is None and s["MF"] is None
            assert [s["r0"], s["r1"], s["b"]] == [dev["r0"], dev["r1"], dev["b"]]
        else:
            assert int(s["nf"]) == dev["nf"] and int(s["mult"]) == dev["m"] and s["MF"] is None
            assert [s[k] for k in "dgsb"] == [dev[k] for k in "dgsb"]
    assert caps == {CELL: 0, DIV: 4}.get(cell, 2)    # the divider's Miller and bypass capacitors
    assert res == (2 if cell == DIV else 0)
    assert parsed["others"] == []  # no element other than kit devices, labels and ports


# ---------------------------------------------------------------- just-past cases on the table side

@pytest.mark.parametrize("field,delta", [("w", 0.001), ("w", -0.001), ("l", 0.001), ("l", -0.001), ("nf", 1), ("m", 1)])
def test_table_copy_with_one_value_changed_fails(tmp_path, field, delta):
    data = yaml.safe_load(paths.SIZING.read_text())
    name = sorted(data["cells"][CELL]["devices"])[3]
    data["cells"][CELL]["devices"][name][field] += delta
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    bad = S.check_schematic(CELL, sizing_path=copy)
    assert len(bad) == 1 and bad[0].startswith(name + ":"), bad


def test_table_copy_rewritten_unchanged_passes(tmp_path):
    # the same numbers dumped again (float formatting may differ) must not fail
    data = yaml.safe_load(paths.SIZING.read_text())
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=True, default_flow_style=True))
    assert S.check_schematic(CELL, sizing_path=copy) == []


def test_table_copy_with_one_net_renamed_fails(tmp_path):
    data = yaml.safe_load(paths.SIZING.read_text())
    name = "M12" if "M12" in data["cells"][CELL]["devices"] else sorted(data["cells"][CELL]["devices"])[0]
    data["cells"][CELL]["devices"][name]["g"] = data["cells"][CELL]["devices"][name]["g"] + "X"
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    bad = S.check_schematic(CELL, sizing_path=copy)
    assert bad == [f"{name}.g: net {data['cells'][CELL]['devices'][name]['g'][:-1]}, "
                   f"table {data['cells'][CELL]['devices'][name]['g']}"]


def test_table_copy_with_two_ports_swapped_fails(tmp_path):
    data = yaml.safe_load(paths.SIZING.read_text())
    ports = data["cells"][CELL]["ports"]
    ports[4], ports[5] = ports[5], ports[4]
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    bad = S.check_schematic(CELL, sizing_path=copy)
    assert len(bad) == 1 and bad[0].startswith("symbol pins"), bad


# ---------------------------------------------------------------- just-past cases on the schematic side

def test_sch_copy_with_one_w_changed_fails(tmp_path):
    d = copy_cell(tmp_path)
    name, dev = first_device()
    edit_device_attr(d / f"{CELL}.sch", name, "W", S.fmt_num(round(dev["w"] + 0.001, 6)))
    bad = S.check_schematic(CELL, sch_dir=d)
    assert len(bad) == 1 and bad[0].startswith(f"{name}: W="), bad


def test_sch_copy_with_one_label_renamed_fails(tmp_path):
    d = copy_cell(tmp_path)
    sch = d / f"{CELL}.sch"
    text = sch.read_text()
    # the first gate label of the first device column, renamed
    m = re.search(r"(C \{lab_pin\.sym\} \S+ \S+ 0 0 \{name=l\d+ sig_type=std_logic lab=)(\w+)\}", text)
    sch.write_text(text[:m.start(2)] + m.group(2) + "_X" + text[m.end(2):])
    bad = S.check_schematic(CELL, sch_dir=d)
    assert len(bad) == 1 and ".g: net " in bad[0] and "_X" in bad[0], bad


def test_sch_copy_with_a_terminal_unlabelled_fails(tmp_path):
    d = copy_cell(tmp_path)
    sch = d / f"{CELL}.sch"
    lines = sch.read_text().splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if ln.startswith("C {lab_pin.sym}"))
    del lines[k]
    sch.write_text("".join(lines))
    bad = S.check_schematic(CELL, sch_dir=d)
    assert len(bad) == 1 and "net None" in bad[0], bad


def test_sch_copy_with_an_ideal_source_fails(tmp_path):
    d = copy_cell(tmp_path)
    sch = d / f"{CELL}.sch"
    sch.write_text(sch.read_text() + "C {vsource.sym} -600 0 0 0 {name=V1 value=0.9}\n")
    bad = S.check_schematic(CELL, sch_dir=d)
    assert len(bad) == 1 and "vsource.sym" in bad[0], bad


def test_sym_copy_with_two_pins_swapped_fails(tmp_path):
    d = copy_cell(tmp_path)
    sym = d / f"{CELL}.sym"
    lines = sym.read_text().splitlines(keepends=True)
    pins = [i for i, ln in enumerate(lines) if ln.startswith("B 5 ")]
    lines[pins[4]], lines[pins[5]] = lines[pins[5]], lines[pins[4]]
    sym.write_text("".join(lines))
    bad = S.check_schematic(CELL, sch_dir=d)
    assert len(bad) == 1 and bad[0].startswith("symbol pins"), bad
    with pytest.raises(S.SchematicError, match="differ from the table's order"):
        S.netlist(CELL, lvs=True, sch_dir=d, out_dir=tmp_path / "out")


# ---------------------------------------------------------------- removed or garbled inputs

def test_missing_sch_fails(tmp_path):
    d = copy_cell(tmp_path)
    (d / f"{CELL}.sch").unlink()
    with pytest.raises(S.SchematicError, match="not found"):
        S.check_schematic(CELL, sch_dir=d)
    with pytest.raises(S.SchematicError, match="not found"):
        S.netlist(CELL, sch_dir=d, out_dir=tmp_path / "out")


def test_missing_sym_fails(tmp_path):
    d = copy_cell(tmp_path)
    (d / f"{CELL}.sym").unlink()
    with pytest.raises(S.SchematicError, match="not found"):
        S.netlist(CELL, lvs=True, sch_dir=d, out_dir=tmp_path / "out")


def test_missing_table_fails(tmp_path):
    with pytest.raises(S.SchematicError, match="not found"):
        S.check_schematic(CELL, sizing_path=tmp_path / "none.yaml")


@pytest.mark.parametrize("how", ["truncated", "garbage", "case_file"])
def test_garbled_sch_fails(tmp_path, how):
    d = copy_cell(tmp_path)
    sch = d / f"{CELL}.sch"
    if how == "truncated":
        sch.write_text(sch.read_text()[: len(sch.read_text()) // 2])
    elif how == "garbage":
        sch.write_text("garbage\n")
    else:
        shutil.copy(CASES / "garbled.sch", sch)
    with pytest.raises(S.SchematicError):
        S.parse_sch(sch)
    for lvs in (False, True):
        with pytest.raises(S.SchematicError):
            S.netlist(CELL, lvs=lvs, sch_dir=d, out_dir=tmp_path / "out")


def test_missing_kit_symbol_fails(tmp_path):
    d = copy_cell(tmp_path)
    sch = d / f"{CELL}.sch"
    sch.write_text(sch.read_text().replace("sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/pfet_01v9.sym", 1))
    with pytest.raises(S.SchematicError, match="exit 10|IS MISSING|Symbol not found"):
        S.netlist(CELL, lvs=True, sch_dir=d, out_dir=tmp_path / "out")


def test_xschem_not_on_path_fails(tmp_path, monkeypatch):
    # the command line writes into the build folder: point it at this test's own one, so
    # that the failing run cannot remove the flow's netlists
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(S.SchematicError, match="xschem not found"):
        S.netlist(CELL, out_dir=tmp_path / "out")
    # the command line also fails (non-zero), after the file checks that need no xschem
    assert S.cli(["--cell", CELL, "--no-svg"]) != 0


def test_kit_not_on_machine_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "PDK", "nokit")
    with pytest.raises(S.SchematicError):
        S.netlist(CELL, lvs=True, out_dir=tmp_path / "out")


def test_cli_fails_on_table_copy_that_disagrees(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    data = yaml.safe_load(paths.SIZING.read_text())
    name = sorted(data["cells"][CELL]["devices"])[0]
    data["cells"][CELL]["devices"][name]["w"] += 0.001
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    assert S.cli(["--cell", CELL, "--sizing", str(copy), "--no-svg"]) == 1


# ---------------------------------------------------------------- how an xschem run is judged

def test_judge_run(tmp_path):
    out = tmp_path / "x.spice"
    out.write_text(".subckt x a\n.ends\n")
    S.judge_run(0, "Sourcing rc init file\n", out, "t")          # clean run passes
    with pytest.raises(S.SchematicError, match="exit 10"):
        S.judge_run(10, "Sourcing rc init file\n", out, "t")     # ERC errors alone fail
    with pytest.raises(S.SchematicError, match="exit 1"):
        S.judge_run(1, "", out, "t")
    with pytest.raises(S.SchematicError, match="IS MISSING"):
        S.judge_run(0, "*  M1 -  nfet_01v9  IS MISSING !!!!\n", out, "t")
    with pytest.raises(S.SchematicError, match="SKIP RECORD"):
        S.judge_run(0, "SKIP RECORD\n", out, "t")
    with pytest.raises(S.SchematicError, match="wrote no"):
        S.judge_run(0, "", tmp_path / "none.spice", "t")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(S.SchematicError, match="wrote no"):
        S.judge_run(0, "", empty, "t")


# ---------------------------------------------------------------- the netlists xschem writes

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("lvs", [False, True])
def test_netlist_holds_exactly_the_table(all_netlists, lvs, cell):
    parsed = S.read_spice(all_netlists[cell][lvs], cell)
    assert S.compare_netlist(parsed, table(cell), lvs) == []
    assert len(parsed["devices"]) == len(table(cell)["devices"])
    assert S.subckt_ports(all_netlists[cell][lvs], cell) == table(cell)["ports"]


def test_simulation_netlist_geometry_from_kit_formula(netlists):
    parsed = S.read_spice(netlists[False], CELL)
    for name, dev in table()["devices"].items():
        p = parsed["devices"]["X" + name]["params"]
        nf, w = dev["nf"], dev["w"]
        assert S.eval_param(p["as"], p) == pytest.approx(int((nf + 2) / 2) * w / nf * 0.29)
        assert S.eval_param(p["ad"], p) == pytest.approx(int((nf + 1) / 2) * w / nf * 0.29)
        assert S.eval_param(p["ps"], p) == pytest.approx(2 * int((nf + 2) / 2) * (w / nf + 0.29))
        assert S.eval_param(p["pd"], p) == pytest.approx(2 * int((nf + 1) / 2) * (w / nf + 0.29))
        assert p["mult"] == p["m"] == str(dev["m"])


@pytest.mark.parametrize("cell", CELLS)
def test_parser_nets_agree_with_xschem(all_netlists, cell):
    """parse_sch finds the same terminal nets as xschem's own netlister."""
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{cell}.sch")
    spice = S.read_spice(all_netlists[cell][True], cell)
    for name, dev in parsed["devices"].items():
        terms = S.KINDS[S.kind_of("sky130_fd_pr__" + dev["model"])]["terminals"]
        assert spice["devices"]["X" + name]["nodes"] == [dev[k] for k in terms]


@pytest.mark.parametrize("lvs", [False, True])
def test_netlist_copy_with_one_w_changed_fails(netlists, tmp_path, lvs):
    name, dev = first_device()
    text = netlists[lvs].read_text()
    inst_line = next(ln for ln in text.splitlines() if ln.startswith(f"X{name} "))
    new_line = inst_line.replace(f" W={S.fmt_num(dev['w'])} ", f" W={S.fmt_num(round(dev['w'] + 0.001, 6))} ")
    assert new_line != inst_line
    bad_path = tmp_path / "w.spice"
    bad_path.write_text(text.replace(inst_line, new_line))
    bad = S.compare_netlist(S.read_spice(bad_path, CELL), table(), lvs)
    assert len(bad) == 1 and bad[0].startswith(f"X{name}: W="), bad


@pytest.mark.parametrize("lvs", [False, True])
def test_netlist_copy_with_two_ports_swapped_fails(netlists, tmp_path, lvs):
    text = netlists[lvs].read_text()
    ports = table()["ports"]
    line = f".subckt {CELL} " + " ".join(ports)
    sw = list(ports)
    sw[2], sw[3] = sw[3], sw[2]
    assert line in text
    bad_path = tmp_path / "p.spice"
    bad_path.write_text(text.replace(line, f".subckt {CELL} " + " ".join(sw)))
    assert S.subckt_ports(bad_path, CELL) == sw
    bad = S.compare_netlist(S.read_spice(bad_path, CELL), table(), lvs)
    assert len(bad) == 1 and bad[0].startswith(".subckt ports"), bad


def test_netlist_with_unparsed_line_or_truncated_fails(netlists, tmp_path):
    with pytest.raises(S.SchematicError, match="unparsed line"):
        S.read_spice(CASES / "unparsed_line.spice", CELL)
    text = netlists[True].read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text[: text.index(".ends")])
    with pytest.raises(S.SchematicError, match="no complete .subckt"):
        S.subckt_ports(cut, CELL)
    with pytest.raises(S.SchematicError, match="not found"):
        S.subckt_ports(tmp_path / "none.spice", CELL)


def test_svg_export(tmp_path):
    svg = S.export_svg(CELL, out_dir=tmp_path)
    head = svg.read_text()[:200]
    assert head.startswith("<svg")


# ---------------------------------------------------------------- the project's second netlister

def _second_netlist(tmp_path, cell: str = CELL) -> dict:
    from capshare import netlist as second
    path = tmp_path / "second.spice"
    path.write_text(second.subckt(cell))
    return S.read_spice(path, cell)


@pytest.mark.parametrize("cell", CELLS)
def test_xschem_netlist_agrees_with_second_netlister(all_netlists, tmp_path, cell):
    ours = S.read_spice(all_netlists[cell][False], cell)
    theirs = _second_netlist(tmp_path, cell)
    assert S.compare_netlists(ours, theirs) == []
    # the parameters only the xschem kit symbol writes (series resistance squares, stress
    # distances); listed so that a change on either side shows here
    extra = {k for d in ours["devices"].values() for k in d["params"]} - \
            {k for d in theirs["devices"].values() for k in d["params"]}
    assert extra == {"nrd", "nrs", "sa", "sb", "sd"}


def test_netlist_comparison_catches_one_w_changed(netlists, tmp_path):
    ours = S.read_spice(netlists[False], CELL)
    theirs = _second_netlist(tmp_path)
    inst = sorted(theirs["devices"])[0]
    w = float(theirs["devices"][inst]["params"]["W"])
    theirs["devices"][inst]["params"]["W"] = S.fmt_num(round(w + 0.001, 6))
    bad = S.compare_netlists(ours, theirs)
    # W and the junction geometry that follows from it
    assert bad and all(b.startswith(inst + ":") for b in bad) and any(": W=" in b for b in bad), bad


# ---------------------------------------------------------------- the drawing stays a drawing

def test_committed_drawing_joins_by_wires_and_labels_only_the_allowed_nets():
    entry = S.load_cell(CELL)
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{CELL}.sch")
    j = S.drawing_joins(parsed)
    assert S.check_drawing(CELL, parsed, entry) == []
    assert set(j["label_joined_nets"]) <= set(entry["drawing_label_nets"])
    # the core's internal nets are wires: no label joins them
    for net in ("FOLDN", "FOLDP", "SN", "SP", "TAIL", "CT1", "CT2", "CMS"):
        assert net not in j["label_joined_nets"], net
    assert j["wired_pins"] > j["label_only_pins"]


def test_a_grid_of_labels_fails_the_drawing_check():
    """The former drawing (each terminal a stub to a net label, no wire between devices),
    kept as a test input: it netlists to the same circuit but is not a drawing."""
    entry = S.load_cell(CELL)
    parsed = S.parse_sch(CASES / "grid_drawing_ota_cmfb_gatepair.sch")
    bad = S.check_drawing(CELL, parsed, entry)
    named = {b.split()[1] for b in bad}
    assert {"FOLDN", "FOLDP", "TAIL", "CMS", "CT1", "CT2", "SN", "SP"} <= named, bad
    assert S.drawing_joins(parsed)["wired_pins"] == 0


def test_drawing_check_needs_the_tables_allowed_list():
    entry = dict(S.load_cell(CELL))
    entry.pop("drawing_label_nets")
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{CELL}.sch")
    assert S.check_drawing(CELL, parsed, entry) == [f"the sizing table gives {CELL} no drawing_label_nets"]


def test_sizes_written_into_the_drawing_by_name(tmp_path):
    entry = S.load_cell(CELL)
    text = (S.XSCHEM_DIR / f"{CELL}.sch").read_text()
    wrong = re.sub(r"(name=M3\nW=)[^\n]*", r"\g<1>99", text)
    assert wrong != text
    sized = S.size_drawing(wrong, entry)
    assert sized == text                       # the table's W comes back; nothing else moves
    with pytest.raises(S.SchematicError, match="not in the sizing table"):
        S.size_drawing(text.replace("name=M3\n", "name=M99\n"), entry)
    gone = re.sub(r"C \{sky130_fd_pr/nfet_01v8\.sym\} [^\n]*\{name=MD2\n(?:[^\n]*\n)*?\}\n", "", text)
    with pytest.raises(S.SchematicError, match="not drawn"):
        S.size_drawing(gone, entry)


def test_svg_export_has_a_white_background(tmp_path):
    svg = S.export_svg(CELL, out_dir=tmp_path).read_text()
    m = re.search(r"\.l0\{\s*fill: (#[0-9a-fA-F]{6});", svg)
    assert m and m.group(1).lower() == "#ffffff", svg[:400]


# ---------------------------------------------------------------- ota_cmfb_bulk: its drawing and its MIM capacitors

CAPS = ("CC1", "CC2")


def _component(parsed: dict, pin: str) -> dict:
    return next(c for c in parsed["components"] if pin in c["pins"])


def test_bulk_drawing_wires_the_core_the_cmfb_and_the_sense_bodies():
    entry = S.load_cell(BULK)
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{BULK}.sch")
    j = S.drawing_joins(parsed)
    assert S.check_drawing(BULK, parsed, entry) == []
    for net in ("FOLDN", "FOLDP", "SN", "SP", "TAIL", "CTA", "CTB", "CMS", "OUTP", "OUTN", "VCM"):
        assert net not in j["label_joined_nets"], net
    # the four sense bodies are wires to the outputs and to the VCM port
    assert {"M12.b", "M7.d", "M9.d", "CC1.c1"} <= set(_component(parsed, "M12.b")["pins"])
    assert {"M14.b", "M6.d", "M8.d", "CC2.c1"} <= set(_component(parsed, "M14.b")["pins"])
    assert {"M13.b", "M15.b"} <= set(_component(parsed, "M13.b")["pins"])
    assert _component(parsed, "M13.b")["names"] == ["VCM"]
    # CMC: the reference drains, the mirror's output, CC1 and the sink M11 in one wired piece
    assert {"M13.d", "M15.d", "M17.d", "CC1.c0", "M11.g"} <= set(_component(parsed, "M17.d")["pins"])
    assert j["wired_pins"] > j["label_only_pins"]


def test_bulk_a_body_is_not_a_rail():
    """A sense device's body on OUTP, OUTN or VCM leaves those ports out and in: only a net
    that is a device's body and source at once is a supply rail (inout)."""
    entry = S.load_cell(BULK)
    assert {entry["devices"][n]["b"] for n in ("M12", "M13", "M14", "M15")} == {"OUTP", "OUTN", "VCM"}
    assert S.supply_rails(entry) == {"VDD", "VSS"}
    dirs = S.port_dirs(entry)
    assert dirs == {"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in", "OUTP": "out",
                    "OUTN": "out", "VCM": "in", "IBIAS": "in"}


@pytest.mark.parametrize("cap,field,delta", [(c, f, d) for c in CAPS
                                             for f, d in (("w", 0.001), ("w", -0.001), ("l", 0.001),
                                                          ("l", -0.001), ("m", 1))])
def test_bulk_table_copy_with_a_capacitor_value_changed_fails(tmp_path, cap, field, delta):
    data = yaml.safe_load(paths.SIZING.read_text())
    data["cells"][BULK]["devices"][cap][field] += delta
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    bad = S.check_schematic(BULK, sizing_path=copy)
    key = {"w": "W", "l": "L", "m": "MF"}[field]
    assert len(bad) == 1 and bad[0].startswith(f"{cap}: {key}="), bad


@pytest.mark.parametrize("key,delta", [("W", 0.001), ("W", -0.001), ("L", 0.001), ("L", -0.001), ("MF", 1)])
def test_bulk_sch_copy_with_a_capacitor_value_changed_fails(tmp_path, key, delta):
    d = copy_cell(tmp_path, BULK)
    dev = table(BULK)["devices"]["CC1"]
    value = {"W": dev["w"], "L": dev["l"], "MF": dev["m"]}[key] + delta
    edit_device_attr(d / f"{BULK}.sch", "CC1", key, S.fmt_num(round(value, 6)))
    bad = S.check_schematic(BULK, sch_dir=d)
    assert len(bad) == 1 and bad[0].startswith(f"CC1: {key}="), bad
    # and xschem's netlists of that copy disagree with the table on the same parameter
    for lvs in (False, True):
        got = S.compare_netlist(S.read_spice(S.netlist(BULK, lvs=lvs, sch_dir=d, out_dir=tmp_path / "out"), BULK),
                                table(BULK), lvs)
        if key == "MF":   # MF is m= in the LVS netlist, MF= and m= in the simulation netlist
            assert sorted(b.split("=")[0] for b in got) == (["XCC1: m"] if lvs else ["XCC1: MF", "XCC1: m"]), got
        else:
            assert got and all(b.startswith(f"XCC1: {key}=") for b in got), got


def test_bulk_table_copy_with_a_plate_on_the_wrong_net_fails(tmp_path):
    data = yaml.safe_load(paths.SIZING.read_text())
    data["cells"][BULK]["devices"]["CC1"]["c1"] = "OUTN"
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    assert S.check_schematic(BULK, sizing_path=copy) == ["CC1.c1: net OUTP, table OUTN"]


def test_bulk_sch_copy_with_a_capacitor_turned_over_fails(tmp_path):
    """CC1 drawn the other way up (rotation 0 instead of 2): its plates swap nets."""
    d = copy_cell(tmp_path, BULK)
    sch = d / f"{BULK}.sch"
    text = sch.read_text()
    new, n = re.subn(r"(C \{sky130_fd_pr/cap_mim_m3_1\.sym\} \S+ \S+) 2 (\d \{name=CC1\n)", r"\1 0 \2", text)
    assert n == 1
    sch.write_text(new)
    bad = S.check_schematic(BULK, sch_dir=d)
    assert bad == ["CC1.c0: net OUTP, table CMC", "CC1.c1: net CMC, table OUTP"], bad
    got = S.compare_netlist(S.read_spice(S.netlist(BULK, lvs=True, sch_dir=d, out_dir=tmp_path / "out"), BULK),
                            table(BULK), True)
    assert got == ["XCC1: nodes ['OUTP', 'CMC'], table ['CMC', 'OUTP']"], got


def test_bulk_sch_copy_with_a_plate_label_renamed_fails(tmp_path):
    """CC2's CMC plate reaches the sink M10 through the label CMC: renamed, both fail."""
    d = copy_cell(tmp_path, BULK)
    sch = d / f"{BULK}.sch"
    text = sch.read_text()
    new, n = re.subn(r"(C \{lab_pin\.sym\} [^\n]*lab=)CMC\}", r"\1CMX}", text)
    assert n == 1
    sch.write_text(new)
    bad = S.check_schematic(BULK, sch_dir=d)
    assert sorted(bad) == ["CC2.c0: net CMX, table CMC", "M10.g: net CMX, table CMC"], bad


@pytest.mark.parametrize("how", ["no_flip_field", "unclosed", "no_equals", "no_name"])
def test_bulk_garbled_capacitor_record_fails(tmp_path, how):
    d = copy_cell(tmp_path, BULK)
    sch = d / f"{BULK}.sch"
    text = sch.read_text()
    head = re.search(r"C \{sky130_fd_pr/cap_mim_m3_1\.sym\} (\S+) (\S+) (\S+) (\S+) \{name=CC1\n", text)
    assert head
    if how == "no_flip_field":     # a field missing from the record
        new = text.replace(head.group(0), f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {head.group(1)} {head.group(2)} "
                                          f"{head.group(3)} {{name=CC1\n", 1)
    elif how == "unclosed":        # the attribute block never closed: the file ends inside it
        new = text[:head.end()] + "W=12\nL=12\n"
    elif how == "no_equals":       # an attribute without its value
        new = text.replace(head.group(0) + "W=", head.group(0) + "W ", 1)
    else:                          # a capacitor without a name
        new = text.replace(head.group(0), head.group(0).replace("name=CC1", "nome=CC1"), 1)
    assert new != text
    sch.write_text(new)
    with pytest.raises(S.SchematicError):
        S.parse_sch(sch)
    with pytest.raises(S.SchematicError):
        S.check_schematic(BULK, sch_dir=d)


def test_bulk_garbled_capacitor_line_in_a_netlist_fails(all_netlists, tmp_path):
    text = all_netlists[BULK][False].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XCC1 "))
    w = re.search(r" W=(\S+) ", line).group(1)      # the table's width, whatever it is
    for bad_line, match in ((line.replace("XCC1 CMC OUTP ", "XCC1 CMC OUTP VSS "), "expects 2 nodes"),
                            (line.replace(f" W={w} ", f" W={w} W={w}1 "), "given twice"),
                            (line.replace(f" W={w} ", f" W={w} {w} "), "positional"),
                            # an unknown model is read as a MOS device: two nodes are too few
                            (line.replace("cap_mim_m3_1", "cap_mim_m3_2"), "expects 4 nodes")):
        assert bad_line != line
        bad_path = tmp_path / "bad.spice"
        bad_path.write_text(text.replace(line, bad_line))
        with pytest.raises(S.SchematicError, match=match):
            S.read_spice(bad_path, BULK)
    # a parameter dropped, or the plates swapped: read, and the comparison with the table fails
    for bad_line, want in ((line.replace(" MF=1", ""), "XCC1: parameters"),
                           (line.replace("XCC1 CMC OUTP ", "XCC1 OUTP CMC "), "XCC1: nodes")):
        bad_path = tmp_path / "bad.spice"
        bad_path.write_text(text.replace(line, bad_line))
        got = S.compare_netlist(S.read_spice(bad_path, BULK), table(BULK), False)
        assert len(got) == 1 and got[0].startswith(want), got


def test_bulk_second_netlister_comparison_catches_a_capacitor_change(all_netlists, tmp_path):
    ours = S.read_spice(all_netlists[BULK][False], BULK)
    theirs = _second_netlist(tmp_path, BULK)
    assert [d["nodes"] for k, d in theirs["devices"].items() if k in ("XCC1", "XCC2")] == [["CMC", "OUTP"], ["CMC", "OUTN"]]
    for key, value in (("L", "12.001"), ("MF", "2")):
        changed = {"ports": theirs["ports"], "devices": {k: dict(v, params=dict(v["params"]))
                                                         for k, v in theirs["devices"].items()}}
        changed["devices"]["XCC2"]["params"][key] = value
        was = ours["devices"]["XCC2"]["params"][key]
        assert S.compare_netlists(ours, changed) == [f"XCC2: {key}={was} vs {value}"]
    swapped = {"ports": theirs["ports"], "devices": dict(theirs["devices"])}
    swapped["devices"]["XCC2"] = dict(theirs["devices"]["XCC2"], nodes=["OUTN", "CMC"])
    assert S.compare_netlists(ours, swapped) == ["XCC2: nodes ['CMC', 'OUTN'] vs ['OUTN', 'CMC']"]


def test_bulk_table_capacitor_fields_checked(tmp_path):
    data = yaml.safe_load(paths.SIZING.read_text())
    for field, value, match in (("c0", "OUTP", "both plates"), ("w", "12", "not a positive number"),
                                ("l", 0, "not a positive number"), ("m", 1.5, "not a positive integer"),
                                ("c1", None, "missing"), ("m", True, "not a positive integer")):
        d = yaml.safe_load(yaml.safe_dump(data))
        d["cells"][BULK]["devices"]["CC1"][field] = value
        copy = tmp_path / "sizing.yaml"
        copy.write_text(yaml.safe_dump(d, sort_keys=False))
        with pytest.raises(S.SchematicError, match=match):
            S.load_cell(BULK, copy)


def test_bulk_capacitor_sizes_written_into_the_drawing_by_name():
    entry = S.load_cell(BULK)
    text = (S.XSCHEM_DIR / f"{BULK}.sch").read_text()
    wrong = re.sub(r"(name=CC2\nW=)[^\n]*", r"\g<1>99", text)
    wrong = re.sub(r"(name=CC1\n(?:[^\n]*\n){2})MF=[^\n]*", r"\g<1>MF=7", wrong)
    assert wrong.count("=99\n") == 1 and "MF=7" in wrong
    assert S.size_drawing(wrong, entry) == text    # the table's W and MF come back
    gone = re.sub(r"C \{sky130_fd_pr/cap_mim_m3_1\.sym\} [^\n]*\{name=CC2\n(?:[^\n]*\n)*?\}\n", "", text)
    assert gone != text
    with pytest.raises(S.SchematicError, match="not drawn"):
        S.size_drawing(gone, entry)
    as_mos = text.replace("C {sky130_fd_pr/cap_mim_m3_1.sym} 480", "C {sky130_fd_pr/nfet_01v8.sym} 480")
    assert as_mos != text
    with pytest.raises(S.SchematicError, match="drawn as"):
        S.size_drawing(as_mos, entry)


# ---------------------------------------------------------------- ota_cmfb_bulk and ota_cmfb_divider: the netlists simulate alike

CORE_NODES = ("outp", "outn", "x1.cmc", "x1.cms", "x1.foldn", "x1.foldp", "x1.sn", "x1.sp", "x1.tail",
              "x1.vbp1", "x1.vbp2", "x1.vbn2", "ibias")
OP_NODES = {BULK: CORE_NODES + ("x1.cta", "x1.ctb"),
            DIV: CORE_NODES + ("x1.cte", "x1.cmx", "x1.fp", "x1.fn", "x1.fr")}


def _op(dut: Path, run_dir: Path, cell: str = BULK) -> dict:
    """DC operating point of `cell` in `dut` at tt, 27 C, VDD 1.8 V, IBIAS 10 uA from VDD,
    both inputs at 1.0 V, VCM at 0.9 V (the table's operating point), from the table's
    starting estimate (.nodeset) of the outputs and of the control node CMC: node voltages
    and the supply current."""
    from capshare import ngspice
    nodes = OP_NODES[cell]
    prints = "\n".join(f'echo "CAPSHARE {n.replace(".", "_")} = $&v({n})"' for n in nodes)
    entry = S.load_cell(cell)
    op = entry["operating"]
    ports = entry["ports"]
    nodeset = " ".join(f"v({n.lower() if n in ports else 'x1.' + n.lower()})={v}"
                       for n, v in op["nodeset"].items())
    deck = f"""* operating point of {cell}
{ngspice.lib_line('tt')}
.include {dut.resolve()}
.temp 27
VDD vdd 0 1.8
VSS vss 0 0
IB vdd ibias {op['ibias_uA']}u
VINP inp 0 {op['vicm_V']}
VINN inn 0 {op['vicm_V']}
VCM vcm 0 {op['vocm_V']}
X1 vdd vss inp inn outp outn vcm ibias {cell}
.nodeset {nodeset}
.control
op
{prints}
echo "CAPSHARE idd = $&i(vdd)"
.endc
.end
"""
    vals = ngspice.read_values(ngspice.run(deck, run_dir, name="op"))
    ngspice.require(vals, [n.replace(".", "_") for n in nodes] + ["idd"])
    return vals


def _largest_node_difference(a: dict, b: dict) -> tuple[str, float]:
    k = max((k for k in a if k != "idd"), key=lambda k: abs(a[k] - b[k]))
    return k, abs(a[k] - b[k])


@pytest.fixture(scope="module", params=[BULK, DIV])
def cell_ops(request, all_netlists, tmp_path_factory):
    """The operating point from xschem's simulation netlist, from the same netlist with the
    kit symbol's series-resistance squares (nrd, nrs) removed, and from capshare/netlist.py."""
    from capshare import netlist as second
    cell = request.param
    d = tmp_path_factory.mktemp(cell + "_op")
    xs = all_netlists[cell][False]
    stripped = d / "stripped.spice"
    text = re.sub(r" nr[ds]=('[^']*'|\S+)", "", xs.read_text())
    assert text.count(" nrd=") == 0 and text != xs.read_text()
    stripped.write_text(text)
    sec = d / "second.spice"
    sec.write_text(second.subckt(cell))
    return {"cell": cell, "xschem": _op(xs, d / "xschem", cell), "stripped": _op(stripped, d / "stripped", cell),
            "second": _op(sec, d / "second", cell), "dir": d}


def test_xschem_netlist_gives_the_second_netlisters_operating_point(cell_ops):
    x, s, st = cell_ops["xschem"], cell_ops["second"], cell_ops["stripped"]
    # the same circuit once nrd/nrs are removed: the same solution at every node
    assert _largest_node_difference(st, s)[1] < 1e-6
    # nrd/nrs alone move the bias nodes by a few mV (the largest on VBP2, the small MB4
    # diode) and the outputs by far less
    node, diff = _largest_node_difference(x, s)
    assert diff < 5e-3, (node, diff)
    assert abs(x["outp"] - s["outp"]) < 5e-4 and abs(x["outn"] - s["outn"]) < 5e-4
    assert x["idd"] == pytest.approx(s["idd"], rel=1e-3)
    # the common-mode loop holds the outputs: together, neither railed
    assert abs(x["outp"] - x["outn"]) < 1e-3
    assert 0.75 < x["outp"] < 1.05
    if cell_ops["cell"] == DIV:
        # near the table's 0.9 V; the divider's midpoint sits between the followers' sources
        # and level with the replica's source FR (the error amplifier's inputs agree)
        assert abs(x["outp"] - 0.9) < 0.02
        assert min(x["x1_fp"], x["x1_fn"]) - 1e-6 <= x["x1_cmx"] <= max(x["x1_fp"], x["x1_fn"]) + 1e-6
        assert abs(x["x1_cmx"] - x["x1_fr"]) < 0.01


def test_operating_point_comparison_catches_a_one_percent_change(cell_ops):
    """The mirror M17 made 1 % wider in a copy of the table moves the outputs by a few tenths
    of a mV or more: the comparison above fails on it."""
    from capshare import netlist as second
    cell = cell_ops["cell"]
    data = yaml.safe_load(paths.SIZING.read_text())
    data["cells"][cell]["devices"]["M17"]["w"] *= 1.01
    sec = cell_ops["dir"] / "second_m17.spice"
    sec.write_text(second.subckt(cell, data))
    changed = _op(sec, cell_ops["dir"] / "second_m17", cell)
    x = cell_ops["xschem"]
    assert abs(x["outp"] - changed["outp"]) > 5e-4
    assert _largest_node_difference(cell_ops["stripped"], changed)[1] > 1e-6


@pytest.mark.parametrize("cell", [BULK, DIV])
def test_operating_point_of_a_cut_netlist_fails(all_netlists, tmp_path, cell):
    text = all_netlists[cell][False].read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text[: text.index(".ends")])
    from capshare import ngspice
    with pytest.raises(ngspice.NgspiceError):
        _op(cut, tmp_path / "cut", cell)
    with pytest.raises(ngspice.NgspiceError):
        _op(tmp_path / "none.spice", tmp_path / "none", cell)


# ---------------------------------------------------------------- ota_cmfb_divider: its drawing and its divider

RDS = ("RD1", "RD2")


def test_divider_drawing_wires_the_followers_the_divider_and_the_error_amplifier():
    entry = S.load_cell(DIV)
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{DIV}.sch")
    j = S.drawing_joins(parsed)
    assert S.check_drawing(DIV, parsed, entry) == []
    assert set(j["label_joined_nets"]) <= set(entry["drawing_label_nets"])
    for net in ("FOLDN", "FOLDP", "SN", "SP", "TAIL", "FP", "FN", "FR", "CMX", "CMS", "CTE", "OUTP", "OUTN", "VCM"):
        assert net not in j["label_joined_nets"], net
    # each output wired to its follower's gate and its Miller capacitor
    assert {"MF1.g", "M7.d", "M9.d", "CC1.c1"} <= set(_component(parsed, "MF1.g")["pins"])
    assert {"MF2.g", "M6.d", "M8.d", "CC2.c1"} <= set(_component(parsed, "MF2.g")["pins"])
    # the followers' sources into the divider, its midpoint to ME1's gate, the replica to ME2's
    # (each divider half wired in parallel with its bypass capacitor, bottom plate c1 on the
    # follower's side)
    assert _component(parsed, "RD1.r0")["pins"] == ["CB1.c1", "MF1.s", "MS1.d", "RD1.r0"]
    assert _component(parsed, "RD2.r0")["pins"] == ["CB2.c1", "MF2.s", "MS2.d", "RD2.r0"]
    assert _component(parsed, "ME1.g")["pins"] == ["CB1.c0", "CB2.c0", "ME1.g", "RD1.r1", "RD2.r1"]
    assert _component(parsed, "ME2.g")["pins"] == ["ME2.g", "MF3.s", "MS3.d"]
    assert _component(parsed, "MF3.g")["names"] == ["VCM"]
    # the pair's sources and bodies on the tail; the mirror load
    assert _component(parsed, "MTE.d")["pins"] == ["ME1.b", "ME1.s", "ME2.b", "ME2.s", "MTE.d"]
    assert _component(parsed, "M16.d")["pins"] == ["M16.d", "M16.g", "M17.g", "ME1.d"]
    # CMC in three wired pieces (the error amplifier's output, each sink with its capacitor)
    # joined by labels
    assert j["label_joined_nets"]["CMC"] == 3
    assert _component(parsed, "M17.d")["pins"] == ["M17.d", "ME2.d"]
    assert _component(parsed, "M11.g")["pins"] == ["CC1.c0", "M11.g"]
    assert _component(parsed, "M10.g")["pins"] == ["CC2.c0", "M10.g"]
    assert j["wired_pins"] > j["label_only_pins"]


def test_divider_a_midpoint_label_fails_the_drawing_check(tmp_path):
    """CMX joined to ME1's gate through labels instead of its wire: the same circuit, but
    CMX is no net the table lets the drawing join through labels."""
    d = copy_cell(tmp_path, DIV)
    sch = d / f"{DIV}.sch"
    text = sch.read_text()
    wire = re.search(r"N 780 -150 (\S+) -150 \{\}\n", text)
    assert wire, "the CMX wire to ME1's gate"
    gate = wire.group(1)
    new = text.replace(wire.group(0), "") + (
        "C {lab_pin.sym} 780 -150 0 1 {name=l901 sig_type=std_logic lab=CMX}\n"
        f"C {{lab_pin.sym}} {gate} -150 0 0 {{name=l902 sig_type=std_logic lab=CMX}}\n")
    sch.write_text(new)
    parsed = S.parse_sch(sch)
    assert S.compare_sch(parsed, table(DIV)) == []
    bad = S.check_drawing(DIV, parsed, table(DIV))
    assert len(bad) == 1 and bad[0].startswith("net CMX is joined through labels in 2 pieces"), bad


@pytest.mark.parametrize("rd,field,delta", [(r, f, dl) for r in RDS
                                            for f, dl in (("w", 0.001), ("w", -0.001), ("l", 0.001),
                                                          ("l", -0.001), ("m", 1))])
def test_divider_table_copy_with_a_resistor_value_changed_fails(tmp_path, rd, field, delta):
    data = yaml.safe_load(paths.SIZING.read_text())
    data["cells"][DIV]["devices"][rd][field] += delta
    copy = tmp_path / "sizing.yaml"
    copy.write_text(yaml.safe_dump(data, sort_keys=False))
    bad = S.check_schematic(DIV, sizing_path=copy)
    key = {"w": "W", "l": "L", "m": "mult"}[field]
    assert len(bad) == 1 and bad[0].startswith(f"{rd}: {key}="), bad


@pytest.mark.parametrize("rd", RDS)
@pytest.mark.parametrize("factor", [1.00001, 0.99999, 2.0])
def test_divider_sch_copy_with_a_resistor_length_changed_fails(tmp_path, rd, factor):
    """A resistor's L changed in a copy of the drawing, just past the table's value on each
    side and doubled (the planted fault divider_r_length_doubled): the drawing check and
    both of xschem's netlists fail on that resistor's L."""
    d = copy_cell(tmp_path, DIV)
    l_tab = table(DIV)["devices"][rd]["l"]
    edit_device_attr(d / f"{DIV}.sch", rd, "L", S.fmt_num(round(l_tab * factor, 6)))
    bad = S.check_schematic(DIV, sch_dir=d)
    assert len(bad) == 1 and bad[0].startswith(f"{rd}: L="), bad
    for lvs in (False, True):
        got = S.compare_netlist(S.read_spice(S.netlist(DIV, lvs=lvs, sch_dir=d, out_dir=tmp_path / "out"), DIV),
                                table(DIV), lvs)
        assert got == [f"X{rd}: L={S.fmt_num(round(l_tab * factor, 6))}, table l={l_tab}"], got


def test_divider_sch_copy_with_a_resistor_turned_over_fails(tmp_path):
    """RD2 drawn upside down (rotation 2 instead of 0): its heads swap nets (r0 on CMX, r1 on
    FN) and its body pin lands where no wire is."""
    d = copy_cell(tmp_path, DIV)
    sch = d / f"{DIV}.sch"
    text = sch.read_text()
    new, n = re.subn(r"(C \{sky130_fd_pr/res_high_po\.sym\} \S+ \S+) 0 0 (\{name=RD2\n)", r"\1 2 0 \2", text)
    assert n == 1
    sch.write_text(new)
    bad = S.check_schematic(DIV, sch_dir=d)
    assert bad == ["RD2.r0: net CMX, table FN", "RD2.r1: net FN, table CMX", "RD2.b: net None, table VSS"], bad
    got = S.compare_netlist(S.read_spice(S.netlist(DIV, lvs=True, sch_dir=d, out_dir=tmp_path / "out"), DIV),
                            table(DIV), True)
    assert len(got) == 1 and got[0].startswith("XRD2: nodes ['CMX', 'FN', "), got


def test_divider_netlists_write_the_resistors_as_the_table(all_netlists):
    rd = table(DIV)["devices"]
    want = [f"X{n} {rd[n]['r0']} {rd[n]['r1']} {rd[n]['b']} sky130_fd_pr__res_high_po "
            f"W={S.fmt_num(rd[n]['w'])} L={S.fmt_num(rd[n]['l'])} mult={rd[n]['m']} m={rd[n]['m']}" for n in RDS]
    for lvs in (False, True):
        lines = [ln for ln in all_netlists[DIV][lvs].read_text().splitlines() if ln.startswith("XRD")]
        assert sorted(lines) == want
    assert [rd[n]["r1"] for n in RDS] == ["CMX", "CMX"] and {rd[n]["r0"] for n in RDS} == {"FP", "FN"}


# ---------------------------------------------------------------- lvt devices and kit poly resistors
# The test cell tests/cases/schematic/lvt_divider_case (its drawing, symbol and table): an
# nfet_01v8_lvt follower MF1 loaded by two unequal kit poly resistors R1 (OUTS to OUTM) and
# R2 (OUTM to VSS, m = 2), each resistor drawn upside down (rotation 2: the symbol's M pin,
# the model's r0, on top).

LVC = "lvt_divider_case"
LVC_TABLE = CASES / f"{LVC}.yaml"


def lvc_table(path=LVC_TABLE):
    return S.load_cell(LVC, path)


def lvc_copy(dst: Path) -> Path:
    dst.mkdir(parents=True, exist_ok=True)
    for ext in ("sch", "sym", "yaml"):
        shutil.copy(CASES / f"{LVC}.{ext}", dst / f"{LVC}.{ext}")
    return dst


def lvc_table_copy(tmp_path: Path, edit) -> Path:
    data = yaml.safe_load(LVC_TABLE.read_text())
    edit(data["cells"][LVC]["devices"])
    p = tmp_path / "table.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


@pytest.fixture(scope="module")
def lvc_netlists(tmp_path_factory):
    d = tmp_path_factory.mktemp("netlists_" + LVC)
    return {lvs: S.netlist(LVC, lvs=lvs, sch_dir=CASES, out_dir=d, sizing_path=LVC_TABLE) for lvs in (False, True)}


def test_lvc_committed_files_agree_with_table_and_are_what_it_writes(tmp_path):
    assert S.check_schematic(LVC, LVC_TABLE, CASES) == []
    S.write_schematic(LVC, LVC_TABLE, out_dir=tmp_path, sch_dir=CASES)
    for ext in ("sch", "sym"):
        assert (tmp_path / f"{LVC}.{ext}").read_text() == (CASES / f"{LVC}.{ext}").read_text()


def test_lvc_devices_read_from_the_drawing():
    parsed = S.parse_sch(CASES / f"{LVC}.sch")
    d = parsed["devices"]
    assert d["MF1"]["symbol"] == "sky130_fd_pr/nfet_01v8_lvt.sym" and d["MF1"]["model"] == "nfet_01v8_lvt"
    assert [d["MF1"][k] for k in "dgsb"] == ["VDD", "INP", "OUTS", "VSS"]
    assert [d["R1"][k] for k in ("r0", "r1", "b")] == ["OUTS", "OUTM", "VSS"]
    assert [d["R2"][k] for k in ("r0", "r1", "b")] == ["OUTM", "VSS", "VSS"]
    assert (d["R2"]["W"], d["R2"]["L"], d["R2"]["mult"], d["R2"]["model"]) == ("1", "40", "2", "res_high_po")
    assert d["R1"]["nf"] is None and d["R1"]["MF"] is None
    assert parsed["others"] == []


def test_lvc_saved_by_xschem_still_agrees(tmp_path):
    saved = tmp_path / "saved.sch"
    rc, out = S._run_xschem(["--tcl", "set undo_type memory", "--command",
                             f"xschem saveas {saved} schematic", str(CASES / f"{LVC}.sch")], tmp_path)
    assert rc == 0 and saved.is_file(), out
    assert S.compare_sch(S.parse_sch(saved), lvc_table()) == []


def test_kit_symbols_pins_of_the_new_devices():
    for sym in ("sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/pfet_01v8_lvt.sym"):
        assert [p["name"] for p in S.symbol_pins(S.kit_symbol_path(sym))] == ["D", "G", "S", "B"]
    pins = [p["name"] for p in S.symbol_pins(S.kit_symbol_path("sky130_fd_pr/res_high_po.sym"))]
    assert pins == ["M", "P", "B"]          # xschem's @pinlist order: the model's r0 r1 b
    assert [S.PIN_TERMINALS["sky130_fd_pr/res_high_po.sym"][p] for p in pins] == list(S.RES_TERMINALS)
    assert S.kind_of("sky130_fd_pr__res_high_po") == "res"
    assert S.kind_of("sky130_fd_pr__pfet_01v8_lvt") == "mos"


@pytest.mark.parametrize("lvs", [False, True])
def test_lvc_netlists_hold_exactly_the_table(lvc_netlists, lvs):
    parsed = S.read_spice(lvc_netlists[lvs], LVC)
    assert S.compare_netlist(parsed, lvc_table(), lvs) == []
    lines = [ln for ln in lvc_netlists[lvs].read_text().splitlines() if ln.startswith("XR")]
    # as the kit symbol's format writes it, in both netlists (it has no lvs_format)
    assert lines == ["XR1 OUTS OUTM VSS sky130_fd_pr__res_high_po W=0.5 L=20 mult=1 m=1",
                     "XR2 OUTM VSS VSS sky130_fd_pr__res_high_po W=1 L=40 mult=2 m=2"]
    assert parsed["devices"]["XMF1"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"


def test_lvc_xschem_netlist_agrees_with_second_netlister(lvc_netlists, tmp_path):
    from capshare import netlist as second
    path = tmp_path / "second.spice"
    path.write_text(second.subckt(LVC, LVC_TABLE))
    ours, theirs = S.read_spice(lvc_netlists[False], LVC), S.read_spice(path, LVC)
    assert S.compare_netlists(ours, theirs) == []
    changed = {"ports": theirs["ports"], "devices": {k: dict(v, params=dict(v["params"]))
                                                     for k, v in theirs["devices"].items()}}
    changed["devices"]["XR2"]["params"]["mult"] = "1"
    assert S.compare_netlists(ours, changed) == ["XR2: mult=2 vs 1"]
    swapped = {"ports": theirs["ports"], "devices": dict(theirs["devices"])}
    swapped["devices"]["XR1"] = dict(theirs["devices"]["XR1"], nodes=["OUTM", "OUTS", "VSS"])
    assert S.compare_netlists(ours, swapped) == ["XR1: nodes ['OUTS', 'OUTM', 'VSS'] vs ['OUTM', 'OUTS', 'VSS']"]


def test_lvc_xschem_netlist_divides_by_the_tables_values(lvc_netlists, tmp_path):
    """The xschem netlist simulated (tt, 27 C, INP at 1.2 V): the midpoint over the
    follower's source is R2 / (R1 + R2) of the table's value_ohm (a value or the m of a
    resistor wrong by 1 % moves it past the 1e-3 bound)."""
    from capshare import ngspice
    devs = lvc_table()["devices"]
    deck = "\n".join([f"* {LVC}", ngspice.lib_line("tt"), f".include {lvc_netlists[False].resolve()}",
                      ".temp 27", "VDD vdd 0 1.8", "VINP inp 0 1.2", f"X1 vdd 0 inp outs outm {LVC}",
                      ".control", "op", 'echo "CAPSHARE outs = $&v(outs)"', 'echo "CAPSHARE outm = $&v(outm)"',
                      "quit", ".endc", ".end"])
    vals = ngspice.read_values(ngspice.run(deck, tmp_path, "op"))
    ngspice.require(vals, ["outs", "outm"])
    r1, r2 = devs["R1"]["value_ohm"], devs["R2"]["value_ohm"]
    assert 0.2 < vals["outs"] < 1.2
    assert vals["outm"] / vals["outs"] == pytest.approx(r2 / (r1 + r2), rel=1e-3)


@pytest.mark.parametrize("dev,field,value,want", [
    ("R1", "w", 1.0, "R1: W=0.5, table w=1.0"),
    ("R1", "l", 20.001, "R1: L=20, table l=20.001"),
    ("R1", "l", 19.999, "R1: L=20, table l=19.999"),
    ("R2", "m", 3, "R2: mult=2, table m=3"),
    ("R2", "m", 1, "R2: mult=2, table m=1"),
    ("MF1", "w", 4.001, "MF1: W=4, table w=4.001"),
    ("R2", "b", "OUTM", "R2.b: net VSS, table OUTM"),
    ("R1", "r1", "INP", "R1.r1: net OUTM, table INP"),
    ("MF1", "model", "sky130_fd_pr__nfet_01v8",
     "MF1: symbol sky130_fd_pr/nfet_01v8_lvt.sym for model sky130_fd_pr__nfet_01v8"),
    ("MF1", "model", "sky130_fd_pr__pfet_01v8_lvt",
     "MF1: symbol sky130_fd_pr/nfet_01v8_lvt.sym for model sky130_fd_pr__pfet_01v8_lvt"),
])
def test_lvc_table_copy_with_one_value_or_net_changed_fails(tmp_path, dev, field, value, want):
    p = lvc_table_copy(tmp_path, lambda d: d[dev].__setitem__(field, value))
    assert S.check_schematic(LVC, p, CASES) == [want]


def test_lvc_table_copy_with_resistor_terminals_swapped_fails(tmp_path):
    def swap(d):
        d["R1"]["r0"], d["R1"]["r1"] = d["R1"]["r1"], d["R1"]["r0"]
    bad = S.check_schematic(LVC, lvc_table_copy(tmp_path, swap), CASES)
    assert bad == ["R1.r0: net OUTS, table OUTM", "R1.r1: net OUTM, table OUTS"]


@pytest.mark.parametrize("key,value", [("W", "2.0"), ("L", "40.001"), ("L", "39.999"), ("mult", "3"),
                                       ("model", "res_xhigh_po")])
def test_lvc_sch_copy_with_a_resistor_value_changed_fails(tmp_path, key, value):
    d = lvc_copy(tmp_path)
    edit_device_attr(d / f"{LVC}.sch", "R2", key, value)
    bad = S.check_schematic(LVC, LVC_TABLE, d)
    assert len(bad) == 1 and bad[0].startswith(f"R2: {key}="), bad
    if key == "model":   # another kit resistor: not a device kind of the project, the line is refused
        with pytest.raises(S.SchematicError, match="XR2: expects 4 nodes"):
            S.netlist(LVC, lvs=True, sch_dir=d, out_dir=tmp_path / "out", sizing_path=LVC_TABLE)
        return
    path = S.netlist(LVC, lvs=True, sch_dir=d, out_dir=tmp_path / "out", sizing_path=LVC_TABLE)
    got = S.compare_netlist(S.read_spice(path, LVC), lvc_table(), True)
    assert got and all(b.startswith("XR2: ") for b in got), got


def test_lvc_sch_copy_with_a_resistor_turned_over_fails(tmp_path):
    """R1 drawn the right way up (rotation 0): its heads swap nets and its body pin lands
    where no wire is."""
    d = lvc_copy(tmp_path)
    sch = d / f"{LVC}.sch"
    text = sch.read_text()
    new, n = re.subn(r"(C \{sky130_fd_pr/res_high_po\.sym\} 200 60) 2 0", r"\1 0 0", text)
    assert n == 1
    sch.write_text(new)
    bad = S.check_schematic(LVC, LVC_TABLE, d)
    assert bad == ["R1.r0: net OUTM, table OUTS", "R1.r1: net OUTS, table OUTM", "R1.b: net None, table VSS"], bad
    got = S.compare_netlist(S.read_spice(S.netlist(LVC, lvs=True, sch_dir=d, out_dir=tmp_path / "out",
                                                   sizing_path=LVC_TABLE), LVC), lvc_table(), True)
    assert len(got) == 1 and got[0].startswith("XR1: nodes ['OUTM', 'OUTS', "), got


def test_lvc_sch_copy_with_a_body_label_renamed_fails(tmp_path):
    d = lvc_copy(tmp_path)
    sch = d / f"{LVC}.sch"
    text = sch.read_text()
    new, n = re.subn(r"(C \{lab_pin\.sym\} 250 160 0 1 \{name=l3 sig_type=std_logic lab=)VSS\}", r"\1VSX}", text)
    assert n == 1
    sch.write_text(new)
    assert S.check_schematic(LVC, LVC_TABLE, d) == ["R2.b: net VSX, table VSS"]


def test_lvc_lvt_device_drawn_as_the_regular_symbol_fails(tmp_path):
    d = lvc_copy(tmp_path)
    sch = d / f"{LVC}.sch"
    text = sch.read_text()
    sch.write_text(text.replace("sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/nfet_01v8.sym"))
    bad = S.check_schematic(LVC, LVC_TABLE, d)
    assert bad == ["MF1: symbol sky130_fd_pr/nfet_01v8.sym for model sky130_fd_pr__nfet_01v8_lvt"], bad
    with pytest.raises(S.SchematicError, match="drawn as"):
        S.size_drawing(sch.read_text(), lvc_table())
    sch.write_text(text.replace("model=nfet_01v8_lvt", "model=nfet_01v8"))
    assert S.check_schematic(LVC, LVC_TABLE, d) == ["MF1: model=nfet_01v8, table sky130_fd_pr__nfet_01v8_lvt"]


def test_lvc_sizes_written_into_the_drawing_by_name():
    entry = lvc_table()
    text = (CASES / f"{LVC}.sch").read_text()
    wrong = re.sub(r"(name=R2\nW=)[^\n]*", r"\g<1>5.73", text)
    wrong = re.sub(r"(name=R1\n(?:[^\n]*\n){4})mult=1", r"\g<1>mult=4", wrong)
    wrong = re.sub(r"(name=MF1\nW=)[^\n]*", r"\g<1>9", wrong)
    assert wrong.count("W=5.73\n") == 1 and "mult=4" in wrong and "W=9\n" in wrong
    assert S.size_drawing(wrong, entry) == text


@pytest.mark.parametrize("how", ["no_flip_field", "unclosed", "no_equals", "no_name"])
def test_lvc_garbled_resistor_record_fails(tmp_path, how):
    d = lvc_copy(tmp_path)
    sch = d / f"{LVC}.sch"
    text = sch.read_text()
    head = re.search(r"C \{sky130_fd_pr/res_high_po\.sym\} (\S+) (\S+) (\S+) (\S+) \{name=R1\n", text)
    assert head
    if how == "no_flip_field":
        new = text.replace(head.group(0), f"C {{sky130_fd_pr/res_high_po.sym}} {head.group(1)} {head.group(2)} "
                                          f"{head.group(3)} {{name=R1\n", 1)
    elif how == "unclosed":
        new = text[:head.end()] + "W=0.5\nL=20\n"
    elif how == "no_equals":
        new = text.replace(head.group(0) + "W=", head.group(0) + "W ", 1)
    else:
        new = text.replace(head.group(0), head.group(0).replace("name=R1", "nome=R1"), 1)
    assert new != text
    sch.write_text(new)
    with pytest.raises(S.SchematicError):
        S.parse_sch(sch)
    with pytest.raises(S.SchematicError):
        S.check_schematic(LVC, LVC_TABLE, d)


def test_lvc_garbled_resistor_line_in_a_netlist_fails(lvc_netlists, tmp_path):
    text = lvc_netlists[False].read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("XR1 "))
    for bad_line, match in ((line.replace("XR1 OUTS OUTM VSS ", "XR1 OUTS OUTM "), "expects 3 nodes"),
                            (line.replace(" W=0.5 ", " W=0.5 W=1.0 "), "given twice"),
                            (line.replace(" W=0.5 ", " W=0.5 0.5 "), "positional"),
                            # an unknown model is read as a MOS device: three nodes are too few
                            (line.replace("res_high_po", "res_high_pp"), "expects 4 nodes")):
        assert bad_line != line
        bad_path = tmp_path / "bad.spice"
        bad_path.write_text(text.replace(line, bad_line))
        with pytest.raises(S.SchematicError, match=match):
            S.read_spice(bad_path, LVC)
    for bad_line, want in ((line.replace(" mult=1", ""), "XR1: parameters"),
                           (line.replace("XR1 OUTS OUTM ", "XR1 OUTM OUTS "), "XR1: nodes"),
                           (line.replace(" L=20 ", " L=20.001 "), "XR1: L=20.001")):
        bad_path = tmp_path / "bad.spice"
        bad_path.write_text(text.replace(line, bad_line))
        got = S.compare_netlist(S.read_spice(bad_path, LVC), lvc_table(), False)
        assert len(got) == 1 and got[0].startswith(want), got


def test_lvc_table_resistor_fields_checked(tmp_path):
    for field, value, match in (("r1", "OUTS", "both terminals"), ("w", "0.5", "not a positive number"),
                                ("l", 0, "not a positive number"), ("m", 1.5, "not a positive integer"),
                                ("b", None, "missing"), ("m", True, "not a positive integer"),
                                ("nf", None, None)):
        p = lvc_table_copy(tmp_path, lambda d: d["R1"].__setitem__(field, value))
        if match is None:      # a resistor has no nf: none given is fine
            assert S.check_schematic(LVC, p, CASES) == []
            continue
        with pytest.raises(S.SchematicError, match=match):
            S.load_cell(LVC, p)
