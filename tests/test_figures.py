"""Tests of the release-1 figures (architecture section 8, figures.py)."""

from __future__ import annotations

import math

import numpy as np
import pytest

from ucpad.figures import internal_c_rel_err, node_totals, rel_m0_err, rel_row_err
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
