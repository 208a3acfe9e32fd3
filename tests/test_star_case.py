import numpy as np
import pytest
import scipy.sparse.linalg as spla

from ucpad import mna
from ucpad import liaodai as ld
from ucpad import ldspice as lds
from ucpad import partition as part
from ucpad.elmore import elmore as port_elmore
from ucpad.verify import gate as step_gate
from ucpad.verify.deck import Case, deck_text
from ucpad.verify.drive import Drive
from ucpad.verify.run import run

FF, PS = 1e-15, 1e-12
NAMES = ["PAD", "DM[0].n3", "a_277_27495#", "PAD.t12"]     # driver, far1, far2, centre
RD, RF, CX = 100.0, 1000.0, 200 * FF
T0, T1 = 10 * PS, 310 * PS                                  # 300 ps edge, 0-100%
LOADS = (0.5 * FF, 5 * FF)


# Three-terminal star: driver to centre 100 ohm, centre to each of two far ports 1 kohm,
# 200 fF at the centre. Plain synthesis gives the driver port Cii = -1250/9 fF, and the
# clamp keeps M0 and Ctot but moves the far-port delay past the step gate. reduce_net
# splits the star at its centre and needs no clamp. The step deck and gate are the
# proof's (decks/step.sp on one ngspice thread), 300 ps edge, far loads 0.5 fF and 5 fF.
def star():
    res = np.array([[0, 3, RD], [3, 1, RF], [3, 2, RF]])
    cap = np.array([[3, -1, CX]])
    G, C = mna.stamp(4, res, cap)
    return G, C


FULL = (f"* full star\n.subckt star_full {' '.join(NAMES[:3])}\n"
        f"R1 {NAMES[0]} {NAMES[3]} {RD!r}\nR2 {NAMES[3]} {NAMES[1]} {RF!r}\n"
        f"R3 {NAMES[3]} {NAMES[2]} {RF!r}\nC1 {NAMES[3]} 0 {CX!r}\n.ends star_full\n")


def gate(t_full):
    return max(step_gate.REL * t_full, step_gate.FLOOR)


def run_step(text, name, cload, tmp_path):
    """(t50 far1, t50 far2) in s; a failed run or measure raises."""
    G, C = star()
    mo = mna.moments(G, C, [0, 1, 2], NAMES)
    tau = port_elmore(mo.m0, mo.m1, [0], [1, 2], [cload, cload])
    drive = Drive("pin", (0,), (1, 2))
    deck = tmp_path / f"{name}_{cload:.1e}" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text(deck_text(name, text, name, 3, drive,
                              [Case(T1 - T0, (cload, cload), float(tau.max()))]))
    result = run(deck, 1, 2)
    if result.error or None in result.t50.values():
        raise RuntimeError(f"{deck}: {result.error or result.why}")
    return result.t50[(0, 0)], result.t50[(0, 1)]


def elmore(G, C, drv):
    """Elmore delay of every node driven at node ``drv``: G_uu^-1 (C 1)_u, u the others."""
    n = G.shape[0]
    u = np.setdiff1d(np.arange(n), [drv])
    G = G.tocsr()
    t = np.zeros(n)
    t[u] = spla.spsolve(G[u][:, u].tocsc(), np.asarray(C.sum(axis=1)).ravel()[u])
    return t


def test_star_hand_numbers():
    G, C = star()
    mo = mna.moments(G, C, [0, 1, 2], NAMES)
    # DC transfer from the centre: 5/6 from the driver, 1/12 from each far port.
    assert mo.m1[0, 0] == pytest.approx(CX * 25 / 36, rel=1e-12, abs=0)
    assert mo.m1[0, 1] == pytest.approx(CX * 5 / 72, rel=1e-12, abs=0)
    assert mo.m1[1, 2] == pytest.approx(CX / 144, rel=1e-12, abs=0)
    plan = ld.branch_plan(mo.m0, mo.m1, NAMES[:3])
    assert plan.cii[0] == pytest.approx(-1250 / 9 * FF, rel=1e-12, abs=0)       # about -139 fF
    assert plan.cii[1] == pytest.approx(-CX / 144, rel=1e-12, abs=0)
    clamped = ld.synthesize(mo.m0, mo.m1, NAMES[:3], "star")
    # by hand: T centres 168.06 fF (driver-far) and 5.56 fF (far-far); clamp in port order
    c_df = CX * 5 / 72 * 121 / 10
    c_ff = 4 * CX / 144
    c_df1 = c_df * (1 - (1250 / 9 * FF) / (2 * c_df))
    sa = c_df1 + c_ff
    c_ff1 = c_ff * (sa - CX / 144) / sa
    sb = c_df1 + c_ff1
    cen = sorted(e.value for e in clamped.elements if e.kind == "C")
    want = sorted([c_df1 * (sa - CX / 144) / sa, c_df1 * (sb - CX / 144) / sb,
                   c_ff1 * (sb - CX / 144) / sb])
    assert cen == pytest.approx(want, rel=1e-12, abs=0)
    assert cen[1] == pytest.approx(97.3 * FF, abs=0.05 * FF)             # "about 97 fF"
    assert rel_err(sum(cen), CX) <= 1e-12
    tf = elmore(G, C, 0)
    assert tf[1] == pytest.approx(RD * CX, rel=1e-12, abs=0)                    # 20 ps
    Gm, Cm, _, _ = lds.stamp_model(clamped)
    tm = elmore(Gm, Cm, 0)
    print(f"\nElmore to far1: full {tf[1] / PS:.3f} ps, clamped model {tm[1] / PS:.3f} ps")
    assert tm[1] == pytest.approx(13.9 * PS, abs=0.1 * PS)              # "about 13.9 ps"


def rel_err(a, b):
    return abs(a - b) / abs(b)


def test_clamped_model_misses_the_gate(tmp_path):
    """Regression case: plain synthesis + clamp is past the gate at both loads."""
    G, C = star()
    mo = mna.moments(G, C, [0, 1, 2], NAMES)
    model = ld.synthesize(mo.m0, mo.m1, NAMES[:3], "star")
    assert model.clamped
    for cl in LOADS:
        full = run_step(FULL, "star_full", cl, tmp_path)
        got = run_step(lds.subckt(model, "star_ld"), "star_ld", cl, tmp_path)
        for k, (f, m) in enumerate(zip(full, got), 1):
            print(f"\nclamp, far{k}, load {cl / FF:g} fF: full {f / PS:.3f} ps, "
                  f"model {m / PS:.3f} ps, error {(m - f) / PS:+.3f} ps, limit {gate(f) / PS:.3f} ps")
            assert abs(m - f) > gate(f)


def test_reduce_net_fixes_the_star(tmp_path):
    G, C = star()
    mo = mna.moments(G, C, [0, 1, 2], NAMES)
    model = part.reduce_net(G, C, [0, 1, 2], NAMES, "star")
    assert not model.clamped and model.promoted == ["PAD.t12"]
    back = lds.model_moments(model)
    assert np.abs(back.m0 - mo.m0).max() <= 1e-12 * np.abs(mo.m0).max()
    assert rel_err(back.ctot, mo.ctot) <= 1e-12
    assert min(e.value for e in model.elements) >= 0
    for cl in LOADS:
        full = run_step(FULL, "star_full", cl, tmp_path)
        got = run_step(lds.subckt(model, "star_ld"), "star_ld", cl, tmp_path)
        for k, (f, m) in enumerate(zip(full, got), 1):
            print(f"\nreduce_net, far{k}, load {cl / FF:g} fF: full {f / PS:.3f} ps, model "
                  f"{m / PS:.3f} ps, error {(m - f) / PS:+.3f} ps, limit {gate(f) / PS:.3f} ps")
            assert abs(m - f) <= gate(f)


def test_run_step_fails_loudly(tmp_path):
    with pytest.raises(RuntimeError, match="measure failed"):
        # far ports held at ground by a model that joins nothing to them: no 50% crossing
        run_step(".subckt open a b c\nR1 a 0 1k\nR2 b 0 1k\nR3 c 0 1k\n.ends open\n", "open",
                 0.5 * FF, tmp_path)
