"""Tests of figures() on a hand-made build folder.

A two-pin fake of sky130_fd_io__top_xres4v2 is extracted by hand (pins.json, the RC view
and the C-only view), reduced by reduce_cell and assembled by assemble_text; the release-1
figures of the assembled netlist are then checked against hand values, and against edits
of the assembled text that a model or the cell subcircuit could suffer.
"""

from __future__ import annotations

import dataclasses
import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import figures_of, hand_kit, two_pin_pad
from ucpad import builddir, mna
from ucpad import figures as figures_module
from ucpad.assemble import assemble_text
from ucpad.figures import FigureError, figures, main_figures, size_ratios
from ucpad.netlist import NetlistError, read
from ucpad.portnet import port_nets
from ucpad.record import StaleError
from ucpad.handover import ProofError

CELL = "sky130_fd_io__top_xres4v2"
PORTS = ["A", "B", "VDDIO", "VSSD"]
MA, MB = builddir.model_name(CELL, "A"), builddir.model_name(CELL, "B")

# Port net A: A -100- A.n1 -200- A.t1, device X0 on A.t1; grounded totals by hand:
# A 2 + 5 + 3 + 1 (C6 to the internal net a_1#) = 11 fF, B 4 + 7 + 6 = 17 fF.
# a_1#: 1 fF to A.n1 and 4 fF to VSSD = 5 fF in the RC view. C-only view: pins lumped;
# a_1# carries 1 + 4.5 = 5.5 fF there, so against the 5 fF that the assembled netlist
# keeps: |5 - 5.5| / 5.5 = 1/11.
RC, C_ONLY, PINS = two_pin_pad()
R_FULL = {"A": 300.0, "B": 800.0}
CTOT_FULL = {"A": 11e-15, "B": 17e-15}
# Largest M1 entry of each full net: K = -[2/3, 1/3] at A.n1 gives 2 + 6 (4/9) = 14/3 fF
# at A, and K = -[5/8, 3/8] at B.n1 gives 6 + 7 (9/64) fF at B.t1.
M1_MAX_FULL = {"A": 14 / 3 * 1e-15, "B": (6 + 63 / 64) * 1e-15}
LIMITS = {row["name"]: row for row in tomllib.loads(
    (Path(__file__).resolve().parents[1] / "signoff" / "ports.limits.toml").read_text())["spec"]}
GOALS = {row["figure"]: row for row in tomllib.loads(
    (Path(__file__).resolve().parents[1] / "signoff" / "ports.toml").read_text())["goal"]}
# Counted by hand from rc.spice: A has R0, R1 and C0, C1, C2, C6 on A, A.n1, A.t1; B has
# R2, R3 and C3, C4, C5 on B, B.n1, B.t1. Each model is two resistors and three
# capacitors on two ports and one internal node (test_models_are_two_resistor_chains).
FULL_SIZE = {"A": dict(r=2, c=4, nodes=3), "B": dict(r=2, c=3, nodes=3)}
MODEL_SIZE = dict(r=2, c=3, nodes=3)


KIT = hand_kit("two_pin")


@pytest.fixture(scope="module")
def build(hand_pad):
    return hand_pad(RC, C_ONLY, PINS, PORTS, KIT)


def run(build, tmp_path, text):
    return figures_of(build, tmp_path, text, KIT)


def elements(text: str, sub: str) -> dict[str, float]:
    """Values of the R and C lines of `.subckt sub` in ``text``, read by hand."""
    out, inside = {}, False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", sub]:
            inside = True
        elif inside and tok and tok[0] == ".ends":
            return out
        elif inside and tok and tok[0][0] in "RC":
            out[tok[0]] = float(tok[3])
    raise AssertionError(f"no .subckt {sub}")


def set_value(text: str, sub: str, name: str, value: float) -> str:
    """``text`` with element `name` of `.subckt sub` set to ``value``."""
    lines, inside, hit = text.splitlines(), False, False
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == [".subckt", sub]:
            inside = True
        elif inside and tok and tok[0] == ".ends":
            inside = False
        elif inside and tok and tok[0] == name:
            lines[i] = " ".join(tok[:3] + [repr(value)])
            hit = True
    assert hit, (sub, name)
    return "\n".join(lines) + "\n"


def drop_line(text: str, start: str) -> str:
    kept = [ln for ln in text.splitlines() if not ln.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1, start
    return "\n".join(kept) + "\n"


def add_line(text: str, line: str) -> str:
    """``text`` with ``line`` placed at the end of the cell's subcircuit."""
    return text.replace(f".ends {CELL}\n", f"{line}\n.ends {CELL}\n")


def copy_build(build, tmp_path):
    b, _ = build
    copy = tmp_path / "build"
    shutil.copytree(b, copy)
    return copy


def run_in(copy, tmp_path, text):
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    return figures(CELL, path, copy, KIT)


def series_r(text: str, sub: str) -> float:
    """Port-to-port resistance of a two-port model whose resistors are in series."""
    return sum(v for k, v in elements(text, sub).items() if k.startswith("R"))


# ------------------------------------------------------------------ the clean assembly


def test_models_are_two_resistor_chains(build):
    """The hand values below take each model's M0 as 1 / (sum of its R) between its two
    ports, and its Ctot as the sum of its C (all to ground): check that shape."""
    _, text = build
    for sub in (MA, MB):
        assert sorted(elements(text, sub)) == ["C1", "C2", "C3", "R1", "R2"]
        assert re.search(rf"^\.subckt {re.escape(sub)} \S+ \S+$", text, re.M)


def test_clean_assembly_figures(build, tmp_path):
    _, text = build
    f = run(build, tmp_path, text)
    ea, eb = elements(text, MA), elements(text, MB)
    assert f["nets_unreduced"] == 0
    assert f["nets_clamped"] == 0
    assert f["m0_rel_err"] < 1e-9
    assert f["m0_row_rel_err"] < 1e-9
    assert f["m1_rel_err"] < 1e-9
    assert f["ctotal_rel_err"] < 1e-9
    assert f["m0_row_residual"] < 1e-12
    assert f["min_r_ohm"] == min(v for e in (ea, eb) for k, v in e.items() if k[0] == "R")
    assert f["min_c_ff"] == pytest.approx(
        min(v for e in (ea, eb) for k, v in e.items() if k[0] == "C") * 1e15, rel=1e-15)
    assert f["internal_c_rel_err"] == 0.0
    assert f["internal_c_conly_rel_err"] == pytest.approx(1 / 11, rel=1e-12)


def test_clean_models_match_the_hand_totals(build):
    """Hand values of the full nets: A 300 ohm and 11 fF, B 800 ohm and 17 fF."""
    _, text = build
    for pin, sub in (("A", MA), ("B", MB)):
        assert series_r(text, sub) == pytest.approx(R_FULL[pin], rel=1e-12)
        caps = sum(v for k, v in elements(text, sub).items() if k[0] == "C")
        assert caps == pytest.approx(CTOT_FULL[pin], rel=1e-12, abs=0)


# ------------------------------------------------------------------ worst and least


@pytest.mark.parametrize("worse", ["A", "B"])
def test_m0_rel_err_reports_the_worse_net_in_either_order(build, tmp_path, worse):
    """R1 of the worse net's model 10% high, of the other 1% high. M0 of a series chain
    is 1/R [[1, -1], [-1, 1]], so the error is |R_full / R_model - 1|."""
    _, text = build
    subs = {"A": MA, "B": MB}
    hand = {}
    for pin, factor in ((worse, 1.10), ("B" if worse == "A" else "A", 1.01)):
        r1 = elements(text, subs[pin])["R1"]
        text = set_value(text, subs[pin], "R1", r1 * factor)
        hand[pin] = abs(R_FULL[pin] / series_r(text, subs[pin]) - 1)
    assert hand[worse] > hand["B" if worse == "A" else "A"]
    assert run(build, tmp_path, text)["m0_rel_err"] == pytest.approx(hand[worse], rel=1e-6)


@pytest.mark.parametrize("worse", ["A", "B"])
@pytest.mark.parametrize("figure, scale, quiet", [
    ("ctotal_rel_err", CTOT_FULL, "m0_rel_err"),
    # C2 is the pin's capacitor: M1 moves at the pin only, so 5% of its largest entry
    ("m1_rel_err", M1_MAX_FULL, "m0_row_rel_err"),
])
def test_c_figure_reports_the_worse_net_in_either_order(build, tmp_path, worse, figure, scale,
                                                        quiet):
    """C2 of the worse net's model raised by 5% of the net's scale, of the other by 1%."""
    _, text = build
    subs = {"A": MA, "B": MB}
    for pin, share in ((worse, 0.05), ("B" if worse == "A" else "A", 0.01)):
        c2 = elements(text, subs[pin])["C2"]
        text = set_value(text, subs[pin], "C2", c2 + share * scale[pin])
    f = run(build, tmp_path, text)
    assert f[figure] == pytest.approx(0.05, rel=1e-6)
    assert f[quiet] < 1e-9


@pytest.mark.parametrize("worse", ["A", "B"])
def test_m0_row_rel_err_reports_the_worse_net_in_either_order(build, tmp_path, worse):
    """R1 raised as in the m0_rel_err test. Both entries of a row move by |1/R_model - 1/R_full|
    against a diagonal of 1/R_full, so the row error is twice the m0_rel_err of the net."""
    _, text = build
    subs = {"A": MA, "B": MB}
    hand = {}
    for pin, factor in ((worse, 1.10), ("B" if worse == "A" else "A", 1.01)):
        r1 = elements(text, subs[pin])["R1"]
        text = set_value(text, subs[pin], "R1", r1 * factor)
        hand[pin] = 2 * abs(R_FULL[pin] / series_r(text, subs[pin]) - 1)
    f = run(build, tmp_path, text)
    assert f["m0_row_rel_err"] == pytest.approx(hand[worse], rel=1e-6)
    assert f["m0_rel_err"] == pytest.approx(hand[worse] / 2, rel=1e-6)


@pytest.mark.parametrize("least", ["A", "B"])
def test_min_r_ohm_is_the_least_in_either_model(build, tmp_path, least):
    """R2 of one model set to 3 ohm, of the other to 7 ohm: 3 ohm."""
    _, text = build
    text = set_value(text, MA, "R2", 3.0 if least == "A" else 7.0)
    text = set_value(text, MB, "R2", 3.0 if least == "B" else 7.0)
    assert run(build, tmp_path, text)["min_r_ohm"] == 3.0


@pytest.mark.parametrize("least", ["A", "B"])
def test_min_c_ff_is_the_least_in_either_model(build, tmp_path, least):
    """C3 of one model set to 0.2 fF, of the other to 0.3 fF: 0.2 fF."""
    _, text = build
    text = set_value(text, MA, "C3", 0.2e-15 if least == "A" else 0.3e-15)
    text = set_value(text, MB, "C3", 0.2e-15 if least == "B" else 0.3e-15)
    assert run(build, tmp_path, text)["min_c_ff"] == pytest.approx(0.2, rel=1e-12)


def test_negative_resistor_in_a_model_is_the_least(build, tmp_path):
    """A negative R is read as written (positive_r=False), so min_r_ohm goes below 0."""
    _, text = build
    text = set_value(text, MB, "R1", -5.0)
    assert run(build, tmp_path, text)["min_r_ohm"] == -5.0


# ------------------------------------------------------------------ locked limits


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_m1_rel_err_against_its_locked_limit(build, tmp_path, factor):
    """A's pin capacitor raised by factor x limit x the net's largest M1 entry."""
    _, text = build
    limit = LIMITS["gpiov2_m1"]["max"]
    c2 = elements(text, MA)["C2"]
    text = set_value(text, MA, "C2", c2 + factor * limit * M1_MAX_FULL["A"])
    f = run(build, tmp_path, text)["m1_rel_err"]
    assert f == pytest.approx(factor * limit, rel=1e-4)
    assert (f > limit) == (factor > 1)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_m0_row_rel_err_against_its_locked_limit(build, tmp_path, factor):
    """A's model resistance set to R_full / (1 + e / 2) for a row error e = factor x limit;
    m0_rel_err is then e / 2 and passes its own limit either way."""
    _, text = build
    limit = LIMITS["gpiov2_m0_row"]["max"]
    target = R_FULL["A"] / (1 + factor * limit / 2)
    text = set_value(text, MA, "R1", target - elements(text, MA)["R2"])
    f = run(build, tmp_path, text)
    assert f["m0_row_rel_err"] == pytest.approx(factor * limit, rel=1e-4)
    assert (f["m0_row_rel_err"] > limit) == (factor > 1)
    assert f["m0_rel_err"] <= LIMITS["gpiov2_m0"]["max"]


@pytest.mark.parametrize("clamped", [True, False])
def test_nets_clamped_against_its_locked_limit(build, tmp_path, clamped):
    """The clamp is read from the reduction's report: A's row set to clamped, or left."""
    _, text = build
    limit = LIMITS["gpiov2_clamped"]["max"]
    copy = copy_build(build, tmp_path)
    path = copy / "reduce" / "xres4v2" / "report.json"
    report = json.loads(path.read_text())
    for row in report["nets"]:
        row["clamped"] = clamped and row["net"] == "A"
    path.write_text(json.dumps(report))
    f = run_in(copy, tmp_path, text)["nets_clamped"]
    assert f == int(clamped)
    assert (f > limit) == clamped


# ------------------------------------------------------------------ the netlist as wired


def test_doubled_model_instance_fails(build, tmp_path):
    """A second instance of A's model doubles its M0 and M1: both errors are 1."""
    _, text = build
    f = run(build, tmp_path, add_line(text, f"X{MA}_again A A.t1 {MA}"))
    assert f["nets_unreduced"] == 1
    assert f["m0_rel_err"] == pytest.approx(1.0, rel=1e-9)
    assert f["m1_rel_err"] == pytest.approx(1.0, rel=1e-9)
    assert f["m0_rel_err"] > LIMITS["gpiov2_m0"]["max"]
    assert f["m1_rel_err"] > LIMITS["gpiov2_m1"]["max"]


def test_stray_capacitor_on_a_port_net_node_counts_in_its_ctot(build, tmp_path):
    """100 fF at cell level on A.t1, against A's 11 fF: 100 / 11."""
    _, text = build
    f = run(build, tmp_path, add_line(text, "Cstray A.t1 VSSD 100f"))
    assert f["nets_unreduced"] == 0
    assert f["ctotal_rel_err"] == pytest.approx(100e-15 / CTOT_FULL["A"], rel=1e-9)
    assert f["ctotal_rel_err"] > LIMITS["gpiov2_ctotal"]["max"]


def test_model_instance_of_b_deleted_leaves_b_without_a_network(build, tmp_path):
    """B's terminals are still in the cell, so its moments are taken: M0 = 0, error 1."""
    _, text = build
    f = run(build, tmp_path, drop_line(text, f"X{MB} "))
    assert f["m0_rel_err"] == 1.0
    assert f["ctotal_rel_err"] == 1.0


# ------------------------------------------------------------------ nets_unreduced


def test_model_instance_of_b_deleted_counts_one(build, tmp_path):
    _, text = build
    assert run(build, tmp_path, drop_line(text, f"X{MB} "))["nets_unreduced"] == 1


def test_model_instances_of_both_deleted_count_two(build, tmp_path):
    _, text = build
    text = drop_line(drop_line(text, f"X{MA} "), f"X{MB} ")
    assert run(build, tmp_path, text)["nets_unreduced"] == 2


def test_model_instance_with_its_terminals_swapped_counts_one(build, tmp_path):
    _, text = build
    text = text.replace(f"X{MB} B B.t1 {MB}", f"X{MB} B.t1 B {MB}")
    assert run(build, tmp_path, text)["nets_unreduced"] == 1


@pytest.mark.parametrize("line", ["R0 A A.n1 100", "R3 B.n1 B.t1 500"])
def test_full_network_resistor_left_in_the_cell_counts_its_net(build, tmp_path, line):
    _, text = build
    assert run(build, tmp_path, add_line(text, line))["nets_unreduced"] == 1


# ------------------------------------------------------------------ inputs that fail


def test_missing_netlist_fails_naming_it(build, tmp_path):
    b, _ = build
    path = tmp_path / "absent.sp"
    with pytest.raises((FigureError, NetlistError), match="absent.sp"):
        figures(CELL, path, b, KIT)


def test_netlist_without_the_cells_subckt_fails(build, tmp_path):
    _, text = build
    text = text.replace(f".subckt {CELL} ", ".subckt other ").replace(f".ends {CELL}\n",
                                                                     ".ends other\n")
    with pytest.raises(FigureError, match=CELL):
        run(build, tmp_path, text)


def test_garbled_line_fails_naming_file_and_line(build, tmp_path):
    """R1 of A's model with its value cut off."""
    _, text = build
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f".subckt {MA}")) + 1
    assert lines[k].startswith("R1 ")
    lines[k] = " ".join(lines[k].split()[:3])
    with pytest.raises(NetlistError, match=rf"{CELL}\.sp:{k + 1}:"):
        run(build, tmp_path, "\n".join(lines) + "\n")


def test_missing_c_only_view_fails(build, tmp_path):
    b, text = build
    copy = tmp_path / "build"
    shutil.copytree(b, copy)
    (copy / "extract" / "xres4v2" / f"{CELL}.c.spice").unlink()
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    with pytest.raises((NetlistError, StaleError), match=r"\.c\.spice"):
        figures(CELL, path, copy, KIT)


@pytest.mark.parametrize("stage, error", [("reduce", StaleError), ("verify", ProofError)])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_stage_report_fails_naming_it(build, tmp_path, stage, error, damage):
    """The reduction's clamp records and the step proof's PRIMA orders are read by figures."""
    _, text = build
    copy = copy_build(build, tmp_path)
    path = copy / stage / "xres4v2" / "report.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:200])
    with pytest.raises(error, match=r"report\.json"):
        run_in(copy, tmp_path, text)


def test_clamp_record_without_a_net_fails_naming_it(build, tmp_path):
    _, text = build
    copy = copy_build(build, tmp_path)
    path = copy / "reduce" / "xres4v2" / "report.json"
    report = json.loads(path.read_text())
    report["nets"] = [row for row in report["nets"] if row["net"] != "B"]
    path.write_text(json.dumps(report))
    with pytest.raises(FigureError, match=r"report\.json has no clamp record of port net B"):
        run_in(copy, tmp_path, text)


# ------------------------------------------------------------------ picks over the full nets


@pytest.mark.parametrize("worse", ["A", "B"])
def test_m0_row_residual_reports_the_worse_net_in_either_order(build, tmp_path, monkeypatch,
                                                               worse):
    """The residual of the full nets' M0 is round-off on a hand pad, so the moments are
    given residuals by hand: 3e-9 on the worse net, 1e-9 on the other."""
    _, text = build
    residuals = {worse: 3e-9, ("B" if worse == "A" else "A"): 1e-9}
    real = mna.moments

    def moments(G, C, ports, *args, names=None, clean=True, **kwargs):
        got = real(G, C, ports, *args, names=names, clean=clean, **kwargs)
        if names is not None and names[ports[0]] in residuals:
            got = dataclasses.replace(got, residual=np.full(len(ports),
                                                            residuals[names[ports[0]]]))
        return got

    monkeypatch.setattr(mna, "moments", moments)
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    f = figures(CELL, path, build[0], KIT, sources)
    assert f["m0_row_residual"] == 3e-9
    assert sources["m0_row_residual"] == f"port net {worse}"


@pytest.mark.parametrize("least", ["A", "B"])
def test_prima_psd_min_rel_reports_the_least_net_in_either_order(build, tmp_path, monkeypatch,
                                                                 least):
    """PRIMA's PSD ratio of the least net set to -2e-6, of the other to 5e-7."""
    _, text = build
    ratios = {least: -2e-6, ("B" if least == "A" else "A"): 5e-7}
    monkeypatch.setattr(figures_module, "prima_psd", lambda pm, net: ratios[net.name])
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    f = figures(CELL, path, build[0], KIT, sources)
    assert f["prima_psd_min_rel"] == -2e-6
    assert sources["prima_psd_min_rel"] == f"port net {least}"


@pytest.mark.parametrize("worse", ["A", "B"])
def test_sources_name_the_worse_net_of_each_model_figure(build, tmp_path, worse):
    """R1 of the worse net's model 10% high, of the other 1% high: the M0 figures are set
    by the worse net, the row figure at its pin."""
    _, text = build
    subs = {"A": MA, "B": MB}
    for pin, factor in ((worse, 1.10), ("B" if worse == "A" else "A", 1.01)):
        text = set_value(text, subs[pin], "R1", elements(text, subs[pin])["R1"] * factor)
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    figures(CELL, path, build[0], KIT, sources)
    assert sources["m0_rel_err"] == f"port net {worse}"
    assert sources["m0_row_rel_err"] == f"port net {worse} at terminal {worse}"
    assert sources["internal_c_conly_rel_err"] == "node a_1#"


@pytest.mark.parametrize("least", ["A", "B"])
def test_sources_name_the_least_element_in_either_model(build, tmp_path, least):
    """R2 and C3 of one model set to 3 ohm and 0.2 fF, of the other to 7 ohm and 0.3 fF."""
    _, text = build
    for pin, sub in (("A", MA), ("B", MB)):
        text = set_value(text, sub, "R2", 3.0 if pin == least else 7.0)
        text = set_value(text, sub, "C3", 0.2e-15 if pin == least else 0.3e-15)
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    figures(CELL, path, build[0], KIT, sources)
    model = MA if least == "A" else MB
    assert (sources["min_r_ohm"], sources["min_c_ff"]) == (f"R2 of {model}", f"C3 of {model}")


def test_bench_prints_each_source_below_its_figure_without_an_equals_sign(build, tmp_path,
                                                                         capsys, monkeypatch):
    # The netlist is edited on purpose, so the bench's refusal of a netlist that does not
    # match its record (tests/test_outputs.py) is taken out here.
    monkeypatch.setattr(figures_module, "read_netlist_record", lambda *args: {})
    _, text = build
    text = set_value(text, MA, "R1", elements(text, MA)["R1"] * 1.1)
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    assert main_figures("xres4v2", str(path), build[0], KIT) == 0
    lines = capsys.readouterr().out.splitlines()
    values = [ln for ln in lines if re.match(r"^\w+ = \S+$", ln)]
    notes = [ln for ln in lines if ln not in values]
    assert len(values) == 14
    assert all("=" not in ln for ln in notes)
    for note in notes:
        figure = note.split()[0]
        assert lines[lines.index(note) - 1].startswith(f"{figure} = ")
    assert "  m0_rel_err is set by port net A" in notes
    assert "  internal_c_conly_rel_err is set by node a_1#" in notes


def test_sources_name_the_pins_of_an_unreduced_net(build, tmp_path):
    _, text = build
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(drop_line(text, f"X{MB} "))
    figures(CELL, path, build[0], KIT, sources)
    assert sources["nets_unreduced"] == "signal pins B"


# ------------------------------------------------------------------ nets kept as extracted


def proof_with_a_miss(build, tmp_path, net: str = "A"):
    """A copy of the hand build whose step proof records a Liao-Dai miss of ``net``."""
    copy = copy_build(build, tmp_path)
    path = builddir.proof_report_path(copy, CELL)
    report = json.loads(path.read_text())
    report["figures"]["ld_misses"].append(dict(net=net, worst_excess_ps=0.5, far=f"{net}.t1",
                                               drive="pin"))
    path.write_text(json.dumps(report))
    return copy


def kept_assembly(copy, kept: set[str]) -> str:
    """The hand pad assembled by assemble_text with ``kept`` as extracted."""
    nl = read(copy / "extract" / "xres4v2" / f"{CELL}.rc.spice")
    nets = port_nets(nl, CELL, builddir.signal_pins(copy, CELL, KIT))
    models = {n.name: (builddir.reduce_dir(copy, CELL) / f"{builddir.model_name(CELL, n.name)}.sp")
              .read_text() for n in nets}
    text, _ = assemble_text(nl, CELL, nets, models, builddir.supply_pins(copy, CELL, KIT),
                            PORTS, "* assembled by a test", kept_full=kept)
    return text


@pytest.fixture
def kept_a(build, tmp_path):
    copy = proof_with_a_miss(build, tmp_path)
    return copy, kept_assembly(copy, {"A"})


def test_net_kept_as_extracted_is_judged_at_round_off(kept_a, tmp_path):
    copy, text = kept_a
    assert f"X{MA} " not in text and "R0 A A.n1 100.0" in text
    f = run_in(copy, tmp_path, text)
    assert f["nets_unreduced"] == 0
    for name in ("m0_rel_err", "m0_row_rel_err", "m1_rel_err", "ctotal_rel_err"):
        assert f[name] < 1e-12, name


@pytest.mark.parametrize("case, c_err", [("resistors deleted", 6 / 11),
                                          ("model instance deleted", 1.0)])
def test_kept_net_with_no_path_to_its_terminal_fails_locked_rows(build, kept_a, tmp_path,
                                                                  case, c_err):
    """A is kept as extracted, and its extracted resistors are deleted from the cell; or
    the netlist was assembled before the miss was recorded and A's model instance is
    deleted. Either way the pin A has no path to its terminal A.t1: M0 = 0 (error 1). The
    wired Ctot is what sits on A and A.t1 alone: 2 + 3 fF against 11 fF, or nothing where
    the capacitors went into the deleted model."""
    copy, text = kept_a
    if case == "resistors deleted":
        text = drop_line(drop_line(text, "R0 A A.n1 "), "R1 A.n1 A.t1 ")
    else:
        text = drop_line(build[1], f"X{MA} ")
    sources = {}
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    f = figures(CELL, path, copy, KIT, sources)
    assert f["nets_unreduced"] == 1 > LIMITS["xres4v2_nets_unreduced"]["max"]
    assert sources["nets_unreduced"] == "signal pins A"
    assert f["m0_rel_err"] == 1.0 > LIMITS["xres4v2_m0"]["max"]
    assert sources["m0_rel_err"] == "port net A"
    assert f["ctotal_rel_err"] == pytest.approx(c_err, rel=1e-12)


def test_kept_net_that_also_has_its_model_counts(kept_a, build, tmp_path):
    """A's model written beside its extracted RC: the network is doubled, M0 error 1."""
    copy, text = kept_a
    model = (builddir.reduce_dir(copy, CELL) / f"{MA}.sp").read_text()
    text = text.replace(f".subckt {CELL} ", model + f".subckt {CELL} ")
    f = run_in(copy, tmp_path, add_line(text, f"X{MA} A A.t1 {MA}"))
    assert f["nets_unreduced"] == 1
    assert f["m0_rel_err"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("edit, m0_err", [
    ("value", 10 / 310),        # A to A.t1 in series: 310 ohm against 300
    ("name", 0.0),
    ("nodes", None),            # A.t1 cut off: M0 = 0
])
def test_kept_net_whose_resistor_differs_from_the_extraction_counts(kept_a, tmp_path, edit,
                                                                    m0_err):
    """R1 (A.n1 to A.t1, 200 ohm) at 210 ohm, renamed, or moved from A.t1 to A."""
    copy, text = kept_a
    line = {"value": "R1 A.n1 A.t1 210.0", "name": "R9 A.n1 A.t1 200.0",
            "nodes": "R1 A.n1 A 200.0"}[edit]
    text = text.replace("R1 A.n1 A.t1 200.0", line)
    f = run_in(copy, tmp_path, text)
    assert f["nets_unreduced"] == 1
    assert f["m0_rel_err"] == pytest.approx(1.0 if m0_err is None else m0_err, rel=1e-9,
                                            abs=1e-12)


def test_kept_net_joined_to_another_net_counts_both(kept_a, tmp_path):
    copy, text = kept_a
    f = run_in(copy, tmp_path, add_line(text, "Rlink A.n1 B.t1 1k"))
    assert f["nets_unreduced"] == 2


def test_both_nets_kept_pass(build, tmp_path):
    copy = proof_with_a_miss(build, tmp_path, "B")
    path = builddir.proof_report_path(copy, CELL)
    report = json.loads(path.read_text())
    report["orders"]["A"]["status"] = "failed"
    path.write_text(json.dumps(report))
    text = kept_assembly(copy, {"A", "B"})
    f = run_in(copy, tmp_path, text)
    assert f["nets_unreduced"] == 0 and f["m0_rel_err"] < 1e-12


# ------------------------------------------------------------------ network size


def sized(path, copy):
    rows = []
    f = figures(CELL, path, copy, KIT, sizes=rows)
    return f, {row["net"]: row for row in rows}


def test_size_of_the_clean_assembly_is_counted_by_hand(build, tmp_path):
    """Models 2 x (2 R + 3 C) against 6 + 5 elements; 6 nodes either way."""
    _, text = build
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    f, rows = sized(path, build[0])
    for pin in ("A", "B"):
        assert rows[pin] == dict(net=pin, kept_full=False, model=MODEL_SIZE,
                                 full=FULL_SIZE[pin])
    assert f["ld_elements_ratio"] == pytest.approx(10 / 11, rel=1e-15)
    assert f["ld_nodes_ratio"] == 1.0


def test_capacitor_left_at_cell_level_on_a_port_net_counts_as_the_models(build, tmp_path):
    _, text = build
    path = tmp_path / f"{CELL}.sp"
    path.write_text(add_line(text, "Cstray A.t1 VSSD 100f"))
    f, rows = sized(path, build[0])
    assert rows["A"]["model"] == dict(MODEL_SIZE, c=4)
    assert f["ld_elements_ratio"] == 1.0


def test_net_kept_as_extracted_counts_its_full_network_on_both_sides(kept_a, tmp_path):
    """A kept: 6 + 5 elements over 6 + 5."""
    copy, text = kept_a
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    f, rows = sized(path, copy)
    assert rows["A"] == dict(net="A", kept_full=True, model=FULL_SIZE["A"], full=FULL_SIZE["A"])
    assert rows["B"]["model"] == MODEL_SIZE
    assert f["ld_elements_ratio"] == 1.0
    assert f["ld_nodes_ratio"] == 1.0


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_ld_elements_ratio_against_its_goal(factor):
    """Full networks of 1000 elements, models of factor x goal x 1000."""
    goal = GOALS["spec.xres4v2_ld_elements"]["max"]
    assert GOALS["spec.gpiov2_ld_elements"]["max"] == goal
    model = round(factor * goal * 1000)
    rows = [dict(net="A", model=dict(r=model - 100, c=100, nodes=50),
                 full=dict(r=600, c=400, nodes=500))]
    elements, nodes = size_ratios(rows)
    assert elements == pytest.approx(factor * goal, rel=1e-12)
    assert (elements > goal) == (factor > 1)
    assert nodes == 0.1


def test_net_missing_from_the_netlist_leaves_the_size_undefined(build, tmp_path, monkeypatch):
    """A.t1 renamed in the cell: A's terminals are not all there, so A has no wired network,
    both ratios are undefined and the bench fails, after writing its JSON."""
    monkeypatch.setattr(figures_module, "read_netlist_record", lambda *args: {})
    _, text = build
    head, cell = text.split(f".subckt {CELL} ")
    path = tmp_path / f"{CELL}.sp"
    path.write_text(head + f".subckt {CELL} " + cell.replace("A.t1", "A.x1"))
    f, rows = sized(path, build[0])
    assert rows["A"]["model"] is None and rows["B"]["model"] == MODEL_SIZE
    assert f["ld_elements_ratio"] is None and f["ld_nodes_ratio"] is None
    out = tmp_path / "figures.json"
    with pytest.raises(FigureError, match="ld_elements_ratio, ld_nodes_ratio undefined: .*"
                                          "no network in it for port nets A$"):
        main_figures("xres4v2", str(path), build[0], KIT, json_path=out)
    assert json.loads(out.read_text())["figures"]["ld_elements_ratio"] is None


def test_bench_json_holds_each_nets_counts(build, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(figures_module, "read_netlist_record", lambda *args: {})
    _, text = build
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    out = tmp_path / "figures.json"
    assert main_figures("xres4v2", str(path), build[0], KIT, json_path=out) == 0
    report = json.loads(out.read_text())
    assert report["generated_by"].startswith("python3 -m ucpad figures")
    assert [row["net"] for row in report["nets"]] == ["A", "B"]
    assert report["nets"][0]["full"] == FULL_SIZE["A"]
    assert report["figures"]["ld_elements_ratio"] == pytest.approx(10 / 11, rel=1e-15)
    assert "ld_elements_ratio = 0.909091" in capsys.readouterr().out.splitlines()


def test_bench_json_writes_an_infinite_figure_as_text(build, tmp_path, monkeypatch):
    monkeypatch.setattr(figures_module, "read_netlist_record", lambda *args: {})
    monkeypatch.setattr(figures_module, "figures",
                        lambda *args: dict(m0_rel_err=math.inf, ld_nodes_ratio=1.0))
    path = tmp_path / f"{CELL}.sp"
    path.write_text(build[1])
    out = tmp_path / "figures.json"
    assert main_figures("xres4v2", str(path), build[0], KIT, json_path=out) == 0
    assert "Infinity" not in out.read_text()
    assert json.loads(out.read_text())["figures"] == dict(m0_rel_err="inf", ld_nodes_ratio=1.0)


def test_garbled_netlist_fails_and_writes_no_json(build, tmp_path, monkeypatch):
    """R1 of B's model with its value cut off."""
    monkeypatch.setattr(figures_module, "read_netlist_record", lambda *args: {})
    _, text = build
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith(f".subckt {MB}")) + 1
    lines[k] = " ".join(lines[k].split()[:3])
    path = tmp_path / f"{CELL}.sp"
    path.write_text("\n".join(lines) + "\n")
    out = tmp_path / "figures.json"
    with pytest.raises(NetlistError, match=rf"{CELL}\.sp:{k + 1}:"):
        main_figures("xres4v2", str(path), build[0], KIT, json_path=out)
    assert not out.exists()
