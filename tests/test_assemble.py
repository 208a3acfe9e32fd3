"""Tests of the characterised netlist: port nets replaced by their models, coupling to an
unreduced net kept as a load at its other end, and the checks of the model files."""

from __future__ import annotations

from types import SimpleNamespace

import pytest

from ucpad.assemble import AssembleError, assemble_text
from ucpad.figures import internal_c_rel_err
from ucpad.kit import Kit, KitError, kit_ports
from ucpad.netlist import read, read_all
from ucpad.portnet import port_nets
from ucpad.builddir import model_name, reduce_dir
from ucpad.handover import ModelFileError, check_model, model_texts

CELL = "top"
# Port net OUT: pin OUT, wire nodes OUT.n1 and OUT.t1 (a device terminal on OUT.t1).
# n1 is an internal net coupled to OUT.n1 by 10 fF and nothing else; n2, n3 are internal
# nets with a capacitor between them; VSSD is a supply.
FLAT = """\
.subckt top OUT VSSD
X0 OUT.t1 n1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n2 n3 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 OUT OUT.n1 40
R1 OUT.n1 OUT.t1 60
C0 OUT.n1 n1 10f
C1 OUT.t1 VSSD 3f
C2 n2 n3 7f
C3 OUT OUT.t1 1f
.ends
"""
SUPPLIES = {"VSSD"}
PORTS = ["OUT", "VSSD"]
HEADER = "* characterised netlist of a test"
# A hand-written T model of OUT on its terminals OUT, OUT.t1 (values need not match).
MODEL = f"""\
.subckt {model_name(CELL, "OUT")} OUT OUT.t1
R0 OUT m 50
R1 m OUT.t1 50
C0 m 0 9f
C1 OUT 0 2f
C2 OUT.t1 0 3f
.ends {model_name(CELL, "OUT")}
"""


@pytest.fixture
def full(tmp_path):
    path = tmp_path / "top.rc.spice"
    path.write_text(FLAT)
    return read(path, cell=CELL)


def assembled(tmp_path, full, text=None):
    nets = port_nets(full, CELL, ["OUT"])
    if text is None:
        text, summary = assemble_text(full, CELL, nets, {"OUT": MODEL}, SUPPLIES, PORTS,
                                      HEADER)
    path = tmp_path / "top.sp"
    path.write_text(text)
    return nets, text, read_all(path)


def caps_at(sub, node):
    return [e for e in sub.caps if node in (e.a, e.b)]


def test_coupling_to_an_internal_net_moves_to_its_other_end(tmp_path, full):
    _, _, subs = assembled(tmp_path, full)
    top = subs[CELL]
    at_n1 = caps_at(top, "n1")
    assert len(at_n1) == 1
    e = at_n1[0]
    assert {e.a, e.b} == {"n1", "0"}
    assert e.value == full.caps[0].value        # exactly the 10 fF that was on OUT.n1


def test_capacitor_to_a_supply_is_dropped(tmp_path, full):
    _, _, subs = assembled(tmp_path, full)
    assert caps_at(subs[CELL], "VSSD") == []


def test_capacitor_between_internal_nets_is_kept_unchanged(tmp_path, full):
    _, _, subs = assembled(tmp_path, full)
    kept = [e for e in subs[CELL].caps if {e.a, e.b} == {"n2", "n3"}]
    assert [(e.name, e.value) for e in kept] == [("C2", full.caps[2].value)]


def test_port_net_is_replaced_by_its_model_on_its_terminals(tmp_path, full):
    _, _, subs = assembled(tmp_path, full)
    top = subs[CELL]
    name = model_name(CELL, "OUT")
    assert top.ports == PORTS
    assert top.res == []
    assert not any(n.startswith("OUT") for e in top.caps for n in (e.a, e.b))
    inst = [d for d in top.devices if d.model == name]
    assert len(inst) == 1 and inst[0].nodes == ["OUT", "OUT.t1"]
    assert inst[0].nodes == subs[name].ports
    assert [d.text for d in top.devices if d.model != name] == [d.text for d in full.devices]


def test_internal_c_of_the_assembled_netlist_is_unchanged(tmp_path, full):
    nets, _, subs = assembled(tmp_path, full)
    err, _ = internal_c_rel_err(full, subs[CELL], nets, SUPPLIES)
    assert err == 0.0


def test_internal_c_without_the_moved_capacitor_is_off_by_100_percent_at_n1(tmp_path, full):
    nets, text, _ = assembled(tmp_path, full)
    cut = "\n".join(line for line in text.splitlines()
                    if not (line.split() and line.split()[0].endswith("_kept")))
    assert cut != text.rstrip("\n")
    _, _, subs = assembled(tmp_path, full, cut + "\n")
    err, who = internal_c_rel_err(full, subs[CELL], nets, SUPPLIES)
    assert err == 1.0
    assert who == "n1"


def test_netlist_missing_a_kit_pin_fails_naming_it(full):
    nets = port_nets(full, CELL, ["OUT"])
    with pytest.raises(AssembleError, match="VDDIO"):
        assemble_text(full, CELL, nets, {"OUT": MODEL}, SUPPLIES, PORTS + ["VDDIO"], HEADER)


def test_port_net_without_a_model_text_fails_naming_it(full):
    nets = port_nets(full, CELL, ["OUT"])
    with pytest.raises(AssembleError, match="OUT"):
        assemble_text(full, CELL, nets, {}, SUPPLIES, PORTS, HEADER)


def test_model_name_replaces_brackets_and_marks():
    assert model_name("sky130_fd_io__top_gpiov2", "DM[0]") == "sky130_fd_io__top_gpiov2__DM_0_"
    assert model_name(CELL, "OUT") == "top__OUT"


def test_net_that_missed_the_step_gate_keeps_its_extracted_rc(tmp_path, full):
    nets = port_nets(full, CELL, ["OUT"])
    text, summary = assemble_text(full, CELL, nets, {}, SUPPLIES, PORTS, HEADER,
                                  kept_full={"OUT"})
    path = tmp_path / "top.sp"
    path.write_text(text)
    top = read_all(path)[CELL]
    assert summary["kept_full"] == ["OUT"] and summary["resistors_replaced"] == 0
    assert model_name(CELL, "OUT") not in text
    assert sorted((e.a, e.b, e.value) for e in top.res) == [
        ("OUT", "OUT.n1", 40.0), ("OUT.n1", "OUT.t1", 60.0)]
    # coupling to n1 stays where it was; the supply and in-net capacitors are kept too
    assert sorted((e.a, e.b) for e in top.caps) == [
        ("OUT", "OUT.t1"), ("OUT.n1", "n1"), ("OUT.t1", "VSSD"), ("n2", "n3")]


# ------------------------------------------------------------------ model checks

PAD = "sky130_fd_io__top_xres4v2"
# Two port nets: A with a device terminal on A.t1, B with one on B.t1.
PAD_FLAT = f"""\
.subckt {PAD} A B VSSD
X0 A.t1 n1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 B.t1 n1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.t1 40
R1 B B.t1 70
C0 A.t1 VSSD 3f
C1 B.t1 VSSD 4f
.ends
"""


def pad_model(net: str, ports: str | None = None, extra: str = "") -> str:
    """A one-resistor model of ``net`` from its pin to its device terminal."""
    name = model_name(PAD, net)
    return (f".subckt {name} {ports or f'{net} {net}.t1'}\nR0 {net} {net}.t1 50\n"
            f"{extra}.ends {name}\n")


@pytest.fixture
def pad_nets(tmp_path):
    path = tmp_path / "pad.rc.spice"
    path.write_text(PAD_FLAT)
    nl = read(path, cell=PAD)
    return nl, port_nets(nl, PAD, ["A", "B"])


def test_hand_models_of_the_pad_pass(pad_nets):
    _, nets = pad_nets
    for net in nets:
        sub = check_model(pad_model(net.name), PAD, net, "hand text")
        assert sub.ports == net.port_nodes


@pytest.mark.parametrize("text, words", [
    ("", "no .subckt found"),
    ("* nothing but a comment\n", "no .subckt found"),
    (pad_model("B"), f"defines {model_name(PAD, 'B')}, not {model_name(PAD, 'A')}"),
    (pad_model("A") + pad_model("B"), "holds 2 subcircuits"),
    (pad_model("A", "A.t1 A"), "its ports are not the net's terminals: the same names in "
                               "another order, first differing at port 1: A.t1 where the "
                               "net has A"),
    (pad_model("A", "A A.t1 A.n9"), "its ports are not the net's terminals: extra: A.n9"),
    (pad_model("A", "A"), "its ports are not the net's terminals: missing: A.t1"),
    (pad_model("A", "A A.n9"), "extra: A.n9; missing: A.t1"),
    (pad_model("A", "A A.t1 A"), "extra: A"),
    (pad_model("A", extra="X9 A A.t1 VSSD VSSD sky130_fd_pr__nfet_01v8\n"), "holds device X9"),
    (pad_model("A").replace("R0 A A.t1 50", "R0 A A.t1 fifty"), "not a SPICE number"),
    (pad_model("A", extra="r0 A 0 1\n"), "is already named on line 2"),
])
def test_bad_model_text_fails_naming_cell_net_and_file(pad_nets, text, words):
    _, nets = pad_nets
    with pytest.raises(ModelFileError) as info:
        check_model(text, PAD, nets[0], "hand text")
    message = str(info.value)
    assert words in message
    assert PAD in message and "port net A" in message and "hand text" in message


def wide_net(n: int):
    """A stand-in of a port net with terminals T0 .. T(n-1), as the pads' PAD nets have."""
    return SimpleNamespace(name="PAD", port_nodes=[f"T{k}" for k in range(n)])


def wide_model(ports: list[str]) -> str:
    name = model_name(PAD, "PAD")
    return f".subckt {name} {' '.join(ports)}\nR0 {ports[0]} {ports[1]} 5\n.ends {name}\n"


@pytest.mark.parametrize("change, words", [
    (lambda p: p + ["X1"], "its ports are not the net's terminals: extra: X1"),
    (lambda p: p[:40] + p[41:], "its ports are not the net's terminals: missing: T40"),
    (lambda p: p[:7] + ["X1"] + p[8:], "extra: X1; missing: T7"),
    (lambda p: p[:60] + [p[61], p[60]] + p[62:],
     "the same names in another order, first differing at port 61: T61 where the net has T60"),
    (lambda p: [f"X{k}" for k in range(12)] + p[12:],
     "extra: X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 and 2 more; "
     "missing: T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 and 2 more"),
])
def test_ports_of_a_wide_net_differ_in_a_short_message(change, words):
    """115 terminals: the message names what differs and never lists the ports whole."""
    net = wide_net(115)
    with pytest.raises(ModelFileError) as info:
        check_model(wide_model(change(list(net.port_nodes))), PAD, net, "hand text")
    message = str(info.value)
    assert message.endswith(words)
    assert len(message) < 250


@pytest.mark.parametrize("extra, words", [
    ("R1 A A.t1 -50\n", "holds R1 (A, A.t1) = -50.0 ohm on line 3"),
    ("C1 A.t1 0 -1e-15\n", "holds C1 (A.t1, 0) = -1e-15 F on line 3"),
    ("C1 A 0 -1e-15\nR1 A.t1 A -1\n", "holds R1 (A.t1, A) = -1.0 ohm on line 4; a model "
                                         "holds no negative R or C (2 such elements)"),
])
def test_model_with_a_negative_element_fails_naming_it(pad_nets, extra, words):
    _, nets = pad_nets
    with pytest.raises(ModelFileError) as info:
        check_model(pad_model("A", extra=extra), PAD, nets[0], "hand text")
    message = str(info.value)
    assert words in message
    assert PAD in message and "port net A" in message and "hand text" in message


def test_model_with_a_zero_capacitor_passes(pad_nets):
    _, nets = pad_nets
    sub = check_model(pad_model("A", extra="C1 A.t1 0 0\n"), PAD, nets[0], "hand text")
    assert [e.value for e in sub.caps] == [0.0]


def write_models(build, texts: dict[str, str]):
    d = reduce_dir(build, PAD)
    d.mkdir(parents=True)
    for net, text in texts.items():
        (d / f"{model_name(PAD, net)}.sp").write_text(text)
    return d


def test_model_files_of_the_pad_are_read(tmp_path, pad_nets):
    _, nets = pad_nets
    write_models(tmp_path / "build", {"A": pad_model("A"), "B": pad_model("B")})
    assert model_texts(tmp_path / "build", PAD, nets) == {"A": pad_model("A"),
                                                          "B": pad_model("B")}


@pytest.mark.parametrize("damage, words", [
    ("emptied", "no .subckt found"),
    ("replaced by A's model", f"defines {model_name(PAD, 'A')}, not {model_name(PAD, 'B')}"),
    ("missing", "is missing"),
])
def test_damaged_model_file_fails_naming_cell_net_and_file(tmp_path, pad_nets, damage, words):
    _, nets = pad_nets
    build = tmp_path / "build"
    text = {"emptied": "", "replaced by A's model": pad_model("A")}.get(damage, pad_model("B"))
    d = write_models(build, {"A": pad_model("A"), "B": text})
    path = d / f"{model_name(PAD, 'B')}.sp"
    if damage == "missing":
        path.unlink()
    with pytest.raises(ModelFileError) as info:
        model_texts(build, PAD, nets)
    message = str(info.value)
    assert words in message
    assert PAD in message and "port net B" in message and str(path) in message


def test_assembly_with_another_nets_model_text_fails(pad_nets):
    nl, nets = pad_nets
    with pytest.raises(ModelFileError, match=rf"port net B: model text of B defines "
                                            rf"{model_name(PAD, 'A')}"):
        assemble_text(nl, PAD, nets, {"A": pad_model("A"), "B": pad_model("A")}, {"VSSD"},
                      ["A", "B", "VSSD"], HEADER)


@pytest.mark.parametrize("make", ["missing", "folder"])
def test_kit_without_its_spice_view_fails_naming_it(tmp_path, make):
    k = Kit(name="sky130A", root=tmp_path)
    if make == "folder":
        k.io_spice.mkdir(parents=True)
    with pytest.raises(KitError, match=rf"xcell: kit sky130A has no SPICE view {k.io_spice}"):
        kit_ports(k, "xcell")


def test_capacitor_to_spice_ground_is_dropped_not_kept_from_0_to_0(tmp_path):
    path = tmp_path / "top.rc.spice"
    path.write_text(FLAT.replace(".ends", "C9 OUT.n1 0 2f\n.ends"))
    full = read(path, cell=CELL)
    nets = port_nets(full, CELL, ["OUT"])
    text, summary = assemble_text(full, CELL, nets, {"OUT": MODEL}, SUPPLIES, PORTS, HEADER)
    assert "C9" not in text and summary["caps_in_models"] == 3
