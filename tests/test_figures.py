"""Tests of the release-1 figures."""

from __future__ import annotations

import math

import numpy as np
import pytest

from ucpad.figures import (FigureError, Pick, internal_c_conly_rel_err, internal_c_rel_err,
                           model_moments, node_totals, rel_m0_err, rel_row_err, worst_row)
from ucpad.netlist import Element, Netlist, read_all

R, C = 200.0, 30e-15


def model(tmp_path, body, ports="a b", name="top__PAD"):
    path = tmp_path / "model.sp"
    path.write_text(f".subckt {name} {ports}\n{body}.ends\n")
    return read_all(path, positive_r=False)[name]


# Liao-Dai T branch of a uniform line (R, C) between ports a and b: arms R/2, centre
# 2C/3, port capacitors Cii = C/6 each (the M1 row sum would give C/2 and count C twice).
T = f"""\
R0 a m {R / 2!r}
R1 m b {R / 2!r}
C0 m 0 {2 * C / 3!r}
C1 a 0 {C / 6!r}
C2 0 b {C / 6!r}
"""


def test_t_model_gives_m0_and_ctot(tmp_path):
    """K = G_ii^-1 G_ip = -[1/2, 1/2] at the centre m, so
    M0 = diag(2/R, 2/R) - (2/R)(1/2) [[1, 1], [1, 1]] = 1/R [[1, -1], [-1, 1]];
    M1 = diag(C/6, C/6) + (2C/3)(1/4) [[1, 1], [1, 1]] = [[C/3, C/6], [C/6, C/3]],
    the line's own M1, and 1^T M1 1 = C."""
    m = model_moments(model(tmp_path, T), ["a", "b"])
    assert np.allclose(m.m0, np.array([[1, -1], [-1, 1]]) / R, rtol=1e-12, atol=0)
    assert np.allclose(m.m1, np.array([[C / 3, C / 6], [C / 6, C / 3]]), rtol=1e-12, atol=0)
    assert m.ctot == pytest.approx(C, rel=1e-12)


def test_model_moments_follow_the_nets_port_order(tmp_path):
    """Unequal port capacitors: the order given, not the .subckt line's, sets the rows."""
    body = T.replace(f"C2 0 b {C / 6!r}", f"C2 0 b {C!r}")
    ab = model_moments(model(tmp_path, body), ["a", "b"])
    ba = model_moments(model(tmp_path, body), ["b", "a"])
    assert ab.m1[1, 1] > ab.m1[0, 0]
    assert np.allclose(ba.m1, ab.m1[::-1, ::-1], rtol=1e-12, atol=0)


def test_model_with_a_device_line_fails(tmp_path):
    body = T + "X0 a b VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    with pytest.raises(FigureError, match="device X0"):
        model_moments(model(tmp_path, body), ["a", "b"])


def test_model_whose_ports_differ_from_the_terminals_fails(tmp_path):
    with pytest.raises(FigureError, match="differ"):
        model_moments(model(tmp_path, T), ["a", "c"])
    with pytest.raises(FigureError, match="differ"):
        model_moments(model(tmp_path, T, ports="a b c"), ["a", "b"])


def test_model_resistor_to_ground_is_measured_in_m0(tmp_path):
    """A resistor to ground is stamped, not refused: 1 Mohm at b adds 1e-6 S to m0_bb,
    so M0's row b no longer sums to 0 and m0_rel_err sees it; a negative one is read as
    it is (min_r_ohm judges it)."""
    base = model_moments(model(tmp_path, T), ["a", "b"]).m0
    grounded = model_moments(model(tmp_path, T + "R2 b 0 1meg\n"), ["a", "b"]).m0
    assert grounded[1, 1] - base[1, 1] == pytest.approx(1e-6, rel=1e-9)
    assert grounded[0, 0] == pytest.approx(base[0, 0], rel=1e-12)
    neg = model_moments(model(tmp_path, T + "R2 b 0 -1meg\n"), ["a", "b"]).m0
    assert neg[1, 1] - base[1, 1] == pytest.approx(-1e-6, rel=1e-9)


def test_model_resistor_with_both_ends_on_ground_fails(tmp_path):
    with pytest.raises(FigureError, match="R9"):
        model_moments(model(tmp_path, T + "R9 0 0 1k\n"), ["a", "b"])


def test_model_with_a_capacitor_on_ground_only_fails(tmp_path):
    with pytest.raises(FigureError, match="C9"):
        model_moments(model(tmp_path, T + "C9 0 0 1f\n"), ["a", "b"])


# --------------------------------------------------------------------------- rel_m0_err

FULL = np.array([[2.0, -2.0], [-2.0, 2.0]])


@pytest.mark.parametrize("big_at", [(0, 0), (0, 1)])
def test_rel_m0_err_takes_the_largest_entry_in_either_position(big_at):
    """Errors 0.2 and 0.1 on entries of a full M0 of largest magnitude 2: 0.1."""
    small_at = (0, 1) if big_at == (0, 0) else (0, 0)
    mod = FULL.copy()
    mod[big_at] += 0.2
    mod[small_at] -= 0.1
    assert rel_m0_err(mod, FULL) == pytest.approx(0.1, rel=1e-12)


def test_rel_m0_err_of_a_zero_full_m0():
    zero = np.zeros((2, 2))
    assert rel_m0_err(zero, zero) == 0.0
    assert rel_m0_err(zero + np.array([[0, 1e-30], [0, 0]]), zero) == math.inf


def test_rel_m0_err_of_a_nan_is_inf():
    assert rel_m0_err(FULL + np.array([[0, math.nan], [0, 0]]), FULL) == math.inf


# --------------------------------------------------------------------------- rel_row_err


@pytest.mark.parametrize("worse", [0, 1])
def test_rel_row_err_takes_the_worse_row_in_either_position(worse):
    """Row errors (0.2 + 0.1) / 2 and 0.1 / 2: 0.15."""
    mod = FULL.copy()
    mod[worse] += [0.2, -0.1]
    mod[1 - worse, 1 - worse] += 0.1
    assert rel_row_err(mod, FULL) == pytest.approx(0.15, rel=1e-12)


def test_rel_row_err_sees_a_weak_row_that_rel_m0_err_passes():
    """A 1e-4 S row beside 1000 S straps, taken out: 1e-7 against the largest entry, but
    the whole row against its own diagonal, (1e-4 + 2 x 5e-5) / 1e-4 = 2."""
    g = 1000.0 + 5e-5
    full = np.array([[g, -1000.0, -5e-5], [-1000.0, g, -5e-5], [-5e-5, -5e-5, 1e-4]])
    mod = full.copy()
    mod[2, :] = mod[:, 2] = 0.0
    assert rel_m0_err(mod, full) == pytest.approx(1e-4 / g, rel=1e-12)
    assert rel_row_err(mod, full) == pytest.approx(2.0, rel=1e-12)


def test_rel_row_err_of_a_one_terminal_net():
    """M0 = [[0]]: a model row of exactly 0 counts 0 (-0.0 too), anything else infinity."""
    zero = np.zeros((1, 1))
    assert rel_row_err(np.zeros((1, 1)), zero) == 0.0
    assert rel_row_err(np.array([[-0.0]]), zero) == 0.0
    assert rel_row_err(np.array([[1e-30]]), zero) == math.inf
    assert rel_row_err(np.array([[-1e-30]]), zero) == math.inf
    assert rel_row_err(np.array([[math.nan]]), zero) == math.inf


# --------------------------------------------------------------------------- internal C


def nl(caps):
    return Netlist(path="mem", name="top", ports=[],
                   caps=[Element(f"C{k}", a, b, v, k) for k, (a, b, v) in enumerate(caps)])


def test_node_totals_skip_a_capacitor_on_one_node():
    tot = node_totals(nl([("n1", "n2", 2.0), ("n1", "n1", 5.0), ("n2", "0", 1.0)]).caps,
                      {"n1", "n2"})
    assert tot == {"n1": 2.0, "n2": 3.0}


@pytest.mark.parametrize("worse", ["n1", "n2"])
def test_internal_c_rel_err_picks_the_worse_net_in_either_order(worse):
    """Both nets have 10 fF; after, the worse keeps 5 fF (50%), the other 7.5 fF (25%)."""
    better = "n2" if worse == "n1" else "n1"
    full = nl([("n1", "0", 10e-15), ("n2", "0", 10e-15)])
    after = nl([(worse, "0", 5e-15), (better, "0", 7.5e-15)])
    err, who = internal_c_rel_err(full, after, [], set())
    assert who == worse
    assert err == pytest.approx(0.5, rel=1e-12)


def test_internal_c_rel_err_of_a_net_with_no_capacitance_before_is_inf():
    full = nl([("n1", "VSSD", 10e-15)])
    after = nl([("n1", "VSSD", 10e-15), ("VSSD", "n9", 1e-15)])
    full.caps.append(Element("Cz", "n9", "n9", 1e-15, 9))   # n9 named, 0 F before
    err, who = internal_c_rel_err(full, after, [], {"VSSD"})
    assert (err, who) == (math.inf, "n9")


@pytest.mark.parametrize("worse", ["n1", "n2"])
def test_internal_c_conly_rel_err_picks_the_worse_net_in_either_order(worse):
    """The C-only view gives both nets 10 fF; the assembled netlist gives the worse 6 fF
    (40%) and the other 9 fF (10%)."""
    better = "n2" if worse == "n1" else "n1"
    c_only = nl([("n1", "0", 10e-15), ("n2", "0", 10e-15)])
    assembled = nl([(worse, "0", 6e-15), (better, "0", 9e-15)])
    err, who = internal_c_conly_rel_err(assembled, c_only, [], set())
    assert who == worse
    assert err == pytest.approx(0.4, rel=1e-12)


def test_internal_c_conly_rel_err_of_a_net_the_c_only_view_lacks_is_inf():
    c_only = nl([("n1", "0", 10e-15)])
    assembled = nl([("n1", "0", 10e-15), ("n2", "0", 1e-15)])
    assert internal_c_conly_rel_err(assembled, c_only, [], set()) == (math.inf, "n2")


# --------------------------------------------------------------------------- Pick


@pytest.mark.parametrize("least", [False, True])
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_pick_finds_the_extreme_whichever_comes_first(least, order):
    values = {"a": 0.3, "b": 0.7}
    pick = Pick(least=least)
    for who in order:
        pick.offer(values[who], who)
    assert (pick.value, pick.who) == ((0.3, "a") if least else (0.7, "b"))


@pytest.mark.parametrize("least, extreme", [(False, math.inf), (True, -math.inf)])
def test_pick_takes_a_nan_as_the_worst_value(least, extreme):
    pick = Pick(least=least)
    pick.offer(0.5, "a")
    pick.offer(math.nan, "b")
    pick.offer(0.4 if least else 0.6, "c")
    assert (pick.value, pick.who) == (extreme, "b")


def test_pick_of_nothing_is_none():
    assert (Pick().value, Pick(least=True).value) == (None, None)


def test_pick_keeps_the_first_of_equal_values():
    pick = Pick()
    for who in ("a", "b"):
        pick.offer(0.0, who)
    assert pick.who == "a"


@pytest.mark.parametrize("worse", [0, 1])
def test_worst_row_names_the_worse_row_in_either_position(worse):
    full = np.array([[2.0, -2.0], [-2.0, 2.0]])
    model = full.copy()
    model[worse] *= 1.2
    model[1 - worse] *= 1.1
    err, row = worst_row(model, full)
    assert row == worse
    assert err == pytest.approx(0.4, rel=1e-12)
