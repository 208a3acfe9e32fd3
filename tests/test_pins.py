"""Tests of pins.json against the kit cell's own pins (builddir.pins_by_class)."""

from __future__ import annotations

import json
import re

import pytest

from conftest import hand_kit
from ucpad import builddir, cli, record
from ucpad.errors import InputError
from ucpad.kit import Kit, KitError, cell_pins, kit

XRES = "sky130_fd_io__top_xres4v2"
GPIO = "sky130_fd_io__top_gpiov2"
HAND = hand_kit("two_pin")
HAND_PINS = [("A", "signal"), ("B", "signal"), ("VDDIO", "power"), ("VSSD", "ground")]


def write_pins(build, cell, pins) -> str:
    """pins.json of ``cell`` as the extraction writes it, from (name, class) pairs."""
    d = builddir.extract_dir(build, cell)
    d.mkdir(parents=True, exist_ok=True)
    path = d / "pins.json"
    path.write_text(json.dumps([{"name": name, "index": k, "class": klass,
                                 "direction": "bidirectional"}
                                for k, (name, klass) in enumerate(pins)], indent=1))
    return str(path)


def kit_pairs(cell):
    return [(p.name, p.klass) for p in cell_pins(kit(), cell)]


def test_pins_of_the_hand_kit_are_read_by_class(tmp_path):
    write_pins(tmp_path, XRES, HAND_PINS)
    assert builddir.pins_by_class(tmp_path, XRES, HAND) == {
        "signal": ["A", "B"], "power": ["VDDIO"], "ground": ["VSSD"]}


def test_pins_come_back_in_kit_order_whatever_the_file_order(tmp_path):
    write_pins(tmp_path, XRES, HAND_PINS[::-1])
    assert builddir.signal_pins(tmp_path, XRES, HAND) == ["A", "B"]


@pytest.mark.parametrize("pins, words", [
    (HAND_PINS[:3], "pin VSSD (ground) is missing"),
    (HAND_PINS[1:], "pin A (signal) is missing"),
    (HAND_PINS + [("C", "signal")], "pin C is not a pin of the kit cell"),
    (HAND_PINS[:3] + [("VSSD", "signal")], "pin VSSD is signal where the kit has ground"),
    ([("A", "power")] + HAND_PINS[1:], "pin A is power where the kit has signal"),
    (HAND_PINS + [("B", "signal")], "pin B is listed twice"),
])
def test_pins_differing_from_the_hand_kit_fail_naming_pin_cell_and_file(tmp_path, pins, words):
    path = write_pins(tmp_path, XRES, pins)
    with pytest.raises(InputError) as info:
        builddir.pins_by_class(tmp_path, XRES, HAND)
    message = str(info.value)
    assert words in message
    assert XRES in message and path in message


def test_every_difference_is_named(tmp_path):
    write_pins(tmp_path, XRES, [("A", "power"), ("C", "signal"), ("VDDIO", "power")])
    with pytest.raises(InputError) as info:
        builddir.pins_by_class(tmp_path, XRES, HAND)
    message = str(info.value)
    for words in ("pin B (signal) is missing", "pin VSSD (ground) is missing",
                  "pin C is not a pin of the kit cell", "pin A is power where the kit has signal"):
        assert words in message


def test_kit_layout_with_a_garbled_port_fails_naming_cell_and_file(tmp_path):
    mag = HAND.cell_mag(XRES).read_text().replace("port 1 nsew", "port x1 nsew")
    k = Kit(name="sky130A", root=tmp_path / "kit")
    k.io_mag.mkdir(parents=True)
    (k.io_mag / f"{XRES}.mag").write_text(mag)
    write_pins(tmp_path, XRES, HAND_PINS)
    with pytest.raises(KitError, match=rf"{XRES}: {re.escape(str(k.io_mag))}.*x1"):
        builddir.pins_by_class(tmp_path, XRES, k)


@pytest.mark.parametrize("text, words", [
    ('[\n{"name": "A", "class": "signal"},\n', "not valid JSON"),
    ("", "not valid JSON"),
    ('{"A": "signal"}', "not a list of pin records"),
    ('[{"class": "signal"}]', "has no name"),
    ('[{"name": "A", "class": "analog"}]', "no class of"),
    ('["A"]', "has no name or no class"),
    ('[{"name": "A", "class": ["signal"]}]', "no class of"),
    ('[{"name": "A", "class": {"signal": 1}}]', "no class of"),
])
def test_garbled_pins_json_fails_naming_cell_and_file(tmp_path, text, words):
    path = write_pins(tmp_path, XRES, HAND_PINS)
    with open(path, "w") as fh:
        fh.write(text)
    with pytest.raises(InputError) as info:
        builddir.pins_by_class(tmp_path, XRES, HAND)
    assert words in str(info.value)
    assert XRES in str(info.value) and path in str(info.value)


# ------------------------------------------------------------------ the real kit


@pytest.mark.parametrize("cell", [GPIO, XRES])
def test_pins_as_extracted_match_the_real_kit(tmp_path, cell):
    write_pins(tmp_path, cell, kit_pairs(cell))
    got = builddir.pins_by_class(tmp_path, cell)
    assert sum(len(v) for v in got.values()) == len(kit_pairs(cell))


@pytest.mark.parametrize("cell, pin", [(GPIO, "VSSD"), (XRES, "VSSD"), (GPIO, "DM[1]")])
def test_pin_left_out_against_the_real_kit_fails_naming_it(tmp_path, cell, pin):
    path = write_pins(tmp_path, cell, [p for p in kit_pairs(cell) if p[0] != pin])
    with pytest.raises(InputError, match=rf"pin {pin.replace('[', '.').replace(']', '.')} "
                                         rf"\(\w+\) is missing") as info:
        builddir.pins_by_class(tmp_path, cell)
    assert cell in str(info.value) and path in str(info.value)


# ------------------------------------------------------------------ the stages

TINY_RC = ".subckt {cell} PAD\nR0 PAD PAD.n1 10\nC0 PAD.n1 0 1f\n.ends\n"


def stage_build(tmp_path, cell, pin):
    """A build folder with pins.json less ``pin`` and a stub RC view: the pin check must
    fail before the RC view is used."""
    write_pins(tmp_path, cell, [p for p in kit_pairs(cell) if p[0] != pin])
    builddir.rc_netlist_path(tmp_path, cell).write_text(TINY_RC.format(cell=cell))
    record.seal_extraction(tmp_path, builddir.extract_dir(tmp_path, cell), cell,
                           "hand-made extraction")


# Verify and assemble read the reduction's record first; a pins.json edited after the
# reduction fails there as stale (tests/test_outputs.py), and a bad one never gets past reduce.
@pytest.mark.parametrize("stage, short, cell, pin", [
    ("reduce", "xres4v2", XRES, "VSSD"),
    ("reduce", "gpiov2", GPIO, "DM[1]"),
])
def test_stage_with_a_pin_left_out_exits_1_naming_it(tmp_path, capsys, stage, short, cell, pin):
    stage_build(tmp_path, cell, pin)
    assert cli.main(["--build", str(tmp_path), stage, "--cell", short]) == 1
    err = capsys.readouterr().err
    assert f"pin {pin} (" in err and "is missing" in err and "pins.json" in err
    assert "Traceback" not in err


def test_reduce_with_pins_json_not_valid_json_exits_1_naming_the_file(tmp_path, capsys):
    path = write_pins(tmp_path, XRES, kit_pairs(XRES))
    with open(path, "w") as fh:
        fh.write('[\n{"name": "PAD"\n')
    builddir.rc_netlist_path(tmp_path, XRES).write_text(TINY_RC.format(cell=XRES))
    record.seal_extraction(tmp_path, builddir.extract_dir(tmp_path, XRES), XRES,
                           "hand-made extraction")
    assert cli.main(["--build", str(tmp_path), "reduce", "--cell", "xres4v2"]) == 1
    err = capsys.readouterr().err
    assert path in err and "not valid JSON" in err and "Traceback" not in err
