"""Tests of the process kit and the cells' pins.

The real-kit cases read sky130A under $PDK_ROOT (/opt/pdk on this machine and in CI);
without it they fail, as a check that cannot run must.
"""

from __future__ import annotations

import pytest

from ucpad import kit as kitmod
from ucpad.kit import KitError, cell_name, cell_pins, kit, kit_ports, mag_labels, pins

GPIO = "sky130_fd_io__top_gpiov2"
XRES = "sky130_fd_io__top_xres4v2"


# --------------------------------------------------------------------------- kit()


def test_unknown_kit_fails_naming_it():
    with pytest.raises(KitError, match="nokit"):
        kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit("sky130A")


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kit("sky130A")


def test_default_kit_is_sky130a_under_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    k = kit()
    assert k.name == "sky130A"
    assert k.io_spice.is_file()


# --------------------------------------------------------------------------- cells


def test_cell_name_of_short_and_full_names():
    assert cell_name("gpiov2") == GPIO
    assert cell_name(XRES) == XRES


def test_cell_name_of_an_unknown_cell_fails_naming_it():
    with pytest.raises(KitError, match="top_analog_pad"):
        cell_name("sky130_fd_io__top_analog_pad")


def test_cell_mag_of_a_cell_the_kit_lacks_fails():
    with pytest.raises(KitError, match="sky130_fd_io__top_nocell"):
        kit().cell_mag("sky130_fd_io__top_nocell")


# --------------------------------------------------------------------------- pins()

MAG = """\
magic
tech sky130A
timestamp 0
<< metal2 >>
rect 0 0 100 66
<< labels >>
flabel metal3 s 0 0 10 66 3 FreeSans 520 90 0 0 PAD
port 1 nsew signal bidirectional
flabel comment s 50 50 50 50 0 FreeSans 200 0 0 0 drawn_by_hand
flabel metal2 s 20 0 30 66 3 FreeSans 520 90 0 0 XRES_H_N
port 3 nsew signal output
flabel metal2 s 0 0 10 66 3 FreeSans 520 90 0 0 PAD
port 1 nsew signal bidirectional
rlabel metal1 s 40 0 50 66 3 VSSD
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 100 66
<< end >>
"""


def test_pins_of_a_hand_written_label_section():
    got = pins(MAG)
    assert [(p.name, p.index, p.klass, p.direction) for p in got] == [
        ("PAD", 1, "signal", "bidirectional"),
        ("VSSD", 2, "ground", "bidirectional"),
        ("XRES_H_N", 3, "signal", "output"),
    ]
    assert [p.name for p in got if p.is_signal] == ["PAD", "XRES_H_N"]


def test_comment_label_without_port_is_no_pin():
    assert "drawn_by_hand" not in [p.name for p in pins(MAG)]


def test_port_number_carrying_two_names_fails():
    text = MAG.replace("rect 0 0 10 66 3 FreeSans 520 90 0 0 PAD\nport 1",
                       "rect 0 0 10 66 3 FreeSans 520 90 0 0 PAD\nport 3")
    text = text.replace("flabel metal2 s 0 0 10 66 3 FreeSans 520 90 0 0 PAD\nport 1",
                        "flabel metal2 s 0 0 10 66 3 FreeSans 520 90 0 0 PAD\nport 3")
    with pytest.raises(KitError, match="port 3 carries two names: XRES_H_N, PAD"):
        pins(text)


def test_port_line_without_its_label_fails():
    text = MAG.replace("<< labels >>\n", "<< labels >>\nport 9 nsew signal input\n")
    with pytest.raises(KitError, match="without its label"):
        pins(text)


def test_garbled_port_number_fails():
    text = MAG.replace("port 3 nsew signal output", "port x3 nsew signal output")
    with pytest.raises(KitError, match="x3"):
        pins(text)


def test_labels_without_any_port_fail():
    text = "\n".join(line for line in MAG.splitlines() if not line.startswith("port"))
    with pytest.raises(KitError, match="no port"):
        pins(text)


def test_mag_labels_without_a_labels_section_fails():
    text = MAG.replace("<< labels >>", "<< metal3 >>")
    with pytest.raises(KitError, match="labels"):
        mag_labels(text)


def test_mag_labels_stops_at_the_next_section():
    sec = mag_labels(MAG)
    assert sec.startswith("<< labels >>")
    assert "FIXED_BBOX" not in sec and "VSSD" in sec


# --------------------------------------------------------------------------- real kit


@pytest.mark.parametrize("cell, n_signal, n_all", [(GPIO, 29, 39), (XRES, 15, 25)])
def test_cell_pins_on_the_real_kit(cell, n_signal, n_all):
    got = cell_pins(kit(), cell)
    assert len([p for p in got if p.is_signal]) == n_signal
    assert len(got) == n_all
    assert len({p.name for p in got}) == n_all


def kit_subckt_ports(k, cell):
    """The .SUBCKT line of ``cell`` with its + continuations, read line by line."""
    words, inside = [], False
    for line in k.io_spice.read_text(encoding="utf-8", errors="replace").splitlines():
        tok = line.split()
        if inside:
            if line.startswith("+"):
                words += line[1:].split()
                continue
            if line.lstrip().startswith("*"):
                continue
            break
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            words, inside = tok[2:], True
    assert inside, f"{cell} not in {k.io_spice}"
    return words


@pytest.mark.parametrize("cell, n", [(GPIO, 39), (XRES, 25)])
def test_kit_ports_give_the_kits_spice_port_order(cell, n):
    k = kit()
    got = kit_ports(k, cell)
    assert got == kit_subckt_ports(k, cell)
    assert len(got) == n
    assert set(got) == {p.name for p in cell_pins(k, cell)}


def fake_kit(tmp_path, spice):
    """A Kit object whose SPICE view is a hand-written file (kit() is not asked)."""
    k = kitmod.Kit(name="sky130A", root=tmp_path)
    k.io_spice.parent.mkdir(parents=True)
    k.io_spice.write_text(spice)
    return k


def test_kit_ports_of_a_missing_cell_fail(tmp_path):
    k = fake_kit(tmp_path, ".SUBCKT sky130_fd_io__top_gpiov2_x A B\n+ C\n.ENDS\n")
    with pytest.raises(KitError, match=GPIO):
        kit_ports(k, GPIO)


def test_kit_ports_read_past_a_comment_inside_the_continuation(tmp_path):
    """SPICE drops comment lines before it joins + lines: the ports are A B C D."""
    k = fake_kit(tmp_path, f".SUBCKT {GPIO} A B\n* pins of the pad\n+ C D\nR1 A B 1\n.ENDS\n")
    assert kit_ports(k, GPIO) == ["A", "B", "C", "D"]


def test_kit_ports_of_a_subckt_line_with_every_port_on_continuations(tmp_path):
    """'.SUBCKT CELL' alone on its line, the ports on + lines: the ports are A B C."""
    k = fake_kit(tmp_path, f".SUBCKT {GPIO}\n+ A B\n+ C\nR1 A B 1\n.ENDS\n")
    assert kit_ports(k, GPIO) == ["A", "B", "C"]
