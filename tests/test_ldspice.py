import numpy as np
import pytest

from ucpad import ldspice, liaodai
from ucpad.ldspice import ModelError, model_moments
from ucpad.netlist import read_all

R, C = 200.0, 30e-15


def model(tmp_path, body, ports="a b", name="top__PAD"):
    path = tmp_path / "model.sp"
    path.write_text(f".subckt {name} {ports}\n{body}.ends\n")
    return read_all(path, positive_r=False)[name]


# Liao-Dai T branch of a uniform line (R, C) between ports a and b:
# arms R/2, centre 2C/3, port capacitors Cii = C/6 each.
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
    assert m.ctot == pytest.approx(C, rel=1e-12, abs=0)


def test_model_moments_follow_the_nets_port_order(tmp_path):
    """Unequal port capacitors: the order given, not the .subckt line's, sets the rows."""
    body = T.replace(f"C2 0 b {C / 6!r}", f"C2 0 b {C!r}")
    ab = model_moments(model(tmp_path, body), ["a", "b"])
    ba = model_moments(model(tmp_path, body), ["b", "a"])
    assert ab.m1[1, 1] > ab.m1[0, 0]
    assert np.allclose(ba.m1, ab.m1[::-1, ::-1], rtol=1e-12, atol=0)


def test_model_with_a_device_line_fails(tmp_path):
    body = T + "X0 a b VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    with pytest.raises(ModelError, match="device X0"):
        model_moments(model(tmp_path, body), ["a", "b"])


def test_model_whose_ports_differ_from_the_terminals_fails(tmp_path):
    with pytest.raises(ModelError, match="differ"):
        model_moments(model(tmp_path, T), ["a", "c"])
    with pytest.raises(ModelError, match="differ"):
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
    with pytest.raises(ModelError, match="R9"):
        model_moments(model(tmp_path, T + "R9 0 0 1k\n"), ["a", "b"])


def test_model_with_a_capacitor_on_ground_only_fails(tmp_path):
    with pytest.raises(ModelError, match="C9"):
        model_moments(model(tmp_path, T + "C9 0 0 1f\n"), ["a", "b"])


def test_model_with_no_port_fails(tmp_path):
    with pytest.raises(ModelError, match="no port"):
        model_moments(model(tmp_path, T), [])


def test_liaodai_model_and_its_text_give_the_same_moments(tmp_path):
    """The same function serves a synthesised model and the subcircuit read back."""
    m0 = np.array([[1 / R, -1 / R], [-1 / R, 1 / R]])
    m1 = C * np.array([[1 / 3, 1 / 6], [1 / 6, 1 / 3]])
    synthesised = liaodai.synthesize(m0, m1, ["a", "b"], "L")
    path = tmp_path / "line.sp"
    path.write_text(ldspice.subckt(synthesised, "line"))
    written = read_all(path, positive_r=False)["line"]
    for got in (model_moments(synthesised), model_moments(written, ["a", "b"])):
        assert np.allclose(got.m0, m0, rtol=1e-12, atol=0)
        assert np.allclose(got.m1, m1, rtol=1e-12, atol=0)


def test_subckt_of_a_model_with_no_port_fails():
    from ucpad import ldspice, liaodai
    with pytest.raises(ModelError, match="no port"):
        ldspice.subckt(liaodai.LDModel(ports=[], internal=[], elements=[]), "x")
