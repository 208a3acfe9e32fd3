"""Overflow, invalid operations and divisions by zero in the per-net work fail the stage,
naming the net and the element farthest from its kind's median value."""

from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ucpad import cases, elmore, liaodai, mna
from ucpad.figures import FigureError, network_moments
from ucpad.portnet import PortNet
from ucpad.reduce import ReduceError, reduce_net
from ucpad.verify.drive import Drive
from ucpad.verify.stage import Net, VerifyError, prima_text


def star(c_centre=2e-15):
    """Pins A, B, D on a centre m, D through n; C2 of c_centre farads at m."""
    return PortNet(cell="top", name="A", pins=["A"], nodes=["A", "B", "D", "m", "n"],
                   ports=[0, 1, 2],
                   res=np.array([[0, 3, 10.0], [3, 1, 20.0], [3, 4, 5.0], [4, 2, 30.0]]),
                   cap=np.array([[0, -1, 1e-15], [3, -1, c_centre], [4, -1, 2e-15]]),
                   res_names=["R1", "R2", "R3", "R4"], cap_names=["C1", "C2", "C3"],
                   source="star.rc.spice")


def test_reduction_of_a_1e300_farad_capacitor_fails_naming_it():
    """The T centre capacitor m1ij (sqrt(m1ii) + sqrt(m1jj))^2 / sqrt(m1ii m1jj) overflows."""
    with pytest.raises(ReduceError, match=r"top port net A \(star.rc.spice\): overflow "
                                          r"encountered .* in its reduction; its capacitor C2 "
                                          r"\(m, 0\) = 1e\+300 F lies farthest"):
        reduce_net(star(1e300))


def test_reduction_of_the_same_net_at_normal_values_passes():
    assert all(text.startswith("*") for _, text in reduce_net(star())["ladder"])


def test_case_with_a_1e300_farad_capacitor_fails_naming_it_and_writes_no_model(tmp_path):
    path = tmp_path / "big.sp"
    path.write_text(".subckt big a b d\nR1 a m 10\nR2 m b 20\nR3 m n 5\nR4 n d 30\n"
                    "C1 a 0 1f\nCbig m 0 1e300\nC3 n 0 2f\n.ends\n")
    out = tmp_path / "models"
    out.mkdir()
    with pytest.raises(cases.CaseError, match=rf"{path}: overflow .* capacitor Cbig \(m, 0\) "
                                              r"= 1e\+300 F"):
        cases.judge_case(cases.read_case(path), out)
    assert not list(out.iterdir())


def test_pi_branch_keeps_its_masked_division_under_strict_arithmetic():
    with mna.strict_arithmetic():
        r, c = liaodai.pi_branch(np.array([0.0, -0.5]), np.array([-1e-15, -2e-15]))
    assert r[0] == np.inf and r[1] == 2.0 and np.array_equal(c, [1e-15, 2e-15])


def test_capacitances_summed_past_the_largest_float_fail_as_not_finite():
    """Two 1e308 F capacitors on one node: the sparse stamp sums them to inf, which
    numpy's errstate does not see, so the moments check their result."""
    G, C = mna.stamp(3, [[0, 2, 10.0], [2, 1, 20.0]], [[2, -1, 1e308], [2, -1, 1e308]])
    with pytest.raises(mna.NonFiniteError, match="M1 of the net at port p1 is not finite"):
        mna.moments(G, C, [0, 1], names=["p1", "p2", "m"])


def test_wired_network_of_the_figures_names_its_element():
    caps = [("m", "0", 1e308, "X1.C1"), ("m", "0", 1e308, "X1.C2")]
    caps += [("a", "0", k * 1e-15, f"C{k}") for k in range(1, 4)]
    with pytest.raises(FigureError, match=r"pad port net A as wired: .* not finite .* "
                                          r"capacitor X1.C1 \(m, 0\) = 1e\+308 F"):
        network_moments(["a", "b", "m"], 2, [("a", "m", 10.0, "R1"), ("m", "b", 20.0, "R2")],
                        caps, "pad port net A as wired")


def test_prima_model_whose_solve_is_not_finite_fails_naming_the_net(monkeypatch):
    """splu's results are unseen by numpy's errstate: a NaN planted in the solve must fail
    the step proof's PRIMA model rather than be dropped as a dependent Krylov column."""
    net = star()
    G, C = net.matrices()

    class Planted:
        def __init__(self, lu):
            self.lu = lu

        def solve(self, b):
            out = self.lu.solve(b)
            out[0] = np.nan
            return out

    factor = mna.factor_internal
    monkeypatch.setattr(mna, "factor_internal", lambda Gii: Planted(factor(Gii)))
    with pytest.raises(VerifyError, match=r"top port net A \(star.rc.spice\): G_ii\^-1 G_ip .* "
                                          r"not finite in its PRIMA model of order 1; its "):
        prima_text(Net(net=net, drives=[], moments=None, ld_text="", G=G, C=C), 1)


def test_elmore_overflow_in_a_job_thread_fails_naming_the_net():
    """The job threads start with numpy's default errstate, so the work sets its own. An
    M1 of 1e308 F in every entry overflows the charge summed at a far port."""
    drive = Drive(name="pin", driver=(0,), far=(1, 2), pin=None)
    net = star()
    moments = net.moments()
    moments.m1 = np.full((3, 3), 1e308)
    holder = Net(net=net, drives=[], moments=moments, ld_text="")
    with ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(VerifyError, match=r"top port net A \(star.rc.spice\): overflow "
                                              r".* in its Elmore delays; its resistor R3 "
                                              r"\(m, n\) = 5 ohm lies farthest"):
            pool.submit(holder.elmores, drive, "held_out").result()


def test_elmore_solve_that_is_not_finite_fails(monkeypatch):
    net = star()
    m = net.moments()
    monkeypatch.setattr(elmore.sla, "cho_solve", lambda factor, b: np.full(len(b), np.inf))
    with pytest.raises(mna.NonFiniteError, match="Elmore delay of far port 1 is not finite"):
        elmore.elmore(m.m0, m.m1, [0], [1, 2], 1e-15)


@pytest.mark.parametrize("res, caps, words", [
    ([("a", "b", 1e-30, "Rtiny"), ("b", "c", 20.0, "R2"), ("c", "d", 50.0, "R3")],
     [("b", "0", 1e-15, "C1")], r"resistor Rtiny \(a, b\) = 1e-30 ohm .* \(31.3 decades\)"),
    ([("a", "b", 10.0, "R1")], [("a", "0", 1e-15, "C1"), ("b", "0", 1e300, "Cbig"),
                                ("b", "0", 2e-15, "C3")], r"capacitor Cbig"),
    ([("a", "b", 10.0, "R1")], [("a", "0", 1e-15, "C1"), ("b", "0", np.nan, "Cnan"),
                                ("b", "0", 1e300, "Cbig")], r"capacitor Cnan .* \(inf decades\)"),
    ([("a", "b", 10.0, "R1")], [("a", "0", 0.0, "Czero")], r"resistor R1"),
])
def test_extreme_element_is_farthest_in_decades_from_its_kind(res, caps, words):
    assert re.search(words, mna.extreme_element(res, caps))
