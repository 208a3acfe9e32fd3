"""Coupling counted once in Magic's RC netlist (ucpad.extract.coupling).

The hand-made case: signal net P split by resistance extraction into P and P.n1, with
Magic's grounded copy of its coupling on P.n1 (to the substrate node VSSD), and the
original coupling capacitors kept on P: 2 fF to internal net a_1#, 3 fF to supply VDDIO,
4 fF to signal net Q. The correction removes the three originals, keeps a_1#'s 2 fF as a
capacitor to the substrate node, and leaves everything else alone.
"""

import pytest

from ucpad.extract import coupling as CP
from ucpad.netlist import read

EXT = """scale 1000 1 500000
cap "P" "a_1#" 1500
cap "a_1#" "P" 500
cap "P" "VDDIO" 3000
cap "Q" "P" 4000
cap "a_1#" "a_2#" 700
"""

RC = """.subckt top P Q VDDIO VSSD
X0 P.n1 a_1# VSSD VSSD nfet w=1 l=1
R0 P P.n1 10
R1 Q Q.n1 10
C0 P.n1 VSSD 9f
C1 P a_1# 2f
C2 P VDDIO 3f
C3 Q P 4f
C4 a_1# a_2# 0.7f
C5 Q.n1 VSSD 4f
.ends
"""


@pytest.fixture
def case(tmp_path):
    (tmp_path / "top.ext").write_text(EXT)
    (tmp_path / "top.spice").write_text(RC)
    return CP.ext_couplings(tmp_path / "top.ext"), read(tmp_path / "top.spice")


SIGNAL = {"P", "P.n1", "Q", "Q.n1"}


def test_records_are_summed_per_pair_in_farad(case):
    cpl, _ = case
    assert cpl[frozenset(("P", "a_1#"))] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert cpl[frozenset(("P", "Q"))] == pytest.approx(4e-15, rel=1e-9, abs=0)


def test_originals_removed_and_internal_end_keeps_its_load(case):
    cpl, rc = case
    out, fix = CP.count_coupling_once(rc, cpl, SIGNAL, {"VDDIO", "VSSD"}, "VSSD")
    names = {e.name for e in out.caps}
    assert {"C1", "C2", "C3"}.isdisjoint(names)
    assert {"C0", "C4", "C5"} <= names
    kept = [e for e in out.caps if e.name.startswith("Ckeep")]
    assert [(e.a, e.b) for e in kept] == [("a_1#", "VSSD")]
    assert kept[0].value == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert fix.removed == 3 and fix.removed_f == pytest.approx(9e-15, rel=1e-9, abs=0)
    # a_1#'s total: 2 fF kept at its end plus 0.7 fF to a_2#, as before the correction
    tot = sum(e.value for e in out.caps if "a_1#" in (e.a, e.b))
    assert tot == pytest.approx(2.7e-15, rel=1e-9, abs=0)


def test_value_that_differs_from_its_records_fails(tmp_path, case):
    cpl, _ = case
    (tmp_path / "bad.spice").write_text(RC.replace("C1 P a_1# 2f", "C1 P a_1# 2.1f"))
    with pytest.raises(CP.CouplingError, match="C1 between P and a_1#"):
        CP.count_coupling_once(read(tmp_path / "bad.spice"), cpl, SIGNAL, {"VDDIO"}, "VSSD")


def test_just_inside_print_precision_passes(tmp_path, case):
    cpl, _ = case
    # the bound is max(PRINT_ABS = 5 aF per capacitor, 1e-4 of 2 fF = 0.2 aF) = 5 aF:
    # 2.004f is 4 aF off and passes, 2.006f is 6 aF off and fails
    (tmp_path / "ok.spice").write_text(RC.replace("C1 P a_1# 2f", "C1 P a_1# 2.004f"))
    CP.count_coupling_once(read(tmp_path / "ok.spice"), cpl, SIGNAL, {"VDDIO"}, "VSSD")
    (tmp_path / "past.spice").write_text(RC.replace("C1 P a_1# 2f", "C1 P a_1# 2.006f"))
    with pytest.raises(CP.CouplingError):
        CP.count_coupling_once(read(tmp_path / "past.spice"), cpl, SIGNAL, {"VDDIO"}, "VSSD")


def test_record_without_its_capacitor_fails(tmp_path, case):
    cpl, _ = case
    (tmp_path / "gone.spice").write_text(RC.replace("C3 Q P 4f\n", ""))
    with pytest.raises(CP.CouplingError, match="P - Q"):
        CP.count_coupling_once(read(tmp_path / "gone.spice"), cpl, SIGNAL, {"VDDIO"}, "VSSD")


def test_coupling_to_the_substrate_node_fails(tmp_path):
    (tmp_path / "s.ext").write_text('scale 1000 1 500000\ncap "P" "VSSD" 10\n')
    (tmp_path / "s.spice").write_text(".subckt top P VSSD\nR0 P P.n1 1\nC0 P VSSD 0.01f\n.ends\n")
    with pytest.raises(CP.CouplingError, match="substrate"):
        CP.count_coupling_once(read(tmp_path / "s.spice"), CP.ext_couplings(tmp_path / "s.ext"),
                               {"P", "P.n1"}, set(), "VSSD")


@pytest.mark.parametrize("text, what", [
    ('cap "P" "Q"\n', "garbled"),
    ('cap "P" "Q" abc\n', "garbled"),
])
def test_garbled_or_unscaled_ext_fails(tmp_path, text, what):
    (tmp_path / "g.ext").write_text("scale 1000 1 500000\n" + text)
    with pytest.raises(CP.CouplingError, match=what):
        CP.ext_couplings(tmp_path / "g.ext")


def test_ext_without_scale_or_with_other_cscale_fails(tmp_path):
    (tmp_path / "n.ext").write_text('cap "P" "Q" 1\n')
    with pytest.raises(CP.CouplingError, match="no scale"):
        CP.ext_couplings(tmp_path / "n.ext")
    (tmp_path / "o.ext").write_text('scale 1000 10 500000\n')
    with pytest.raises(CP.CouplingError, match="cscale"):
        CP.ext_couplings(tmp_path / "o.ext")
    with pytest.raises(CP.CouplingError, match="no such"):
        CP.ext_couplings(tmp_path / "missing.ext")
