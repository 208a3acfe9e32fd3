"""Tests of the release-1 figures."""

from __future__ import annotations

import math

import numpy as np
import pytest

from ucpad.figures import (FigureError, Pick, internal_c_conly_rel_err, internal_c_rel_err,
                           node_totals, rel_m0_err, rel_row_err, worst_row)
from ucpad.netlist import Element, Netlist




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


def test_rel_m0_err_with_no_port_fails():
    with pytest.raises(FigureError, match="no port"):
        rel_m0_err(np.zeros((0, 0)), np.zeros((0, 0)))
