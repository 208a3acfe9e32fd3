"""Tests of the flat SPICE reader."""

from __future__ import annotations

import re

import pytest

from ucpad.netlist import MAX_INCLUDE_DEPTH, NetlistError, read, read_all, read_text, spice_number

GOOD = """\
* NGSPICE file created from top.ext - technology: sky130A
.subckt top PAD IN
+ VSSD
* a comment between a line and its continuation
X0 IN a_1# VSSD VSSD
* comment inside a continued device line
+ sky130_fd_pr__nfet_01v8 ad=0.1p pd=1.2
+ w=0.42 l=0.15
R0 PAD PAD.n1 24.27
R1 PAD.n1
+ IN 1k
C0 PAD VSSD 0.129f
C1 IN a_1# -0
.ends
.end
"""


def write(tmp_path, text, name="top.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# --------------------------------------------------------------------------- numbers


@pytest.mark.parametrize("text, value", [
    ("0.129f", 0.129e-15),
    ("3p", 3e-12),
    ("10pF", 10e-12),         # letters after the suffix are ignored, as in SPICE
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("1M", 1e-3),             # M is milli in SPICE, not mega
    ("2k", 2e3),
    (".5u", 0.5e-6),
    ("24.27", 24.27),
    ("1e-3", 1e-3),
    ("-2.5e1n", -25e-9),
])
def test_spice_number_with_suffixes(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15, abs=0)


def test_spice_number_minus_zero_is_zero():
    assert spice_number("-0") == 0.0


@pytest.mark.parametrize("text", ["abc", "", "k1", "1..2", "f"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


# --------------------------------------------------------------------------- reading


def test_continuation_lines_and_comments_are_joined_and_dropped(tmp_path):
    net = read(write(tmp_path, GOOD), cell="top")
    assert net.name == "top"
    assert net.ports == ["PAD", "IN", "VSSD"]
    assert len(net.devices) == 1
    dev = net.devices[0]
    assert dev.nodes == ["IN", "a_1#", "VSSD", "VSSD"]
    assert dev.model == "sky130_fd_pr__nfet_01v8"
    assert dev.params == {"ad": "0.1p", "pd": "1.2", "w": "0.42", "l": "0.15"}
    assert dev.line == 5
    assert [(e.name, e.a, e.b) for e in net.res] == [("R0", "PAD", "PAD.n1"),
                                                    ("R1", "PAD.n1", "IN")]
    assert [e.value for e in net.res] == [24.27, 1e3]
    assert net.res[1].line == 10
    assert [e.value for e in net.caps] == pytest.approx([0.129e-15, 0.0], rel=1e-15, abs=0)
    assert net.nodes() == {"PAD", "IN", "VSSD", "a_1#", "PAD.n1"}


@pytest.mark.parametrize("bad, line, words", [
    ("R9 PAD IN", 4, "3 fields"),                   # R line with 3 fields
    ("C9 PAD IN abc", 4, "abc"),                    # C value not a number
    ("Q1 PAD IN VSSD npn", 4, "'Q'"),               # element letter not read
    ("R9 PAD IN 0", 4, "not positive"),             # 0 ohm wire
    ("R9 PAD IN -5", 4, "not positive"),            # negative wire
    ("X9 PAD", 4, "no model"),                      # device without a model
])
def test_garbled_line_names_file_and_line(tmp_path, bad, line, words):
    text = f"* title\n.subckt top PAD IN\nR0 PAD IN 1\n{bad}\n.ends\n"
    path = write(tmp_path, text)
    with pytest.raises(NetlistError) as err:
        read(path)
    msg = str(err.value)
    assert f"{path}:{line}:" in msg
    assert words in msg


def test_continuation_at_the_top_fails_naming_file_and_line(tmp_path):
    path = write(tmp_path, "* title\n+ PAD IN\n.subckt top PAD IN\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:2:.*continuation"):
        read(path)


def test_line_outside_subcircuit_fails(tmp_path):
    path = write(tmp_path, "R0 PAD IN 1\n.subckt top PAD IN\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:1:.*outside"):
        read(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="absent.spice"):
        read(path)


def test_file_without_ends_fails_as_truncated(tmp_path):
    path = write(tmp_path, ".subckt top PAD IN\nR0 PAD IN 1\nC0 PAD IN 1f\n")
    with pytest.raises(NetlistError, match=r"top has no \.ends"):
        read(path)


def test_empty_file_fails(tmp_path):
    path = write(tmp_path, "* only a comment\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        read_all(path)


def test_wrong_cell_name_names_both(tmp_path):
    path = write(tmp_path, GOOD)
    with pytest.raises(NetlistError) as err:
        read(path, cell="sky130_fd_io__top_gpiov2")
    assert "'top'" in str(err.value)
    assert "'sky130_fd_io__top_gpiov2'" in str(err.value)


TWO = """\
.subckt model_a a b
R0 a m 50
R1 m b 50
C0 m 0 2f
.ends model_a
.subckt top A B
Xa A B model_a
.ends top
"""


def test_read_all_two_subcircuits(tmp_path):
    subs = read_all(write(tmp_path, TWO))
    assert list(subs) == ["model_a", "top"]
    assert subs["model_a"].ports == ["a", "b"]
    assert len(subs["model_a"].res) == 2 and len(subs["model_a"].caps) == 1
    assert subs["top"].devices[0].model == "model_a"
    assert subs["top"].devices[0].nodes == ["A", "B"]


def test_read_of_a_file_with_two_subcircuits_fails(tmp_path):
    with pytest.raises(NetlistError, match="2 subcircuits"):
        read(write(tmp_path, TWO))


def test_subcircuit_defined_twice_fails(tmp_path):
    path = write(tmp_path, TWO + ".subckt model_a a b\nR0 a b 1\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:9:.*model_a is defined twice"):
        read_all(path)


def test_subckt_inside_subckt_fails(tmp_path):
    path = write(tmp_path, ".subckt top a b\n.subckt inner a b\n.ends\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:2:"):
        read_all(path)


# --------------------------------------------------------------------------- element names

DUPLICATE = """\
.subckt top A B VSSD
X1 A a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n1 10
C0 A VSSD 1f
{second}
.ends
"""


@pytest.mark.parametrize("second", [
    "X1 B a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "x1 B a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "r0 B B.n1 20",
    "C0 B VSSD 2f",
])
def test_element_named_twice_fails_naming_both_lines(tmp_path, second):
    path = write(tmp_path, DUPLICATE.format(second=second))
    name = second.split()[0]
    first = {"x1": 2, "r0": 3, "c0": 4}[name.lower()]
    with pytest.raises(NetlistError, match=rf"{path}:5: element {name} of \.subckt top is "
                                           rf"already named on line {first}"):
        read_all(path)


def test_same_element_name_in_two_subcircuits_is_read(tmp_path):
    subs = read_all(write(tmp_path, TWO + ".subckt other a b\nR0 a b 5\n.ends\n"))
    assert subs["other"].res[0].name == subs["model_a"].res[0].name == "R0"


def test_read_text_reads_as_a_file_is_read():
    subs = read_text(TWO, "models")
    assert list(subs) == ["model_a", "top"]
    assert subs["model_a"].path == "models"


@pytest.mark.parametrize("text, words", [
    ("", "models: no .subckt found"),
    (".include other.sp\n", "models:1: .include other.sp in a text that is not a file"),
    (".subckt a x\nR0 x 0 1\nR0 x 0 2\n.ends\n", "models:3: element R0"),
])
def test_read_text_of_a_bad_text_fails_naming_it(text, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        read_text(text, "models")


def test_bytes_that_are_not_utf8_fail_naming_file_and_line(tmp_path):
    path = tmp_path / "top.spice"
    path.write_bytes(b"* title\n.subckt top PAD IN\nR0 PAD I\xffN 1\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:3: not UTF-8 text \(byte 0xff\)"):
        read(path)


def test_included_file_that_is_not_utf8_fails_naming_it(tmp_path):
    (tmp_path / "models.sp").write_bytes(b".subckt m a\nC0 a 0 1\xe9f\n.ends\n")
    path = write(tmp_path, ".include models.sp\n.subckt top a\nXm a m\n.ends\n")
    with pytest.raises(NetlistError, match=r"models\.sp:2: not UTF-8"):
        read_all(path)


@pytest.mark.parametrize("value", ["1e999", "-1e999"])
def test_capacitor_that_is_not_finite_fails_naming_the_line(tmp_path, value):
    path = write(tmp_path, f".subckt top PAD IN\nR0 PAD IN 1\nC0 PAD IN {value}\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}:3: capacitor value {value} is not finite"):
        read(path)


def test_nodes_that_differ_only_in_case_fail_naming_both(tmp_path):
    path = write(tmp_path, ".subckt top PAD IN\nR0 PAD PAD.n1 1\nC0 pad.n1 IN 1f\n.ends\n")
    with pytest.raises(NetlistError, match=rf"{path}: nodes PAD.n1 and pad.n1 .*one node"):
        read(path)


def test_file_that_includes_itself_is_named_as_a_loop(tmp_path):
    path = write(tmp_path, ".include top.spice\n.subckt top a\nR0 a b 1\n.ends\n")
    with pytest.raises(NetlistError) as info:
        read_all(path)
    assert str(info.value) == f"{path}: .include loop: {path} includes {path}"


def test_loop_through_another_file_names_the_chain(tmp_path):
    top = write(tmp_path, ".include a.sp\n.subckt top x\nXa x a\n.ends\n")
    a = write(tmp_path, ".include b.sp\n.subckt a x\nR0 x 0 1\n.ends\n", "a.sp")
    b = write(tmp_path, '.include "a.sp"\n', "b.sp")
    with pytest.raises(NetlistError) as info:
        read_all(top)
    assert str(info.value) == f"{b}: .include loop: {a} includes {b} includes {a}"


def test_long_chain_without_a_loop_stops_at_the_depth_cap(tmp_path):
    for k in range(MAX_INCLUDE_DEPTH + 1):
        write(tmp_path, f".include f{k + 1}.sp\n", f"f{k}.sp")
    write(tmp_path, ".subckt m a\nR0 a 0 1\n.ends\n", f"f{MAX_INCLUDE_DEPTH + 1}.sp")
    with pytest.raises(NetlistError, match=f"nested deeper than {MAX_INCLUDE_DEPTH}: ") as info:
        read_all(tmp_path / "f0.sp")
    assert ".include loop" not in str(info.value)
    write(tmp_path, ".subckt m a\nR0 a 0 1\n.ends\n", f"f{MAX_INCLUDE_DEPTH}.sp")
    assert list(read_all(tmp_path / "f0.sp")) == ["m"]
