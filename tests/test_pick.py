"""Every worst, least or greatest pick takes a NaN as the worst value, whichever comes
first."""

from __future__ import annotations

import math

import numpy as np
import pytest

from ucpad import cases, liaodai, partition, prima
from ucpad.extract import stage as extract_stage
from ucpad.figures import internal_c_conly_rel_err, internal_c_rel_err
from ucpad.netlist import Element, Netlist
from ucpad.pick import greatest, least
from ucpad.verify import gate, report

ORDERS = [(1e-15, math.nan), (math.nan, 1e-15)]


@pytest.mark.parametrize("values", ORDERS)
def test_greatest_and_least_take_a_nan_in_either_order(values):
    assert greatest(values) == math.inf
    assert least(values) == -math.inf


@pytest.mark.parametrize("values", [(0.3, 0.7), (0.7, 0.3)])
def test_greatest_and_least_of_numbers_in_either_order(values):
    assert (greatest(values), least(values)) == (0.7, 0.3)


def test_greatest_and_least_of_nothing_are_none():
    assert (greatest([]), least([])) == (None, None)


def case_row(name, **figures):
    row = dict(name=name, clamped=False, rounds=0, m0_rel_err=0.0, m1_rel_err=0.0,
               ctotal_rel_err=0.0, min_c_ff=1.0, pi_branches=0)
    row.update(figures)
    return row


@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("key, expected", [("m0_rel_err", math.inf), ("m1_rel_err", math.inf),
                                           ("ctotal_rel_err", math.inf),
                                           ("min_c_ff", -math.inf)])
def test_cases_summary_takes_a_nan_in_either_order(first, key, expected):
    values = [1e-15, math.nan] if first == 0 else [math.nan, 1e-15]
    rows = [case_row("a", **{key: values[0]}), case_row("b", **{key: values[1]})]
    assert cases.summary(rows)[key] == expected


@pytest.mark.parametrize("values", ORDERS)
def test_gate_worst_takes_the_nan_row_in_either_order(values):
    rows = [dict(net=f"n{k}", liaodai_excess=v) for k, v in enumerate(values)]
    assert math.isnan(gate.worst(rows, "liaodai_excess")["liaodai_excess"])
    assert gate.worst_pick(rows, "liaodai_excess").value == math.inf


@pytest.mark.parametrize("values", [(1e-15, 2e-15), (2e-15, 1e-15)])
def test_gate_worst_of_numbers_in_either_order(values):
    rows = [dict(net=f"n{k}", liaodai_excess=v) for k, v in enumerate(values)]
    assert gate.worst(rows, "liaodai_excess")["liaodai_excess"] == 2e-15


@pytest.mark.parametrize("values", ORDERS)
def test_psd_figure_takes_a_nan_in_either_order(values, monkeypatch):
    ratios = iter(values)
    monkeypatch.setattr(prima, "eig_ratio", lambda M, what: next(ratios))
    model = prima.PrimaModel(gt=np.eye(1), ct=np.eye(1), N=1, q=0, K=1, port_names=["p"])
    assert prima.psd_min_rel(model) == -math.inf


@pytest.mark.parametrize("nan_first", [True, False])
def test_diagonal_check_takes_a_nan_entry_in_either_order(nan_first):
    """Internal block of three states with one off-diagonal at round-off and one NaN."""
    M = np.eye(4)
    small, bad = ((1, 2), (2, 3)) if not nan_first else ((2, 3), (1, 2))
    M[small], M[small[::-1]] = 1e-15, 1e-15
    M[bad], M[bad[::-1]] = math.nan, math.nan
    with pytest.raises(prima.PrimaError, match="more than round-off"):
        prima._offdiag_roundoff(M, 1)


@pytest.mark.parametrize("deficits", [{"a": 1e-15, "b": math.nan}, {"b": math.nan, "a": 1e-15}])
def test_worst_deficit_takes_a_nan_in_either_order(deficits):
    model = liaodai.LDModel(ports=["a", "b"], internal=[], elements=[], deficits=deficits)
    assert model.worst_deficit[0] == "b"


@pytest.mark.parametrize("values", ORDERS)
def test_merged_deficit_takes_a_nan_in_either_order(values):
    merged = partition.merge_deficits({"x": values[0]}, {"x": values[1]})
    assert merged["x"] == math.inf


def netlist(caps):
    return Netlist(path="mem", name="top", ports=[],
                   caps=[Element(f"C{k}", a, b, v, k) for k, (a, b, v) in enumerate(caps)])


@pytest.mark.parametrize("nan_on", ["n1", "n2"])
def test_internal_c_figures_take_a_nan_on_either_node(nan_on):
    """n1 and n2 sort in that order; a NaN capacitance on either is the worst change."""
    full = netlist([("n1", "0", 1e-15), ("n2", "0", 1e-15)])
    after = netlist([(n, "0", math.nan if n == nan_on else 1e-15) for n in ("n1", "n2")])
    assert internal_c_rel_err(full, after, [], set()) == (math.inf, nan_on)
    assert internal_c_conly_rel_err(after, full, [], set()) == (math.inf, nan_on)


@pytest.mark.parametrize("values", ORDERS)
def test_slowest_case_of_the_net_table_takes_a_nan_in_either_order(values):
    rows = [dict(net="A", unmeasured=False, full=v, elmore=1e-12) for v in values]
    rep = dict(rows=rows, drives={"A": [dict(name="pin", driver=1, far=1)]},
               orders={"A": dict(K=1, status="chosen", q=2)}, terminals={"A": 2},
               partitions={"A": dict(status="chosen", tag="beta_2", tried=[])},
               deck_seconds={})
    (line,) = report.net_table(rep)[2:]
    assert line.split("|")[7].strip() == "nan"


@pytest.mark.parametrize("values", ORDERS)
def test_extraction_report_least_and_greatest_take_a_nan_in_either_order(values):
    nets = [dict(pin=f"P{k}", merged_with=[], nodes=1, res=0, terminals=1, c_rc=1e-15,
                 c_c=1e-15, rel_diff=0.0, c_rc_pin=1e-15, c_c_coupling=1e-15,
                 excess_over_coupling=v) for k, v in enumerate(values)]
    text = extract_stage.markdown(dict(cell="c", kit="k", magic_command="magic", nets=nets,
                                       c_rel_limit=0.05), "origin")
    assert "least -inf, greatest inf." in text
