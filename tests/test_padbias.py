from __future__ import annotations

import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from ucpad import kit as kitmod
from ucpad.boolean import ExpressionError, evaluate, literals
from ucpad.kit import Kit, KitError
from ucpad.padbias import (BiasError, LibertyError, bias, check_mode, kit_liberty, load_modes,
                           mode_names, read_pad_liberty)

HAND_KIT = Kit(name="sky130A", root=Path(__file__).resolve().parent / "cases" / "kits" / "bias_pad")
HAND_CELL = "sky130_fd_io__top_xres4v2"
HAND_LIBERTY = HAND_KIT.io_lib / f"{HAND_CELL}_tt_tt_025C_1v80_3v30.lib"
HAND_MODES = {"xres4v2": {"buffer": {
    "arc": {"related_pin": "PAD", "pin": "Y"},
    "leakage_group": "lkgA",
    "levels": {"EN": 1, "SEL_H": 0, "DM[1]": 1, "DM[0]": 0},
    "dc_paths": {"BUS": {"ground": "VSSIO", "ohms": 1e9, "reason": "Capacitors only."}},
    "open": {"TIE": "Unused tie output."},
}}}
MODES = [("gpiov2", "output"), ("gpiov2", "input"), ("xres4v2", "input")]


def hand_bias(edit=None, corner="tt", vdd=1.8, vddio=3.3):
    modes = copy.deepcopy(HAND_MODES)
    if edit:
        edit(modes["xres4v2"]["buffer"])
    return bias("xres4v2", "buffer", corner, vdd, vddio, kit=HAND_KIT, modes=modes)


def kit_modes(cell, mode, edit):
    modes = load_modes()
    edit(modes[cell][mode])
    return modes


# BOOLEAN EXPRESSIONS

LEVELS = {"A": 1, "B": 0, "C": 0, "DM[2]": 1}


@pytest.mark.parametrize("text, expected", [
    ("A", True), ("!A", False), ("A'", False), ("(B)'", True), ("!!A", True),
    ("A&B", False), ("A & !B", True), ("A|B", True), ("B|C", False), ("A^B", True),
    ("A^A", False), ("A | B & C", True), ("(A | B) & C", False), ("!A ^ B", False),
    ("A & (B | DM[2])", True), ("  DM[2]&A  ", True), ("1", True), ("0 | B", False),
])
def test_expression_value(text, expected):
    assert evaluate(text, LEVELS) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A B", "A && B", "& A", "A $ B",
                                  "DM[", "A''(", "!"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError, match="expression"):
        evaluate(text, LEVELS)


def test_expression_with_an_unknown_pin_fails_naming_it():
    with pytest.raises(ExpressionError, match="pin OE_N has no level"):
        evaluate("A & !OE_N", LEVELS)


def test_literals_of_an_and_of_pins():
    assert literals("( !EN & DM[2] & PAD' )") == {"EN": 0, "DM[2]": 1, "PAD": 0}


@pytest.mark.parametrize("text, message", [("A | B", "not an AND"), ("A & !A", "both"),
                                           ("A & (B ^ C)", "not an AND")])
def test_literals_of_any_other_expression_fail(text, message):
    with pytest.raises(ExpressionError, match=message):
        literals(text)


# DC CHECK

RAIL = (0.0, 3.3)           # 10% of the swing is 0.33 V


@pytest.mark.parametrize("sense, low_out, high_out", [
    ("positive_unate", 0.329, 2.971), ("positive_unate", -0.329, 3.629),
    ("negative_unate", 2.971, 0.329), ("negative_unate", 3.629, -0.329),
])
def test_mode_check_holds_just_inside_ten_percent(sense, low_out, high_out):
    assert check_mode(sense, low_out, high_out, RAIL) == ""


@pytest.mark.parametrize("sense, low_out, high_out, side", [
    ("positive_unate", 0.331, 3.3, "input low"), ("positive_unate", 0.0, 2.969, "input high"),
    ("positive_unate", -0.331, 3.3, "input low"),
    ("negative_unate", 2.969, 0.0, "input low"), ("negative_unate", 3.3, 0.331, "input high"),
    ("negative_unate", 3.3, 3.3, "input high"),
])
def test_mode_check_fails_just_past_ten_percent(sense, low_out, high_out, side):
    failed = check_mode(sense, low_out, high_out, RAIL)
    assert failed.startswith(side) and "10%" in failed


def test_mode_check_measures_from_a_rail_above_ground():
    assert check_mode("positive_unate", 1.19, 2.81, (1.0, 3.0)) == ""
    assert "input low" in check_mode("positive_unate", 1.21, 3.0, (1.0, 3.0))


def test_mode_check_names_both_sides_when_both_fail():
    failed = check_mode("positive_unate", 3.3, 0.0, RAIL)
    assert "input low" in failed and "input high" in failed


@pytest.mark.parametrize("low_out, high_out", [(math.nan, 3.3), (0.0, math.nan), (None, 3.3),
                                               (0.0, None), (0.0, "x"), (math.inf, 3.3)])
def test_mode_check_fails_on_a_missing_or_nan_output(low_out, high_out):
    assert check_mode("positive_unate", low_out, high_out, RAIL) != ""


@pytest.mark.parametrize("sense, rail", [("non_unate", RAIL), ("positive_unate", (3.3, 0.0)),
                                         ("positive_unate", (0.0, math.nan)),
                                         ("positive_unate", None)])
def test_mode_check_fails_on_a_sense_or_rail_it_cannot_judge(sense, rail):
    assert check_mode(sense, 0.0, 3.3, rail) != ""


# KIT PAD LIBERTY

def test_kit_liberty_names_the_corners_files():
    names = {corner: kit_liberty(None, "gpiov2", corner).name for corner in kitmod.CORNERS}
    assert names == {"tt": "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib",
                     "ss": "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib",
                     "ff": "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"}


def test_kit_liberty_of_a_wrong_kit_corner_or_missing_file_fails():
    with pytest.raises(KitError, match="nokit"):
        kit_liberty("nokit", "gpiov2", "tt")
    with pytest.raises(KitError, match="corner 'sf'"):
        kit_liberty(None, "gpiov2", "sf")
    with pytest.raises(KitError, match="no pad Liberty for corner ss"):
        kit_liberty(HAND_KIT, "xres4v2", "ss")


def test_hand_liberty_is_read():
    liberty = read_pad_liberty(HAND_LIBERTY, HAND_CELL)
    assert dict(liberty.voltage_map) == {"VCCD": 1.8, "VDDIO": 3.3, "VSSD": 0.0, "VSSIO": 0.0}
    assert liberty.pg_pins["VSSIO"] == ("VSSIO", "primary_ground")
    assert liberty.pins["SEL_H"].related_power_pin == "VDDIO"
    assert liberty.pins["DM[0]"].related_ground_pin == "VSSD"       # from its bus
    assert [arc.timing_type for arc in liberty.arcs] == ["combinational", "combinational",
                                                         "three_state_enable"]
    assert liberty.leakage["lkgB"] == "EN & SEL_H & DM[1] & DM[0] & !PAD"
    assert liberty.thresholds["slew_upper_threshold_pct_rise"] == 80.0


def write_liberty(tmp_path, old, new, count=1):
    text = HAND_LIBERTY.read_text()
    assert old in text
    path = tmp_path / HAND_LIBERTY.name
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('\tvoltage_map("VCCD",1.800000);\n\tvoltage_map("VDDIO",3.300000);\n'
     '\tvoltage_map("VSSD",0.000000);\n\tvoltage_map("VSSIO",0.000000);\n', "",
     "library has no voltage_map"),
    ("\tslew_upper_threshold_pct_rise : 80.000000;\n", "", "no slew_upper_threshold_pct_rise"),
    ('\t\t\trelated_power_pin : "VDDIO";\n\t\t\trelated_ground_pin : "VSSIO";\n\t\t\tis_pad',
     '\t\t\trelated_ground_pin : "VSSIO";\n\t\t\tis_pad', "pin PAD has no related_power_pin"),
    ('\t\t\tvoltage_name : "VSSD";\n', "", "pg_pin VSSD has no voltage_name"),
    ('\t\t\t\trelated_pin : "PAD";\n', "", "timing group has no related_pin"),
    ('cell ("sky130_fd_io__top_xres4v2")', 'cell ("sky130_fd_io__top_gpiov2")',
     "0 cell groups named sky130_fd_io__top_xres4v2"),
    ('\t\t\tdirection : "inout";\n\t\t\trelated_power_pin : "VDDIO";\n\t\t\t'
     'related_ground_pin : "VSSIO";\n\t\t\tis_pad',
     '\t\t\tdirection : "inout";\n\t\t\tdirection : "input";\n\t\t\trelated_power_pin : '
     '"VDDIO";\n\t\t\trelated_ground_pin : "VSSIO";\n\t\t\tis_pad', "direction 2 times"),
    ('voltage_map("VCCD",1.800000)', 'voltage_map("VCCD",x)', "VCCD"),
])
def test_liberty_without_a_group_or_attribute_fails_naming_it(tmp_path, old, new, message):
    path = write_liberty(tmp_path, old, new)
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        read_pad_liberty(path, HAND_CELL)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.97])
def test_truncated_liberty_fails(tmp_path, cut):
    text = HAND_LIBERTY.read_text()
    path = tmp_path / HAND_LIBERTY.name
    path.write_text(text[:int(len(text) * cut)])
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        read_pad_liberty(path, HAND_CELL)


@pytest.mark.parametrize("old, new", [("related_pin : \"PAD\";", "related_pin \"PAD\";"),
                                      ("pg_pin (VCCD) {", "pg_pin (VCCD) {{"),
                                      ("\t}\n}\n", "\t}\n}\n}\n")])
def test_garbled_liberty_fails(tmp_path, old, new):
    path = write_liberty(tmp_path, old, new)
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        read_pad_liberty(path, HAND_CELL)


def test_missing_or_binary_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot be read"):
        read_pad_liberty(tmp_path / "none.lib", HAND_CELL)
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\xff\xfe}")
    with pytest.raises(LibertyError, match="cannot be read"):
        read_pad_liberty(path, HAND_CELL)


# BIAS OF THE HAND PAD

def test_hand_pad_bias():
    got = hand_bias()
    assert dict(got.levels) == {"EN": 1.8, "SEL_H": 0.0, "DM[1]": 1.8, "DM[0]": 0.0}
    assert got.rails["PAD"] == (0.0, 3.3) and got.rails["Y"] == (0.0, 1.8)
    assert (got.input_pin, got.output_pin, got.timing_sense) == ("PAD", "Y", "positive_unate")
    assert got.when == "( EN & !SEL_H & DM[1] & !DM[0] )"
    assert got.dc_paths["BUS"].ground == "VSSIO" and got.dc_paths["BUS"].ohms == 1e9
    assert got.open_pins == ("TIE",)
    assert got.ports == ("BUS", "DM[1]", "DM[0]", "EN", "PAD", "SEL_H", "TIE", "Y", "VCCD",
                         "VDDIO", "VSSD", "VSSIO")
    assert got.reasons["TIE"] == "Unused tie output."


def test_bias_is_read_only():
    got = hand_bias()
    with pytest.raises(dataclasses.FrozenInstanceError):
        got.when = None
    with pytest.raises(TypeError):
        got.levels["EN"] = 0.0


@pytest.mark.parametrize("edit, message", [
    (lambda m: m["open"].pop("TIE"), "no treatment for TIE"),
    (lambda m: m["levels"].pop("EN"), "no treatment for EN"),
    (lambda m: m["open"].update(BUS="Twice."),
     "more than one treatment for BUS (dc_path and open)"),
    (lambda m: m["open"].update(PAD="Twice."), "more than one treatment for PAD (open and input)"),
    (lambda m: m["levels"].update(VCCD=1), "more than one treatment for VCCD (supply and level)"),
    (lambda m: m["open"].update(NOPIN="No such pin."), "NOPIN not a pin"),
])
def test_pin_without_treatment_or_with_two_fails_naming_it(edit, message):
    with pytest.raises(BiasError, match=re.escape(message)):
        hand_bias(edit)


# SEL_H high lands on the other combinational arc, so the leakage group catches it.
@pytest.mark.parametrize("pin, message", [
    ("EN", "break the when .*EN"), ("DM[1]", r"break the when .*DM\[1\]"),
    ("DM[0]", r"break the when .*DM\[0\]"), ("SEL_H", "SEL_H = 1 differs from lkgA"),
])
def test_flipped_level_of_a_pin_in_the_when_fails_naming_it(pin, message):
    def flip(mode):
        mode["levels"][pin] = 1 - mode["levels"][pin]
    with pytest.raises(BiasError, match=message):
        hand_bias(flip)


def copy_kit(tmp_path) -> Kit:
    root = tmp_path / "kit"
    for part in ("lib", "spice"):
        source = HAND_KIT.root / "libs.ref" / "sky130_fd_io" / part
        target = root / "libs.ref" / "sky130_fd_io" / part
        target.mkdir(parents=True)
        for path in source.iterdir():
            (target / path.name).write_text(path.read_text())
    return Kit("sky130A", root)


def test_levels_that_hold_two_arcs_fail(tmp_path):
    k = copy_kit(tmp_path)
    path = k.io_lib / HAND_LIBERTY.name
    path.write_text(path.read_text().replace("( EN & SEL_H & DM[1] )", "( EN & DM[1] )"))
    with pytest.raises(BiasError, match=r"hold 2 combinational PAD to Y arcs"):
        bias("xres4v2", "buffer", "tt", 1.8, 3.3, kit=k, modes=HAND_MODES)


@pytest.mark.parametrize("when, message", [("( EN & & DM[1] )", "'&' where a pin belongs"),
                                           ("( EN & TIE )", "pin TIE has no level")])
def test_kit_when_that_cannot_be_judged_fails(tmp_path, when, message):
    k = copy_kit(tmp_path)
    path = k.io_lib / HAND_LIBERTY.name
    path.write_text(path.read_text().replace("( EN & SEL_H & DM[1] )", when))
    with pytest.raises(BiasError, match=re.escape(message)):
        bias("xres4v2", "buffer", "tt", 1.8, 3.3, kit=k, modes=HAND_MODES)


def test_garbled_or_missing_mode_table_fails_naming_it(tmp_path):
    path = tmp_path / "pad_modes.toml"
    path.write_text("[gpiov2.output\nlevels = 1\n")
    with pytest.raises(BiasError, match=re.escape(str(path))):
        load_modes(path)
    with pytest.raises(BiasError, match="cannot be read"):
        load_modes(tmp_path / "none.toml")


def test_change_with_its_reason_serves_another_arc():
    def edit(mode):
        mode["levels"].update({"SEL_H": 1, "DM[0]": 1})
        mode["leakage_group"] = "lkgB"
        mode["changes"] = {}
    got = hand_bias(edit)
    assert (got.timing_sense, got.when) == ("negative_unate", "( EN & SEL_H & DM[1] )")


@pytest.mark.parametrize("edit, message", [
    (lambda m: m["levels"].update({"DM[0]": 1}), "break the when"),
    (lambda m: m.update(leakage_group="lkgB"), "SEL_H = 0 differs from lkgB"),
    (lambda m: m.update(changes={"EN": "Kept high."}), "EN = 1 is given as a change"),
    (lambda m: m.update(changes={"TIE": "Not a level."}), "change of TIE, which has no level"),
    (lambda m: m.update(changes={"EN": ""}), "reason must be a sentence"),
    (lambda m: m.update(leakage_group="lkgNone"), "no leakage_power group lkgNone"),
    (lambda m: m.update(leakage_group="lkgOr"), "lkgOr"),
    (lambda m: m["dc_paths"]["BUS"].update(ground="VDDIO"), "VDDIO, which is no ground"),
    (lambda m: m["dc_paths"]["BUS"].update(ohms=0), "not a positive resistance"),
    (lambda m: m["dc_paths"]["BUS"].update(ohms=math.nan), "not a positive resistance"),
    (lambda m: m["dc_paths"]["BUS"].pop("reason"), "ground, ohms and reason"),
    (lambda m: m["levels"].update(EN=2), "EN = 2 is not 0 or 1"),
    (lambda m: m["levels"].update(EN=True), "is not 0 or 1"),
    (lambda m: m.update(arc={"related_pin": "PAD"}), "related_pin and pin"),
    (lambda m: (m["levels"].pop("SEL_H"), m["open"].update(PAD="Unused."),
                m.update(arc={"related_pin": "SEL_H", "pin": "Y"})), "no combinational SEL_H to Y"),
    (lambda m: m.update(extra=1), "unknown keys extra"),
    (lambda m: m.pop("leakage_group"), "has no leakage_group"),
])
def test_mode_that_does_not_fit_the_kit_fails(edit, message):
    with pytest.raises(BiasError, match=re.escape(message)):
        hand_bias(edit)


@pytest.mark.parametrize("edit, message", [
    (lambda m: (m["levels"].pop("EN"), m["open"].update(EN="Floating.")), "EN (input) as open"),
    (lambda m: (m["open"].pop("TIE"), m["levels"].update(TIE=1)), "TIE (output) as level"),
    (lambda m: (m["levels"].pop("SEL_H"), m["dc_paths"].update(
        SEL_H={"ground": "VSSIO", "ohms": 1e9, "reason": "Weak low."})),
     "SEL_H (input) as dc_path"),
])
def test_treatment_against_the_liberty_direction_fails(edit, message):
    with pytest.raises(BiasError, match=re.escape(message)):
        hand_bias(edit)


def test_unknown_mode_or_cell_fails():
    with pytest.raises(BiasError, match="no mode 'drive'"):
        bias("xres4v2", "drive", "tt", 1.8, 3.3, kit=HAND_KIT, modes=HAND_MODES)
    with pytest.raises(KitError, match="sky130_fd_io__top_sio"):
        bias("sky130_fd_io__top_sio", "buffer", "tt", 1.8, 3.3, kit=HAND_KIT, modes=HAND_MODES)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        bias("gpiov2", "output", "tt", 1.8, 3.3, kit="nokit")


@pytest.mark.parametrize("vdd, vddio, message", [
    (1.6, 3.3, "vdd = 1.6 V differs from VCCD = 1.8 V"),
    (1.8, 3.0, "vddio = 3.0 V differs from VDDIO = 3.3 V"),
    (1.8011, 3.3, "vdd = 1.8011 V"),
    (1.8, 3.2989, "vddio = 3.2989 V"),
])
def test_corner_supply_off_the_voltage_map_fails_naming_both(vdd, vddio, message):
    with pytest.raises(BiasError, match=re.escape(message)):
        hand_bias(vdd=vdd, vddio=vddio)


def test_corner_supply_within_a_millivolt_holds():
    assert hand_bias(vdd=1.8009, vddio=3.2991).supplies["VCCD"] == 1.8


def test_liberty_that_misses_a_subckt_pin_fails(tmp_path):
    k = copy_kit(tmp_path)
    k.io_spice.write_text(k.io_spice.read_text().replace("+ VCCD VDDIO", "+ EXTRA VCCD VDDIO"))
    with pytest.raises(LibertyError, match="missing EXTRA"):
        bias("xres4v2", "buffer", "tt", 1.8, 3.3, kit=k, modes=HAND_MODES)


# BIAS OF THE KIT'S PADS

def test_mode_names():
    assert mode_names("gpiov2") == ("output", "input")
    assert mode_names("sky130_fd_io__top_xres4v2") == ("input",)
    with pytest.raises(BiasError, match="no mode for sky130_fd_io__top_gpiov2"):
        mode_names("gpiov2", HAND_MODES)


def test_gpio_output_mode_at_tt():
    got = bias("gpiov2", "output", "tt", 1.8, 3.3)
    assert got.levels["DM[2]"] == 1.8 and got.levels["DM[0]"] == 0.0     # VCCD
    assert got.levels["ENABLE_H"] == 3.3                                # VDDIO
    assert got.levels["ENABLE_VDDIO"] == 1.8 and got.levels["OE_N"] == 0.0
    assert got.supplies["VSSA"] == 0.0 and got.supplies["VDDIO_Q"] == 3.3
    assert got.dc_paths["AMUXBUS_A"].ground == "VSSA"
    assert (got.input_pin, got.output_pin) == ("OUT", "PAD")
    assert got.rails["OUT"] == (0.0, 1.8) and got.rails["PAD"] == (0.0, 3.3)
    assert got.timing_sense == "positive_unate"
    assert literals(got.when) == {"OE_N": 0, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "SLOW": 0}
    assert got.thresholds["input_threshold_pct_rise"] == 50.0
    assert "OE_N" in got.reasons


def test_gpio_input_mode_at_tt():
    got = bias("gpiov2", "input", "tt", 1.8, 3.3)
    assert got.levels["DM[0]"] == 1.8 and got.levels["DM[2]"] == 0.0
    assert got.levels["OE_N"] == 1.8 and got.levels["INP_DIS"] == 0.0   # VCCHIB, VCCD
    assert (got.input_pin, got.output_pin) == ("PAD", "IN")
    assert got.rails["IN"] == (0.0, 1.8)
    assert literals(got.when) == {"IB_MODE_SEL": 0, "VTRIP_SEL": 0}


def test_reset_pad_at_tt():
    got = bias("xres4v2", "input", "tt", 1.8, 3.3)
    assert got.levels["ENABLE_H"] == 3.3 and got.levels["ENABLE_VDDIO"] == 1.8
    assert got.levels["INP_SEL_H"] == 0.0 and got.levels["DISABLE_PULLUP_H"] == 3.3
    assert got.rails["XRES_H_N"] == (0.0, 3.3) and got.rails["PAD"] == (0.0, 3.3)
    assert {pin: path.ground for pin, path in got.dc_paths.items()} == {"AMUXBUS_A": "VSSA",
                                                                       "AMUXBUS_B": "VSSA"}
    assert (got.input_pin, got.output_pin) == ("PAD", "XRES_H_N")


@pytest.mark.parametrize("corner", list(kitmod.CORNERS))
@pytest.mark.parametrize("cell, mode", MODES)
def test_every_mode_holds_at_every_corner_with_one_treatment_a_pin(cell, mode, corner):
    values = kitmod.CORNERS[corner]
    got = bias(cell, mode, corner, values["vdd"], values["vddio"])
    assert set(got.treatment) == set(got.ports) == set(kitmod.kit_ports(kitmod.kit(), got.cell))
    assert got.supplies["VCCD"] == values["vdd"] and got.supplies["VDDIO"] == values["vddio"]
    assert all(low < high for low, high in got.rails.values())


def test_kit_pad_at_a_corner_off_its_voltage_map_fails():
    with pytest.raises(BiasError, match="vdd = 1.6 V differs from VCCD = 1.8 V"):
        bias("gpiov2", "output", "tt", 1.6, 3.3)


def arc_pins(cell, mode):
    return sorted(literals(bias(cell, mode, "tt", 1.8, 3.3).when))


@pytest.mark.parametrize("cell, mode, pin", [(cell, mode, pin) for cell, mode in MODES
                                             for pin in arc_pins(cell, mode)])
def test_kit_mode_with_a_level_of_its_when_flipped_fails(cell, mode, pin):
    def flip(entry):
        entry["levels"][pin] = 1 - entry["levels"][pin]
    with pytest.raises(BiasError, match=re.escape(pin)):
        bias(cell, mode, "tt", 1.8, 3.3, modes=kit_modes(cell, mode, flip))


@pytest.mark.parametrize("cell, mode, pin", [("gpiov2", "output", "TIE_LO_ESD"),
                                             ("xres4v2", "input", "AMUXBUS_B")])
def test_kit_mode_without_a_pin_fails_naming_it(cell, mode, pin):
    def drop(entry):
        for kind in ("open", "dc_paths"):
            entry.get(kind, {}).pop(pin, None)
    with pytest.raises(BiasError, match=f"no treatment for {pin}"):
        bias(cell, mode, "tt", 1.8, 3.3, modes=kit_modes(cell, mode, drop))


def test_kit_mode_that_breaks_the_arc_when_names_the_pin():
    def enable_off(entry):
        entry["levels"]["OE_N"] = 1
    with pytest.raises(BiasError, match=r"break the when .*OE_N"):
        bias("gpiov2", "output", "tt", 1.8, 3.3, modes=kit_modes("gpiov2", "output", enable_off))
