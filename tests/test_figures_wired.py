"""Tests of figures() on the assembled netlist as it is wired."""

from __future__ import annotations

import pytest

from conftest import figures_of, hand_kit
from ucpad import builddir
from ucpad.figures import FigureError

CELL = "sky130_fd_io__top_xres4v2"
PORTS = ["G", "H", "VDDIO", "VSSD"]
MG, MH = builddir.model_name(CELL, "G"), builddir.model_name(CELL, "H")

# Port net G: two 1 mohm straps from G.n1 to the pin and to a drain (G.t1), and a 10 kohm
# feed from G.n1 to a gate (G.t2). Port net H: 400 ohm. Grounded totals G 17 fF, H 7 fF.
RC = """\
* hand-made RC view of a pad with a strap net
.subckt strap_rc G H VDDIO VSSD
X0 G.t1 a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_2# G.t2 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 H.t1 a_1# VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15
R0 G G.n1 1m
R1 G.n1 G.t1 1m
R2 G.n1 G.t2 10k
R3 H H.t1 400
C0 G VSSD 5f
C1 G.n1 VSSD 10f
C2 G.t2 VSSD 2f
C3 H VSSD 3f
C4 H.t1 VSSD 4f
.ends
"""
C_ONLY = """\
* hand-made C-only view of the same pad
.subckt strap_c G H VDDIO VSSD
X0 G a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_2# G VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 H a_1# VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 G VSSD 17f
C1 H VSSD 7f
.ends
"""
PINS = [dict(name="G", index=0, direction="input", **{"class": "signal"}),
        dict(name="H", index=1, direction="output", **{"class": "signal"}),
        dict(name="VDDIO", index=2, direction="bidirectional", **{"class": "power"}),
        dict(name="VSSD", index=3, direction="bidirectional", **{"class": "ground"})]
CTOT_FULL = {"G": 17e-15, "H": 7e-15}
LIMIT = 1e-6


KIT = hand_kit("strap")


@pytest.fixture(scope="module")
def build(hand_pad):
    return hand_pad(RC, C_ONLY, PINS, PORTS, KIT, whole=True)


def run(build, tmp_path, text):
    return figures_of(build, tmp_path, text, KIT)


def add_lines(text: str, *lines: str) -> str:
    return text.replace(f".ends {CELL}\n", "\n".join(lines) + f"\n.ends {CELL}\n")


def without_branches_to(text: str, sub: str, node: str) -> str:
    """``text`` with every T branch of `.subckt sub` that ends on ``node`` taken out, that
    is every element on the centre node of such a branch."""
    lines = text.splitlines()
    start = lines.index(next(ln for ln in lines if ln.startswith(f".subckt {sub} ")))
    end = lines.index(f".ends {sub}")
    body = [ln.split() for ln in lines[start + 1:end]]
    centres = {a if b == node else b for name, a, b, _ in body
               if name[0] == "R" and node in (a, b)}
    assert centres
    kept = [" ".join(tok) for tok in body if tok[1] not in centres and tok[2] not in centres]
    return "\n".join(lines[:start + 1] + kept + lines[end:]) + "\n"


def test_clean_strap_pad_passes(build, tmp_path):
    _, text = build
    f = run(build, tmp_path, text)
    assert f["nets_unreduced"] == 0
    for name in ("m0_rel_err", "m0_row_rel_err", "m1_rel_err", "ctotal_rel_err"):
        assert f[name] < LIMIT, name


def test_weak_branch_taken_out_of_the_model_fails_the_row_figure_only(build, tmp_path):
    """Star at G.n1 with g1 = g2 = 1000 S and g3 = 1e-4 S: m0ij = -gi gj / sum g. With the
    feed gone, the worst entry is m0_33 = g3 (g1 + g2) / sum g against m0_11 = g1 (g2 + g3)
    / sum g (about 2e-7), while G.t2's whole row is lost: (m0_33 + |m0_31| + |m0_32|) /
    m0_33 = 2."""
    _, text = build
    g1 = g2 = 1e3
    g3 = 1e-4
    f = run(build, tmp_path, without_branches_to(text, MG, "G.t2"))
    assert f["nets_unreduced"] == 0
    assert f["m0_rel_err"] == pytest.approx(g3 * (g1 + g2) / (g1 * (g2 + g3)), rel=1e-6)
    assert f["m0_rel_err"] < LIMIT
    assert f["m0_row_rel_err"] == pytest.approx(2.0, rel=1e-6)


def test_rc_subcircuits_at_cell_level_keep_their_internal_nodes_apart(build, tmp_path):
    """One stub (1 kohm to its own node m, 1 fF there) on G and one on H: two internal
    nodes m, so no net reaches the other, and each gains 1 fF (H: 1 / 7)."""
    _, text = build
    text = text.replace(f".subckt {CELL} ", ".subckt stub x\nR0 x m 1k\nC0 m 0 1f\n.ends stub\n"
                        f".subckt {CELL} ")
    f = run(build, tmp_path, add_lines(text, "Xs1 G stub", "Xs2 H stub"))
    assert f["nets_unreduced"] == 0
    assert f["ctotal_rel_err"] == pytest.approx(1e-15 / CTOT_FULL["H"], rel=1e-9)


def test_rc_subcircuit_joining_two_nets_counts_both(build, tmp_path):
    """A 1 kohm link from G.t1 to H.t1, inside an RC subcircuit so that no cell-level
    resistor gives it away: each net reaches a device node of the other. Either net's
    network as wired then holds both nets' capacitance, 24 fF (H: 24 / 7 - 1)."""
    _, text = build
    text = text.replace(f".subckt {CELL} ", f".subckt link x y\nR0 x y 1k\n.ends link\n"
                        f".subckt {CELL} ")
    f = run(build, tmp_path, add_lines(text, "Xl G.t1 H.t1 link"))
    assert f["nets_unreduced"] == 2
    assert f["ctotal_rel_err"] == pytest.approx(CTOT_FULL["G"] / CTOT_FULL["H"], rel=1e-9)


def test_model_holding_a_device_is_not_a_reduced_model(build, tmp_path):
    _, text = build
    text = text.replace(f".ends {MH}\n",
                        f"X9 H H.t1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends {MH}\n")
    f = run(build, tmp_path, text)
    assert f["nets_unreduced"] == 1
    assert f["m0_rel_err"] == 1.0


def test_instance_with_the_wrong_node_count_fails(build, tmp_path):
    _, text = build
    text = text.replace(f".subckt {CELL} ", f".subckt link x y\nR0 x y 1k\n.ends link\n"
                        f".subckt {CELL} ")
    with pytest.raises(FigureError, match="Xbad"):
        run(build, tmp_path, add_lines(text, "Xbad G.t1 link"))
