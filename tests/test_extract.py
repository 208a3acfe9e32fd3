"""Tests of the extraction stage.

Magic is replaced by a stub `magic` script on PATH that copies prepared outputs into its
run folder, prints a prepared log, and can die by SIGSEGV or exit with a status; the kit
on this machine gives the cell's pins, labels and magicrc.
"""

from __future__ import annotations

import json
import os
import stat
from pathlib import Path

import pytest

from ucpad import kit as K
from ucpad import netlist as N
from ucpad.extract import ExtractError, extract, main_extract
from ucpad.extract import check as CK
from ucpad.extract import magic as MG
from ucpad.extract import stage as ST

XRES = "sky130_fd_io__top_xres4v2"
GPIO = "sky130_fd_io__top_gpiov2"

# ------------------------------------------------------------------ flat copy editing

SMALL_MAG = """magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 10 2
<< rmetal1 >>
rect 10 0 12 2
rect 12 0 14 2
<< via1 >>
rect 1 0 2 1
<< rm4 >>
rect 0 0 5 5
<< metal4 >>
rect 5 0 9 5
<< rmetal1 >>
rect 20 0 22 2
<< end >>
"""

KIT_MAG = """magic
tech sky130A
<< metal1 >>
rect 0 0 10 2
use sub_cell sub_cell_0
transform 1 0 0 0 1 0
box 0 0 1 1
<< labels >>
flabel metal1 s 0 0 2 2 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
rlabel metal4 s 0 0 5 5 0 VSSD
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 10 10
<< end >>
"""


def test_straps_become_metal_and_rects_are_counted():
    text, counts = MG.straps_to_metal(SMALL_MAG)
    assert counts == {"rmetal1": 3, "rm4": 1}
    assert "rmetal1" not in text and "<< rm4 >>" not in text
    assert text.count("<< metal1 >>") == 3 and text.count("<< metal4 >>") == 2
    assert text.count("rect ") == SMALL_MAG.count("rect ")
    assert "<< via1 >>\nrect 1 0 2 1\n" in text


def test_top_labels_go_before_end_and_subcell_labels_stay_out():
    flat, _ = MG.straps_to_metal(SMALL_MAG)
    out = MG.put_top_labels(flat, KIT_MAG, XRES)
    labels = out[out.index("<< labels >>"):]
    assert labels.endswith("<< end >>\n")
    assert "port 1 nsew signal input" in labels and labels.count("port ") == 2
    assert "sub_cell" not in labels and "/" not in labels
    assert "FIXED_BBOX" not in out          # the kit's properties are not copied
    with_props = flat.replace("<< end >>", "<< properties >>\nstring X 1\n<< end >>")
    out = MG.put_top_labels(with_props, KIT_MAG, XRES)
    assert out.index("<< labels >>") < out.index("<< properties >>")


def test_flat_copy_with_labels_or_without_end_fails():
    with_sub_labels = SMALL_MAG.replace(
        "<< end >>", "<< labels >>\nrlabel metal1 s 0 0 1 1 0 sub_cell_0/X[1]\n<< end >>")
    with pytest.raises(ExtractError, match=f"{XRES}.*already holds"):
        MG.put_top_labels(with_sub_labels, KIT_MAG, XRES)
    with pytest.raises(ExtractError, match=f"{XRES}.*no << end >>"):
        MG.put_top_labels(SMALL_MAG.replace("<< end >>\n", ""), KIT_MAG, XRES)
    with pytest.raises(ExtractError, match=f"{XRES}.*labels"):
        MG.put_top_labels(SMALL_MAG, KIT_MAG.replace("<< labels >>", "<< nolabels >>"), XRES)


# ------------------------------------------------------------------ include list, templates

def test_gpio_include_list_names_pad_by_its_metal4_label():
    pins = K.cell_pins(K.kit(), GPIO)
    names = MG.include_names(GPIO, pins)
    assert "PAD_A_NOESD_H" in names and "PAD" not in names
    assert len(names) == len(set(names)) == 28
    assert names == [n for n in names if n in {p.name for p in pins if p.is_signal}]
    hand = [K.Pin("PAD", 1, "signal", "bidirectional"),
            K.Pin("VSSD", 2, "ground", "inout"),
            K.Pin("PAD_A_NOESD_H", 3, "signal", "bidirectional"),
            K.Pin("IN", 4, "signal", "output")]
    assert MG.include_names(GPIO, hand) == ["PAD_A_NOESD_H", "IN"]
    assert MG.include_names(XRES, hand) == ["PAD", "PAD_A_NOESD_H", "IN"]


def test_templates_fill_and_reject_missing_or_unused_values(tmp_path):
    rc = MG.fill(MG.TCL_DIR / "extract_rc.tcl",
                 {"CELL": XRES, "INCLUDE": "extresist include " + MG.tcl_word("DM[0]")})
    assert "extresist include {DM[0]}" in rc and "@" not in rc
    assert rc.index("extresist include") < rc.index("extract all")
    assert "@" not in MG.fill(MG.TCL_DIR / "extract_c.tcl", {"CELL": XRES})
    assert "@" not in MG.fill(MG.TCL_DIR / "flatten.tcl", {"CELL": XRES, "MAG": "/k/x"})
    with pytest.raises(ExtractError, match="without a value"):
        MG.fill(MG.TCL_DIR / "extract_rc.tcl", {"CELL": XRES})
    with pytest.raises(ExtractError, match="absent placeholders"):
        MG.fill(MG.TCL_DIR / "extract_c.tcl", {"CELL": XRES, "INCLUDE": ""})
    with pytest.raises(ExtractError, match="missing"):
        MG.fill(tmp_path / "none.tcl", {})
    with pytest.raises(ExtractError, match="braced Tcl word"):
        MG.tcl_word("A}B")


def test_log_parsing():
    log = ("Magic 8.3 revision 629 - Compiled on x\n"
           'Warning:  Ports "PAD_A_NOESD_H" and "PAD" are electrically shorted.\n'
           'Warning:  Ports "PAD" and "PAD_A_NOESD_H" are electrically shorted.\n'
           "Nets extracted: 28 (1.000000)\n")
    assert MG.log_version(log) == "8.3.629"
    assert MG.log_nets_extracted(log) == 28
    assert MG.log_shorted_ports(log) == [("PAD", "PAD_A_NOESD_H")]
    assert MG.log_crash_lines(log) == []
    assert MG.log_nets_extracted("Nets output: 3 (1.0)\n") is None
    assert MG.log_version("no banner\n") is None
    assert MG.log_crash_lines('Error parsing "x.tcl": invalid command name "y"\n')


# ------------------------------------------------------------------ per-net figures

def _write(path: Path, text: str) -> Path:
    path.write_text(text, encoding="utf-8")
    return path


RC3 = """.subckt top A B VSS
X1 A.t1 g VSS VSS nfet w=1 l=1
R1 A A.n1 10
R2 A.n1 A.t1 20
C1 A VSS 1f
C2 A.n1 VSS 2f
C3 A.t1 B 3f
C4 A A.t1 5f
C5 B VSS 7f
.ends
"""


def test_per_net_total_on_three_nodes_by_hand(tmp_path):
    rc = N.read(_write(tmp_path / "rc.spice", RC3))
    comp = CK.Components(rc)
    assert comp.nodes("A") == {"A", "A.n1", "A.t1"}
    assert comp.nodes("B") == {"B"}
    # 1f + 2f + 3f; C4 has both ends on the net and counts 0
    assert CK.total_c(rc, comp.nodes("A")) == pytest.approx(6e-15, rel=1e-12, abs=0)
    c_only = N.read(_write(tmp_path / "c.spice", """.subckt top A B VSS
X1 A g VSS VSS nfet w=1 l=1
C1 A VSS 3f
C3 A B 3f
C5 B VSS 7f
.ends
"""))
    figs = CK.net_figures(rc, c_only, ["A", "B"], [], "VSS")
    a, b = figs
    assert (a.nodes, a.res, a.terminals) == (3, 2, 1)
    assert a.c_rc == pytest.approx(6e-15, rel=1e-9, abs=0) and a.c_c == pytest.approx(6e-15, rel=1e-9, abs=0)
    assert a.c_rc_pin == pytest.approx(1e-15, rel=1e-9, abs=0) and a.c_c_coupling == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert b.c_rc == pytest.approx(10e-15, rel=1e-9, abs=0) and b.rel_diff == pytest.approx(0.0, rel=1e-9, abs=0)
    assert CK.over_limit(figs) == []


def _pair(tmp_path, c_rc_f: float, c_c_f: float):
    rc = N.read(_write(tmp_path / "rc.spice",
                       f".subckt top A VSS\nR1 A A.n1 1\nC1 A.n1 VSS {c_rc_f}f\n.ends\n"))
    c_only = N.read(_write(tmp_path / "c.spice", f".subckt top A VSS\nC1 A VSS {c_c_f}f\n.ends\n"))
    return CK.net_figures(rc, c_only, ["A"], [], "VSS")


@pytest.mark.parametrize("c_rc, flagged", [(10.49, False), (10.51, True),
                                           (9.51, False), (9.49, True)])
def test_five_percent_just_past_the_limit_both_ways(tmp_path, c_rc, flagged):
    figs = _pair(tmp_path, c_rc, 10.0)
    assert bool(CK.over_limit(figs)) is flagged


def test_zero_c_only_total_with_rc_capacitance_is_flagged(tmp_path):
    figs = _pair(tmp_path, 1.0, 0.0)
    assert figs[0].rel_diff == float("inf") and CK.over_limit(figs)
    assert CK.rel_diff(0.0, 0.0) == 0.0


def test_merges_from_log_and_netlist_in_both_orders(tmp_path):
    pins = ["PAD", "PAD_A_NOESD_H", "IN"]
    for pairs in ([("PAD", "PAD_A_NOESD_H")], [("PAD_A_NOESD_H", "PAD")]):
        assert CK.merges_from_log(pairs, pins) == [["PAD", "PAD_A_NOESD_H"]]
    # a signal pin shorted to a supply shorted to another signal pin joins the two
    assert CK.merges_from_log([("IN", "VSSD"), ("VSSD", "PAD")], pins) == [["IN", "PAD"]]
    assert CK.merges_from_log([("IN", "VSSD")], pins) == []
    rc = N.read(_write(tmp_path / "m.spice", ".subckt top PAD PAD_A_NOESD_H IN\n"
                       "R1 PAD_A_NOESD_H PAD_A_NOESD_H.n0 1\nR2 PAD PAD_A_NOESD_H.n0 2\n.ends\n"))
    comp = CK.Components(rc)
    assert CK.merges_from_netlist(comp, pins) == [["PAD", "PAD_A_NOESD_H"]]
    assert CK.merges_from_netlist(comp, list(reversed(pins))) == [["PAD", "PAD_A_NOESD_H"]]
    c_only = N.read(_write(tmp_path / "mc.spice", ".subckt top PAD IN\n.ends\n"))
    nodes = CK.c_only_nodes(c_only, pins, [["PAD", "PAD_A_NOESD_H"]])
    assert nodes["PAD_A_NOESD_H"] == ["PAD"]
    with pytest.raises(CK.CheckError, match="PAD_A_NOESD_H"):
        CK.c_only_nodes(c_only, pins, [])


def test_peak_memory_is_the_greatest_run_in_both_orders():
    a = MG.MagicRun("a", "a.tcl", "a.log", 0, 1.0, 1000)
    b = MG.MagicRun("b", "b.tcl", "b.log", 0, 2.0, 3000)
    assert ST.peak_rss_mb([a, b]) == ST.peak_rss_mb([b, a]) == pytest.approx(3000 / 1024)


# ------------------------------------------------------------------ stage with a stub magic

STUB = """#!/bin/bash
script="${@: -1}"
kind="${script%%.tcl}"
[ -f "$STUB_DIR/$kind.segv" ] && kill -SEGV $$
[ -f "$STUB_DIR/$kind.log" ] && cat "$STUB_DIR/$kind.log"
if [ -d "$STUB_DIR/$kind.out" ]; then cp "$STUB_DIR/$kind.out/"* . ; fi
exit "$(cat "$STUB_DIR/$kind.rc" 2>/dev/null || echo 0)"
"""

FLAT = "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 1 1\n<< rmetal1 >>\nrect 1 0 2 1\n<< end >>\n"


def _netlist(pins, rc: bool, devices: int = 1) -> str:
    head = f".subckt {XRES}_flat " + " ".join(pins + ["VSSD"]) + "\n"
    body = []
    for i in range(devices):
        body.append(f"X{i} {'PAD.t0' if rc else 'PAD'} g VSSD VSSD nfet w=1 l=1")
    for i, p in enumerate(pins):
        if rc and p == "PAD":
            body += ["R0 PAD PAD.t0 2.5", "C900 PAD.t0 VSSD 0.4f", "C901 PAD VSSD 0.6f"]
        else:
            body.append(f"C{i} {p} VSSD 1f")
    return head + "\n".join(body) + "\n.ends\n"


@pytest.fixture
def stub(tmp_path, monkeypatch):
    """A stub magic on PATH and the outputs of a good run of the reset pad."""
    bin_dir, d = tmp_path / "bin", tmp_path / "stub"
    bin_dir.mkdir()
    d.mkdir()
    exe = bin_dir / "magic"
    exe.write_text(STUB)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STUB_DIR", str(d))
    pins = [p.name for p in K.cell_pins(K.kit(), XRES) if p.is_signal]
    for kind in ("flatten", "extract_rc", "extract_c"):
        (d / f"{kind}.out").mkdir()
    _write(d / "flatten.out" / f"{XRES}_flat.mag", FLAT)
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", _netlist(pins, rc=True))
    _write(d / "extract_c.out" / f"{XRES}.c.spice", _netlist(pins, rc=False))
    _write(d / "extract_c.out" / f"{XRES}_flat.ext", 'substrate "VSSD" 0 0\n')
    # the RC run's .ext: no coupling record, so coupling.py removes nothing here
    _write(d / "extract_rc.out" / f"{XRES}_flat.ext", "scale 1000 1 500000\n")
    _write(d / "extract_rc.log",
           f"Magic 8.3 revision 629 - stub\nNets extracted: {len(pins)} (1.000000)\n")
    _write(d / "extract_c.log", "Magic 8.3 revision 629 - stub\n")
    return d, pins, tmp_path / "out"


def test_stub_good_run_writes_report_pins_and_netlists(stub):
    d, pins, out = stub
    rep = extract("xres4v2", out)
    assert rep["status"] == "passed" and rep["magic_version"] == "8.3.629"
    assert rep["straps_to_metal"] == {"rmetal1": 1}
    assert rep["nets_extracted"] == rep["nets_asked"] == len(pins) == 15
    assert json.loads((out / "report.json").read_text())["cell"] == XRES
    got = json.loads((out / "pins.json").read_text())
    assert {p["name"] for p in got if p["class"] == "signal"} == set(pins)
    assert (out / f"{XRES}.rc.spice").is_file() and (out / f"{XRES}.c.spice").is_file()
    flat = (out / f"{XRES}_flat.mag").read_text()
    assert "<< rmetal1 >>" not in flat and "port 26 nsew signal bidirectional" in flat
    pad = next(n for n in rep["nets"] if n["pin"] == "PAD")
    assert (pad["nodes"], pad["res"], pad["terminals"]) == (2, 1, 1)
    assert pad["c_rc"] == pytest.approx(1e-15, rel=1e-9, abs=0)


def _fails(out, *patterns):
    with pytest.raises(ExtractError) as err:
        extract(XRES, out, log=lambda line: None)
    msg = str(err.value)
    assert XRES in msg
    for p in patterns:
        assert p in msg, msg
    assert not out.exists() and not list(out.parent.glob(".out.*"))
    return msg


def test_stub_segfault_fails(stub):
    d, _, out = stub
    _write(d / "extract_rc.segv", "")
    _fails(out, "RC extraction", "killed by signal 11")


def test_stub_flatten_segfault_fails(stub):
    d, _, out = stub
    _write(d / "flatten.segv", "")
    _fails(out, "flatten", "signal 11")


def test_stub_exit_zero_without_output_fails(stub):
    d, _, out = stub
    (d / "extract_c.out" / f"{XRES}.c.spice").unlink()
    _fails(out, "C-only extraction", "wrote no")


def test_stub_truncated_netlist_fails(stub):
    d, pins, out = stub
    text = _netlist(pins, rc=True)
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", text[:text.index(".ends")])
    _fails(out, "RC extraction", "no '.ends' line")


def test_stub_device_counts_differ_fails(stub):
    d, pins, out = stub
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", _netlist(pins, rc=True, devices=2))
    _fails(out, "device count differs", "RC netlist 2", "C-only netlist 1")
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", _netlist(pins, rc=True))
    _write(d / "extract_c.out" / f"{XRES}.c.spice", _netlist(pins, rc=False, devices=2))
    _fails(out, "device count differs", "RC netlist 1", "C-only netlist 2")


def test_stub_nonzero_exit_and_crash_line_fail(stub):
    d, _, out = stub
    _write(d / "extract_rc.rc", "3")
    _fails(out, "exited with status 3")
    (d / "extract_rc.rc").unlink()
    _write(d / "extract_c.log", 'Error parsing "extract_c.tcl": invalid command name "x"\n')
    _fails(out, "C-only extraction", "Error parsing")


def test_stub_one_net_short_of_the_count_fails(stub):
    d, pins, out = stub
    _write(d / "extract_rc.log",
           f"Magic 8.3 revision 629\nNets extracted: {len(pins) - 1} (0.93)\n")
    _fails(out, f"extracted {len(pins) - 1} nets of the {len(pins)}")
    _write(d / "extract_rc.log", "Magic 8.3 revision 629\n")
    _fails(out, "no 'Nets extracted:' line")


def test_stub_garbled_netlist_and_missing_port_fail(stub):
    d, pins, out = stub
    good = _netlist(pins, rc=True)
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", good.replace("R0 PAD", "Q0 PAD"))
    _fails(out, "RC netlist cannot be read", "element kind")
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", good.replace(" XRES_H_N ", " ", 1))
    _fails(out, "missing from the RC netlist's subckt ports: XRES_H_N")


def test_stub_merge_in_log_only_fails(stub):
    d, pins, out = stub
    _write(d / "extract_rc.log", f"Magic 8.3 revision 629\nNets extracted: {len(pins)} (1.0)\n"
           'Warning:  Ports "PAD" and "XRES_H_N" are electrically shorted.\n')
    _fails(out, "net merges disagree")


def test_stub_capacitance_past_the_limit_fails_by_net(stub):
    d, pins, out = stub
    text = _netlist(pins, rc=True).replace("C900 PAD.t0 VSSD 0.4f", "C900 PAD.t0 VSSD 0.46f")
    _write(d / "extract_rc.out" / f"{XRES}.rc.spice", text)
    _fails(out, "1 of 15 signal nets", "PAD +6.00%")


def tree(folder: Path) -> dict[str, bytes]:
    return {p.relative_to(folder).as_posix(): p.read_bytes()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def test_failed_extraction_leaves_no_folder_and_no_report(stub, tmp_path):
    """A crashing Magic after a good run: the good run's folder goes too, no temporary
    folder is left, and nothing under the repository's reports/ changes."""
    d, _, _ = stub
    build = tmp_path / "b"
    committed = tree(Path(__file__).resolve().parents[1] / "reports")
    main_extract(["xres4v2"], build, log=lambda line: None)
    assert (build / "extract" / "xres4v2" / "report.json").is_file()
    _write(d / "extract_rc.segv", "")
    with pytest.raises(ExtractError, match="signal 11"):
        main_extract(["xres4v2"], build, log=lambda line: None)
    assert list((build / "extract").iterdir()) == []
    assert tree(Path(__file__).resolve().parents[1] / "reports") == committed


def test_good_run_records_its_inputs_and_outputs(stub, tmp_path):
    from ucpad import record
    out = tmp_path / "b" / "extract" / "xres4v2"
    rep = extract(XRES, out, command="cmd x", log=lambda line: None)
    rec = rep["record"]
    assert rec["command"] == "cmd x" and rec["commit"]
    assert str(K.kit().cell_mag(XRES)) in rec["inputs"]
    assert {f"{XRES}.rc.spice", f"{XRES}.c.spice", "pins.json"} <= set(rec["outputs"])
    assert "report.json" not in rec["outputs"]
    assert str(out) in rep["flat_copy"] and ".tmp" not in json.dumps(rep)
    record.read_stage(tmp_path / "b", out, [out / "pins.json"])
    (out / "pins.json").write_text((out / "pins.json").read_text() + " ")
    with pytest.raises(record.StaleError, match="pins.json"):
        record.read_stage(tmp_path / "b", out, [out / "pins.json"])


def test_progress_lines_name_each_step_and_the_folder(stub, tmp_path):
    lines = []
    out = tmp_path / "b" / "extract" / "xres4v2"
    extract(XRES, out, log=lines.append)
    assert [line.split(": ")[1].rsplit(" ", 2)[0] for line in lines[:3]] == \
        ["flatten", "RC run", "C-only run"]
    assert all(line.endswith(" s") for line in lines[:3])
    assert lines[3] == f"extract xres4v2: wrote {out}" and len(lines) == 4


def test_peak_memory_of_no_run_raises():
    with pytest.raises(ExtractError, match="no Magic run"):
        ST.peak_rss_mb([])


def test_no_magic_on_path_fails(stub, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ExtractError, match=f"{XRES}.*no `magic` on PATH"):
        extract(XRES, tmp_path / "o")


def test_wrong_kit_name_fails(tmp_path):
    with pytest.raises(K.KitError, match="nokit"):
        extract(XRES, tmp_path / "o", kit="nokit")


def test_kit_layout_without_labels_fails_naming_the_file(tmp_path):
    k = K.Kit(name="sky130A", root=tmp_path / "kit")
    k.io_mag.mkdir(parents=True)
    (k.io_mag / f"{XRES}.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    with pytest.raises(ExtractError) as info:
        extract(XRES, tmp_path / "o", kit=k)
    assert str(k.io_mag / f"{XRES}.mag") in str(info.value) and "labels" in str(info.value)
    assert not (tmp_path / "o").exists()
