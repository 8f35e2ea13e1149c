"""The xschem schematic of ota_cmfb_gatepair against the sizing table, and its headless netlists.

Every check here has a case just past it that must fail (one W changed by 0.001 um, one net
renamed, two ports swapped) and a removed or garbled input that must fail (missing .sch or
.sym, a garbled .sch, a missing symbol, xschem not on PATH, a kit name that is not on this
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
CASES = paths.ROOT / "tests" / "cases" / "schematic"


def table():
    return S.load_cell(CELL)


def copy_cell(dst: Path) -> Path:
    """A copy of the committed .sch and .sym in dst."""
    dst.mkdir(parents=True, exist_ok=True)
    for ext in ("sch", "sym"):
        shutil.copy(S.XSCHEM_DIR / f"{CELL}.{ext}", dst / f"{CELL}.{ext}")
    return dst


def first_device():
    name, dev = next(iter(table()["devices"].items()))
    return name, dev


def edit_device_attr(sch: Path, name: str, key: str, value: str) -> None:
    """Set `key=value` in the instance block of device `name` in a .sch copy."""
    text = sch.read_text()
    pat = re.compile(r"(\{name=" + re.escape(name) + r"\n(?:[^}]*\n)*?)" + re.escape(key) + r"=[^\n]*\n")
    new, n = pat.subn(lambda m: m.group(1) + f"{key}={value}\n", text, count=1)
    assert n == 1, f"{key} of {name} not found in {sch}"
    sch.write_text(new)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    return {False: S.netlist(CELL, lvs=False, out_dir=out), True: S.netlist(CELL, lvs=True, out_dir=out)}


# ---------------------------------------------------------------- committed files vs the table

def test_committed_schematic_and_symbol_agree_with_table():
    assert S.check_schematic(CELL) == []


def test_committed_files_are_what_the_table_writes(tmp_path):
    S.write_schematic(CELL, out_dir=tmp_path)
    for ext in ("sch", "sym"):
        assert (tmp_path / f"{CELL}.{ext}").read_text() == (S.XSCHEM_DIR / f"{CELL}.{ext}").read_text(), \
            f"xschem/{CELL}.{ext} is not what the sizing table writes: run python -m capshare schematic --cell {CELL} --write"


def test_schematic_saved_by_xschem_still_agrees(tmp_path):
    """Loaded and saved again by xschem (as an edit in its window would), the schematic
    still parses and agrees with the table."""
    saved = tmp_path / "saved.sch"
    rc, out = S._run_xschem(["--tcl", "set undo_type memory", "--command",
                             f"xschem saveas {saved} schematic", str(S.XSCHEM_DIR / f"{CELL}.sch")], tmp_path)
    assert rc == 0 and saved.is_file(), out
    assert S.compare_sch(S.parse_sch(saved), table()) == []


def test_symbol_pins_in_table_port_order():
    sym = S.parse_sym(S.XSCHEM_DIR / f"{CELL}.sym")
    assert [n for n, _ in sym["pins"]] == table()["ports"]
    dirs = dict(sym["pins"])
    assert dirs["OUTP"] == dirs["OUTN"] == "out"
    assert dirs["INP"] == dirs["INN"] == dirs["VCM"] == dirs["IBIAS"] == "in"
    assert dirs["VDD"] == dirs["VSS"] == "inout"


def test_every_device_attribute_and_net_as_table():
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{CELL}.sch")
    t = table()["devices"]
    assert set(parsed["devices"]) == set(t)
    for name, dev in t.items():
        s = parsed["devices"][name]
        assert float(s["W"]) == pytest.approx(dev["w"], rel=1e-12)
        assert float(s["L"]) == pytest.approx(dev["l"], rel=1e-12)
        assert int(s["nf"]) == dev["nf"] and int(s["mult"]) == dev["m"]
        assert "sky130_fd_pr__" + s["model"] == dev["model"]
        assert [s[k] for k in "dgsb"] == [dev[k] for k in "dgsb"]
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

@pytest.mark.parametrize("lvs", [False, True])
def test_netlist_holds_exactly_the_table(netlists, lvs):
    parsed = S.read_spice(netlists[lvs], CELL)
    assert S.compare_netlist(parsed, table(), lvs) == []
    assert len(parsed["devices"]) == len(table()["devices"])
    assert S.subckt_ports(netlists[lvs], CELL) == table()["ports"]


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


def test_parser_nets_agree_with_xschem(netlists):
    """parse_sch finds the same terminal nets as xschem's own netlister."""
    parsed = S.parse_sch(S.XSCHEM_DIR / f"{CELL}.sch")
    spice = S.read_spice(netlists[True], CELL)
    for name, dev in parsed["devices"].items():
        assert spice["devices"]["X" + name]["nodes"] == [dev[k] for k in "dgsb"]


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

def _second_netlist(tmp_path) -> dict:
    from capshare import netlist as second
    path = tmp_path / "second.spice"
    path.write_text(second.subckt(CELL))
    return S.read_spice(path, CELL)


def test_xschem_netlist_agrees_with_second_netlister(netlists, tmp_path):
    ours = S.read_spice(netlists[False], CELL)
    theirs = _second_netlist(tmp_path)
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
