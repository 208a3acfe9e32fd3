"""Tests of the model-gap table, ngspice's bin rule and the substitution in the assembled
netlists."""

from __future__ import annotations

import concurrent.futures
import json
import os
import subprocess
from pathlib import Path

import pytest

from conftest import CELL, hand_kit, seal_extraction, two_pin_pad
from ucpad import builddir, modelgaps, record, reduce
from ucpad.assemble import assemble_cell
from ucpad.kit import Kit
from ucpad.modelgaps import ModelGapError

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "gpiov2-clamp-lines" / "gpiov2_lines.spice"
ESD = "sky130_fd_pr__esd_nfet_g5v0d10v5"
HAND = hand_kit("two_pin")

ENTRY = f"""
[[gap]]
model = "{ESD}"
w = 5.57
l = 0.6
substitute = {{ w = 17.5 }}
reason = "a clamp drawn under the least width of its model's bin"
"""


@pytest.fixture(scope="module")
def tt():
    return modelgaps.read_models(None, "tt")


@pytest.fixture(scope="module")
def gaps():
    return modelgaps.read_table()


def table(tmp_path: Path, text: str) -> list[modelgaps.Gap]:
    path = tmp_path / "gaps.toml"
    path.write_text(text)
    return modelgaps.read_table(path)


def hand_models(tmp_path: Path, body: str, corner: str = "tt") -> modelgaps.Models:
    """The models of a kit whose library is ``body`` in section tt."""
    folder = tmp_path / "kit" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(f"* hand-made library\n.lib tt\n{body}\n.endl tt\n")
    return modelgaps.read_models(Kit(name="sky130A", root=tmp_path / "kit"), corner)


CLAMP = f"""\
.option scale=1.0u
.subckt {ESD} d g s b
.param l=1 w=1 nf=1
M0 d g s b clamp_model l={{l}} w={{w}} nf={{nf}}
.model clamp_model.0 nmos lmin=0.5e-6 lmax=1e-6 wmin=10e-6 wmax=20e-6 level=54
.model clamp_model.1 nmos lmin=0.5e-6 lmax=1e-6 wmin=20e-6 wmax=40e-6 level=54
.ends
"""


# THE TABLE

def test_table_parses_with_a_reason_for_each_entry(gaps):
    assert [(g.model, g.w, g.l, dict(g.substitute)) for g in gaps] == [
        (ESD, 5.57, 0.6, {"w": 17.5}), (ESD, 5.4, 0.6, {"w": 17.5})]
    assert all(len(g.reason.split()) > 10 for g in gaps)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_entry_lacks_a_bin_and_its_substitute_has_one(corner, gaps):
    modelgaps.check_table(gaps, modelgaps.read_models(None, corner))


@pytest.mark.parametrize("text, words", [
    (ENTRY.replace('reason = "a clamp drawn under the least width of its model\'s bin"\n', ""),
     "reason is missing"),
    (ENTRY.replace("a clamp drawn under the least width of its model's bin", " "),
     "reason is empty"),
    (ENTRY + "device = \"X469\"\n", "unknown key device"),
    (ENTRY.replace("w = 5.57", "w = \"5.57\""), "w is not a positive number"),
    (ENTRY.replace("substitute = { w = 17.5 }", "substitute = 17.5"),
     "substitute is not a table"),
    (ENTRY.replace("{ w = 17.5 }", "{ w = -17.5 }"), "substitute w is not a positive number"),
    (ENTRY + ENTRY, "already"),
    ("[gaps]\n", "unknown key gaps"),
    (ENTRY.replace("[[gap]]", "[[gap]"), "not TOML"),
])
def test_garbled_table_fails_naming_the_file(tmp_path, text, words):
    with pytest.raises(ModelGapError, match=words) as caught:
        table(tmp_path, text)
    assert str(tmp_path / "gaps.toml") in str(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelGapError, match="cannot be read"):
        modelgaps.read_table(tmp_path / "none.toml")


def test_substitute_without_a_bin_fails(tmp_path, tt):
    gaps = table(tmp_path, ENTRY.replace("w = 17.5", "w = 17.4939"))
    with pytest.raises(ModelGapError, match="has no bin"):
        modelgaps.check_table(gaps, tt)
    line = f"X1 d g s b {ESD} w=5.57 l=0.6\n"
    with pytest.raises(ModelGapError, match="substitute of .* has no bin"):
        modelgaps.substitute_lines(line, "deck.sp", gaps, tt)


def test_entry_for_a_size_with_a_bin_fails(tmp_path, tt):
    with pytest.raises(ModelGapError, match="would replace a modelled size"):
        modelgaps.check_table(table(tmp_path, ENTRY.replace("w = 5.57", "w = 20")), tt)


def test_entry_for_a_model_the_kit_lacks_fails(tmp_path, tt):
    with pytest.raises(ModelGapError, match="not a device of the kit"):
        modelgaps.check_table(table(tmp_path, ENTRY.replace(ESD, "sky130_fd_pr__nfet_99v9")), tt)


# NGSPICE'S BIN RULE

@pytest.mark.parametrize("value, inside", [
    (10e-6, True), (20e-6, True), (15e-6, True),
    (10e-6 - 0.9e-9, True), (20e-6 + 0.9e-9, True),
    (10e-6 - 1.1e-9, False), (20e-6 + 1.1e-9, False),
])
def test_bin_limits_count_inside_within_one_nanometre(value, inside):
    assert modelgaps.in_bin(value, 10e-6, 20e-6) == inside


@pytest.mark.parametrize("w_um, inside", [
    (10.0, True), (20.0, True), (40.0, True), (9.9991, True), (40.0009, True),
    (9.9989, False), (40.0011, False),
])
def test_hand_bins_hold_both_ends_and_one_nanometre_past(tmp_path, w_um, inside):
    models = hand_models(tmp_path, CLAMP)
    (size,) = models.sizes(ESD, {"w": repr(w_um), "l": "0.6"}, "deck.sp:1")
    assert size.held == inside
    assert size.w == pytest.approx(w_um * 1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_bins_hold_their_sizes_in_either_order(tmp_path, order):
    lines = CLAMP.splitlines()
    cards = [line for line in lines if line.startswith(".model")]
    body = [line for line in lines if not line.startswith(".model")]
    at = body.index(".ends")
    models = hand_models(tmp_path, "\n".join(body[:at] + [cards[k] for k in order] + body[at:]))
    assert [models.sizes(ESD, {"w": w, "l": "0.6"}, "x")[0].held
            for w in ("15", "30", "45")] == [True, True, False]


def test_size_with_nf_needs_a_bin_both_ways_unless_wnflag(tmp_path):
    # The kit's start-up file sets ngbehavior=hsa, under which ngspice bins w/nf; a deck
    # without it bins w. Without .option wnflag both must have a bin.
    plain = hand_models(tmp_path / "plain", CLAMP)
    flagged = hand_models(tmp_path / "flagged", ".option wnflag=1\n" + CLAMP)
    narrow_fingers = {"w": "30", "l": "0.6", "nf": "4"}
    wide_fingers = {"w": "40", "l": "0.6", "nf": "2"}
    wide_total = {"w": "90", "l": "0.6", "nf": "4"}
    assert not plain.sizes(ESD, narrow_fingers, "x")[0].held
    assert plain.sizes(ESD, wide_fingers, "x")[0].held
    assert not plain.sizes(ESD, wide_total, "x")[0].held
    assert not flagged.sizes(ESD, narrow_fingers, "x")[0].held
    assert flagged.sizes(ESD, wide_total, "x")[0].held


def test_a_card_without_a_bin_suffix_holds_every_size(tmp_path):
    models = hand_models(tmp_path, CLAMP.replace("clamp_model.0", "clamp_model"))
    assert models.sizes(ESD, {"w": "500", "l": "9"}, "x")[0].held


@pytest.mark.parametrize("body, words", [
    (".include missing.spice", "missing.spice is missing"),
    (".include sky130.lib.spice", "include loop"),
    (CLAMP.replace(".ends\n", ""), "has no .ends"),
])
def test_unreadable_library_fails(tmp_path, body, words):
    with pytest.raises(ModelGapError, match=words):
        hand_models(tmp_path, body)


def test_library_without_the_corner_fails(tmp_path):
    with pytest.raises(ModelGapError, match="has no section .lib ff"):
        hand_models(tmp_path, CLAMP, corner="ff")


def test_kit_without_a_model_library_fails(tmp_path):
    with pytest.raises(ModelGapError, match="no model library"):
        modelgaps.read_models(Kit(name="sky130A", root=tmp_path), "tt")


def test_size_given_by_an_expression_the_check_cannot_read_fails(tmp_path):
    models = hand_models(tmp_path, CLAMP.replace("w={w}", "w={sqrt(w)}"))
    with pytest.raises(ModelGapError, match="cannot be evaluated"):
        models.sizes(ESD, {"w": "15", "l": "0.6"}, "deck.sp:3")


def deck(folder: Path, w: str) -> Path:
    path = folder / f"bin_{w}.sp"
    path.write_text(f"""* one esd_nfet_g5v0d10v5 at w={w} l=0.6
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt
X1 d g 0 0 {ESD} w={w} l=0.6
Vd d 0 1
Vg g 0 0
.control
op
print i(Vd)
.endc
.end
""")
    return path


def ngspice(path: Path) -> tuple[int, str]:
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(path.parent))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_check_and_ngspice_agree_just_inside_and_just_outside_wmin(tmp_path, tt):
    # wmin of the clamp's only bin is 17.495 um: 17.4941 lies 0.9 nm under it, 17.4939 1.1 nm.
    widths = {"17.4941": True, "17.4939": False}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(widths, pool.map(ngspice, [deck(tmp_path, w) for w in widths])))
    for w, inside in widths.items():
        code, log = runs[w]
        (size,) = tt.sizes(ESD, {"w": w, "l": "0.6"}, "deck")
        assert size.held == inside
        if inside:
            assert code == 0 and "i(vd) = " in log, log[-2000:]
        else:
            assert code != 0 and "could not find a valid modelname" in log, log[-2000:]


def test_ngspice_under_the_kit_start_up_file_bins_w_over_nf(tmp_path, tt):
    path = deck(tmp_path, "30")
    path.write_text(path.read_text().replace("w=30 l=0.6", "w=30 l=0.6 nf=2"))
    kit_start = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    code, log = ngspice(path)
    assert code == 0 and "i(vd) = " in log, log[-2000:]
    (path.parent / ".spiceinit").write_text(kit_start.read_text())
    code, log = ngspice(path)
    assert code != 0 and "could not find a valid modelname" in log, log[-2000:]
    (size,) = tt.sizes(ESD, {"w": "30", "l": "0.6", "nf": "2"}, "deck")
    assert not size.held


# SUBSTITUTION

def test_both_clamps_of_the_gpio_lines_are_substituted_and_nothing_else(tt, gaps):
    text = FIXTURE.read_text()
    new, done = modelgaps.substitute_lines(text, str(FIXTURE), gaps, tt)
    assert [(d["device"], d["line"], d["before"]["w"], d["after"]["w"]) for d in done] == [
        ("X469", 12, "5.57", "17.5"), ("X1474", 27, "5.57", "17.5")]
    assert all(d["after"] == dict(d["before"], w="17.5") for d in done)
    assert all(d["reason"] == gaps[0].reason for d in done)
    changed = [(a, b) for a, b in zip(text.split("\n"), new.split("\n")) if a != b]
    assert len(new.split("\n")) == len(text.split("\n"))
    assert [b for _, b in changed] == [a.replace(" w=5.57 ", " w=17.5 ") for a, _ in changed]
    assert [a.split()[0] for a, _ in changed] == ["X469", "X1474"]


def test_a_clamp_without_a_table_entry_fails_naming_it(tmp_path, tt):
    text = FIXTURE.read_text().replace("X1474 VDDIO_Q VSSD a_672_37681# VSSD "
                                       f"{ESD} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57",
                                       "X1474 VDDIO_Q VSSD a_672_37681# VSSD "
                                       f"{ESD} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=6")
    with pytest.raises(ModelGapError) as caught:
        modelgaps.substitute_lines(text, "gpio.spice", table(tmp_path, ENTRY), tt)
    message = str(caught.value)
    assert message.startswith("gpio.spice:27: device X1474")
    assert f"{ESD} w=6 l=0.6" in message and "no entry" in message


def test_width_on_a_continuation_line_is_replaced_there(tmp_path, tt, gaps):
    text = (f".subckt local IN GATE VGND NBODY\n"
            f"XI1 IN GATE VGND NBODY {ESD} m=1\n"
            f"* a comment between the lines\n"
            f"+ w=5.4 l=0.6 mult=1\n"
            f"+ sa=0.0 sb=0.0\n"
            f".ends\n")
    new, done = modelgaps.substitute_lines(text, "schematic.spice", gaps, tt)
    assert new == text.replace("+ w=5.4 ", "+ w=17.5 ")
    assert [(d["device"], d["line"]) for d in done] == [("XI1", 2)]


def test_instances_of_the_texts_own_subcircuits_are_passed_over(tt, gaps):
    text = (f".subckt {CELL}__PAD PAD PAD.t1\nR0 PAD PAD.t1 1\n.ends\n"
            f".subckt {ESD} a b\n.ends\n"
            f".subckt top PAD VSSD\n"
            f"X0 PAD PAD.t1 {CELL}__PAD\n"
            f"X1 PAD VSSD {ESD} w=5.57 l=0.6\n"
            f"X2 PAD VSSD VSSD VSSD unknown_device w=5.57 l=0.6\n"
            f".ends\n")
    assert modelgaps.substitute_lines(text, "top.sp", gaps, tt) == (text, [])


def test_size_set_by_a_parameter_is_checked_where_it_is_placed(tt, gaps):
    text = (".subckt inv in out vgnd\n"
            f"X8 out in vgnd vgnd {ESD} w=nw l=nl\n"
            ".ends\n"
            ".subckt top a b vgnd\n"
            "XI35 a b vgnd inv nw=20 nl=0.6\n"
            "XI36 b a vgnd inv nw={wide} nl=0.6\n"
            ".ends\n"
            ".param wide=30\n")
    assert modelgaps.substitute_lines(text, "top.sp", gaps, tt) == (text, [])
    with pytest.raises(ModelGapError, match="placed with w=5.57 l=0.6"):
        modelgaps.substitute_lines(text.replace("wide=30", "wide=5.57"), "top.sp", gaps, tt)


def test_kit_schematic_has_exactly_the_two_clamps_substituted():
    kit_spice = Kit(name="sky130A", root=Path(os.environ["PDK_ROOT"]) / "sky130A").io_spice
    text = kit_spice.read_text(encoding="utf-8", errors="replace")
    new, done = modelgaps.substitute_text(text, str(kit_spice))
    assert [(d["device"], d["line"], d["before"]["w"]) for d in done] == [
        ("XI1", 6367, "5.4"), ("XI1", 11198, "5.40")]
    assert sum(a != b for a, b in zip(text.split("\n"), new.split("\n"))) == 2


# ASSEMBLED NETLISTS

CLAMPS = (f"X2 VSSD VSSD a_1# VSSD {ESD} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6\n"
          f"X3 VDDIO VSSD a_1# VSSD {ESD} ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6\n")


def reduced_pad(tmp_path, rc, c_only, pins):
    """A build of the two-pin pad with ``rc`` as its extraction, reduced."""
    build = tmp_path / "build"
    folder = builddir.extract_dir(build, CELL)
    folder.mkdir(parents=True)
    (folder / "pins.json").write_text(json.dumps(pins))
    (folder / f"{CELL}.rc.spice").write_text(rc)
    (folder / f"{CELL}.c.spice").write_text(c_only)
    seal_extraction(build, folder)
    reduce.reduce_cell(build, CELL, HAND)
    return build


def test_assembler_writes_both_netlists_with_the_clamps_substituted(tmp_path, capsys):
    rc, c_only, pins = two_pin_pad()
    rc = rc.replace("R0 A A.n1 100\n", CLAMPS + "R0 A A.n1 100\n")
    build = reduced_pad(tmp_path, rc, c_only, pins)
    capsys.readouterr()

    out = assemble_cell(build, CELL, "tt", kit=HAND, proof=False)
    full = builddir.full_path(build, CELL, "tt")
    assert out == build / "tt" / f"{CELL}.sp" and full == build / "tt" / f"{CELL}.full.sp"
    progress = capsys.readouterr().out
    assert "no model bin: X2, X3 substituted" in progress and full.name in progress

    sealed = json.loads(record.netlist_record_path(out).read_text())
    assert sealed["record"]["outputs"] == {out.name: record.sha256_file(out),
                                           full.name: record.sha256_file(full)}
    assert str(modelgaps.TABLE) in sealed["record"]["inputs"]
    for path in (out, full):
        text = path.read_text()
        lines = text.splitlines()
        assert lines[0].startswith("* Generated by `ucpad assemble`")
        note = "* Devices without a model bin, substituted as model_gaps.toml says: X2 X3"
        assert lines[2 if path == out else 1] == note
        listed = sealed["substitutions"][path.name]
        assert [d["device"] for d in listed] == ["X2", "X3"]
        for d in listed:
            assert lines[d["line"] - 1].startswith(f"{d['device']} ")
            assert lines[d["line"] - 1].endswith(" w=17.5 l=0.6")
            assert d["before"]["w"] == "5.57" and d["after"]["ad"] == "3.767"
        assert " w=5.57 " not in text
        assert text.count(f".subckt {CELL} A B VDDIO VSSD\n") == 1

    whole = [line.split()[0] for line in full.read_text().splitlines()
             if line and line[0] in "XRC"]
    extracted = [line.split()[0] for line in rc.splitlines() if line and line[0] in "XRC"]
    assert sorted(whole) == sorted(extracted)


def test_assembler_fails_on_a_gap_without_an_entry_and_writes_nothing(tmp_path):
    rc, c_only, pins = two_pin_pad()
    rc = rc.replace("R0 A A.n1 100\n", CLAMPS.replace("w=5.57", "w=6") + "R0 A A.n1 100\n")
    build = reduced_pad(tmp_path, rc, c_only, pins)
    with pytest.raises(ModelGapError, match=f"device X2 \\({ESD} w=6 l=0.6\\)"):
        assemble_cell(build, CELL, "tt", kit=HAND, proof=False)
    assert not (build / "tt").exists() or list((build / "tt").iterdir()) == []
