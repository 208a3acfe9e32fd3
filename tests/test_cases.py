"""The RC cases and the bench nets_cases (ucpad.cases)."""

from __future__ import annotations

import shutil
import tomllib
from pathlib import Path

import pytest

from ucpad import cases, mna, partition
from ucpad.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
FF = 1e-15


def limit(row: str) -> float:
    spec = tomllib.loads((ROOT / "signoff/ports.limits.toml").read_text())
    (found,) = [s for s in spec["spec"] if s["name"] == row]
    return found.get("max", found.get("min"))


def full_moments(case):
    return mna.moments(case.G, case.C, case.ports, names=case.nodes)


# ------------------------------------------------------------------ every case


@pytest.mark.parametrize("path", cases.case_files(), ids=lambda p: p.stem)
def test_each_case_reduces_exactly(path, tmp_path):
    """The random-draw nets and the project's cases, each through reduce_net: M0 and Ctot
    within the locked limits, and M1 too except on the clamp case."""
    row = cases.judge_case(cases.read_case(path), tmp_path)
    assert row["m0_rel_err"] <= limit("cases_m0")
    assert row["ctotal_rel_err"] <= limit("cases_ctotal")
    assert row["min_c_ff"] >= limit("cases_min_c")
    if row["name"] in cases.CLAMP_CASES:
        assert row["clamped"] and row["m1_rel_err"] > limit("cases_m1")
    else:
        assert not row["clamped"] and row["m1_rel_err"] <= limit("cases_m1")


def test_pi_star_by_hand(tmp_path):
    """Star a, b, c on centre x (100, 200, 300 ohm; 2 fF at x) and 5 fF from a to c.
    The centre follows the ports with weights (6, 3, 2) / 11, so
    m1ac = -5 fF + 2 fF (6/11)(2/11) = -(5 - 24/121) fF < 0: a Pi branch with
    Cij = 4.8016529 fF and Rij = -1/m0ac = (1/100 + 1/200 + 1/300) / (1/100 * 1/300)
    = 550 ohm. m1ab and m1bc are positive: T branches, no other floating capacitor."""
    case = cases.read_case(ROOT / "tests/cases/pi_star.sp")
    model = partition.reduce_net(case.G, case.C, case.ports, case.nodes, "pi_star")
    floating = [e for e in model.elements if e.kind == "C" and "0" not in (e.a, e.b)]
    assert [(e.a, e.b) for e in floating] == [("a", "c")]
    assert floating[0].value == pytest.approx((5 - 24 / 121) * FF, rel=1e-12, abs=0)
    between = [e for e in model.elements if e.kind == "R" and {e.a, e.b} == {"a", "c"}]
    assert len(between) == 1 and between[0].value == pytest.approx(550.0, rel=1e-12)
    assert cases.judge_case(case, tmp_path)["pi_branches"] == 1


def test_pi_branches_over_the_project_cases_by_hand(tmp_path):
    """pi_star one (a-c), pi_bridge one (g1-g2), pi_ring two (p1-p3, p2-p4), the ladder
    none: 4, from the signs of each full M1."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "tests/cases", root / "tests/cases")
    shutil.copytree(ROOT / "tests/fixtures", root / "tests/fixtures")
    files = [p for p in cases.case_files(root) if p.parent.name == "cases"]
    rows = [cases.judge_case(cases.read_case(p), tmp_path) for p in files]
    assert {r["name"]: r["pi_branches"] for r in rows} == dict(
        ladder_2x40=0, pi_bridge=1, pi_ring=2, pi_star=1)


def test_random_draw_net_needs_its_floating_capacitors_taken_out(tmp_path):
    """fuzz_20261219_42: a port whose paths to the other ports pass no internal branch
    node, and whose Cii is negative because of the part's floating capacitors. With the
    capacitors of that part taken out on their own (a probe with that rule removed ended
    clamped after 2 rounds, M1 off by 7.4e-4) it reduces exactly."""
    case = cases.read_case(ROOT / "tests/fixtures/liaodai-random-draw/fuzz_20261219_42.sp")
    model = partition.reduce_net(case.G, case.C, case.ports, case.nodes, case.name)
    assert not model.clamped
    assert cases.judge_case(case, tmp_path)["m1_rel_err"] <= limit("cases_m1")


# ------------------------------------------------------------------ figures near the limits


def written_pi_star(tmp_path):
    case = cases.read_case(ROOT / "tests/cases/pi_star.sp")
    cases.judge_case(case, tmp_path)
    return case, tmp_path / "pi_star.sp"


def scale_floating_cap(path: Path, delta: float) -> None:
    """Add ``delta`` farad to the one floating capacitor of a written model."""
    lines = path.read_text().splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].startswith("C") and "0" not in tok[1:3]:
            lines[k] = " ".join(tok[:3] + [repr(float(tok[3]) + float(delta))])
            break
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_m1_rel_err_either_side_of_its_limit(tmp_path, factor):
    """A floating Cij moves m1ii, m1jj and m1ij by its own change, so a change of
    factor * limit * max|M1| gives m1_rel_err = factor * limit."""
    case, path = written_pi_star(tmp_path)
    full = full_moments(case)
    lim = limit("cases_m1")
    scale_floating_cap(path, factor * lim * abs(full.m1).max())
    fig = cases.judge_model(path, "pi_star", ["a", "b", "c"], full)["m1_rel_err"]
    assert fig == pytest.approx(factor * lim, rel=1e-6)
    assert (fig > lim) == (factor > 1)


def set_element(path: Path, name: str, value: float) -> None:
    lines = path.read_text().splitlines()
    (k,) = [i for i, ln in enumerate(lines) if ln.split()[:1] == [name]]
    lines[k] = " ".join(lines[k].split()[:3] + [repr(float(value))])
    path.write_text("\n".join(lines) + "\n")


def element(path: Path, name: str, a: str, b: str) -> float:
    """Value of element `name`, which must join a and b."""
    (line,) = [ln for ln in path.read_text().splitlines() if ln.split()[:1] == [name]]
    assert line.split()[1:3] == [a, b], line
    return float(line.split()[3])


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_ctotal_rel_err_either_side_of_its_limit(tmp_path, factor):
    """C4 (a to ground) raised by factor * limit * Ctot moves Ctot by exactly that."""
    case, path = written_pi_star(tmp_path)
    full = full_moments(case)
    lim = limit("cases_ctotal")
    set_element(path, "C4", element(path, "C4", "a", "0") + factor * lim * full.ctot)
    fig = cases.judge_model(path, "pi_star", ["a", "b", "c"], full)["ctotal_rel_err"]
    assert fig == pytest.approx(factor * lim, rel=1e-6)
    assert (fig > lim) == (factor > 1)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_m0_rel_err_either_side_of_its_limit(tmp_path, factor):
    """R3 is the Pi resistor a-c, the only resistor between a and c in the model, so 1/R3
    moves m0ac, m0aa and m0cc by its own change: a conductance change of
    factor * limit * max|M0|."""
    case, path = written_pi_star(tmp_path)
    full = full_moments(case)
    lim = limit("cases_m0")
    g = 1 / element(path, "R3", "a", "c") + factor * lim * abs(full.m0).max()
    set_element(path, "R3", 1 / g)
    fig = cases.judge_model(path, "pi_star", ["a", "b", "c"], full)["m0_rel_err"]
    assert fig == pytest.approx(factor * lim, rel=1e-4)
    assert (fig > lim) == (factor > 1)


def test_min_c_ff_of_a_negative_capacitor_is_below_its_limit(tmp_path):
    case, path = written_pi_star(tmp_path)
    element(path, "C6", "c", "0")
    set_element(path, "C6", -0.01 * FF)
    fig = cases.judge_model(path, "pi_star", ["a", "b", "c"], full_moments(case))["min_c_ff"]
    assert fig == pytest.approx(-0.01, rel=1e-12) and fig < limit("cases_min_c")


def test_pi_branches_of_a_model_without_its_floating_cap_is_0(tmp_path):
    case, path = written_pi_star(tmp_path)
    text = "\n".join(ln for ln in path.read_text().splitlines()
                     if not (ln.startswith("C") and "0" not in ln.split()[1:3]))
    path.write_text(text + "\n")
    fig = cases.judge_model(path, "pi_star", ["a", "b", "c"], full_moments(case))
    assert fig["pi_branches"] == 0 < limit("cases_pi_branches")
    assert fig["m1_rel_err"] > limit("cases_m1")


# ------------------------------------------------------------------ summary


def row(name, m0=0.0, m1=0.0, ct=0.0, c=1.0, pi=0, clamped=False):
    return dict(name=name, clamped=clamped, rounds=0, m0_rel_err=m0, m1_rel_err=m1,
                ctotal_rel_err=ct, min_c_ff=c, pi_branches=pi)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_and_least_in_either_order(order):
    rows = [row("x", m0=2e-7, m1=3e-7, ct=1e-9, c=0.5, pi=2),
            row("y", m0=5e-7, m1=1e-7, ct=4e-9, c=0.2, pi=1)][::order]
    s = cases.summary(rows)
    assert (s["m0_rel_err"], s["m1_rel_err"], s["ctotal_rel_err"]) == (5e-7, 3e-7, 4e-9)
    assert (s["min_c_ff"], s["pi_branches"], s["cases"]) == (0.2, 3, 2)


def test_summary_leaves_only_the_clamp_case_out_of_m1():
    ladder = row(cases.CLAMP_CASES[0], m1=2e-2, clamped=True)
    assert cases.summary([ladder, row("x", m1=1e-9)])["m1_rel_err"] == 1e-9
    other = row("x", m1=3e-3, clamped=True)
    s = cases.summary([ladder, other])
    assert s["m1_rel_err"] == 3e-3 and s["clamped"] == 2


def test_clamp_case_that_ends_without_the_clamp_fails():
    with pytest.raises(cases.CaseError, match="without the clamp"):
        cases.summary([row(cases.CLAMP_CASES[0], clamped=False)])


def test_summary_of_no_case_fails():
    with pytest.raises(cases.CaseError, match="no case"):
        cases.summary([])


# ------------------------------------------------------------------ inputs that fail


def write(tmp_path, body, name="bad.sp"):
    path = tmp_path / name
    path.write_text(body)
    return path


def test_garbled_value_fails_naming_file_and_line(tmp_path):
    path = write(tmp_path, ".subckt bad a b\nR1 a b 10\nC1 a 0 1x5\n.ends\n")
    with pytest.raises(NetlistError, match=r"bad\.sp:3:"):
        cases.read_case(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="absent.sp"):
        cases.read_case(tmp_path / "absent.sp")


@pytest.mark.parametrize("body, pattern", [
    (".subckt bad a b\nR1 a b 10\nX1 a b 0 0 nfet w=1 l=1\n.ends\n", "device X1"),
    (".subckt bad a b\nR1 a b 10\nR2 b 0 10\n.ends\n", "resistor R2 to ground"),
    (".subckt bad a a\nR1 a b 10\n.ends\n", "not distinct"),
    (".subckt bad a b\nR1 a b 10\nC1 a a 1f\n.ends\n", "both ends on a"),
    (".subckt bad a b\nR1 a b 10\n.ends\n.subckt two a\nC1 a 0 1f\n.ends\n", "2 subcircuits"),
])
def test_case_that_is_no_port_net_fails(tmp_path, body, pattern):
    with pytest.raises(cases.CaseError, match=pattern):
        cases.read_case(write(tmp_path, body))


def test_case_with_a_node_cut_off_fails_naming_it(tmp_path):
    path = write(tmp_path, ".subckt cut a b\nR1 a b 10\nR2 x y 10\nC1 y 0 1f\n.ends\n")
    with pytest.raises(cases.CaseError, match="no resistive path"):
        cases.judge_case(cases.read_case(path), tmp_path)


def test_folder_without_cases_fails(tmp_path):
    (tmp_path / "tests/cases").mkdir(parents=True)
    with pytest.raises(cases.CaseError, match="no case"):
        cases.case_files(tmp_path)


def test_bench_prints_every_figure(tmp_path, capsys):
    root = tmp_path / "root"
    for d in cases.CASE_DIRS:
        (root / d).mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/pi_star.sp", root / "tests/cases")
    shutil.copy(ROOT / "tests/cases/ladder_2x40.sp", root / "tests/cases")
    shutil.copy(ROOT / "tests/fixtures/liaodai-random-draw/fuzz_20261219_4.sp",
                root / cases.CASE_DIRS[1])
    shutil.copy(ROOT / "tests/fixtures/liaodai-random-draw-2/fuzz_1220_391.sp",
                root / cases.CASE_DIRS[2])
    assert cases.main_cases(tmp_path / "build", root) == 0
    out = capsys.readouterr().out
    printed = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln
                   and not ln.startswith("#"))
    assert set(printed) == {"cases", "clamped", "m0_rel_err", "m1_rel_err",
                            "ctotal_rel_err", "min_c_ff", "pi_branches"}
    assert printed["cases"] == "4" and printed["clamped"] == "1"
    assert "# ladder_2x40: clamped" in out


def test_case_with_no_capacitance_fails_naming_the_file(tmp_path):
    path = tmp_path / "no_c.sp"
    path.write_text(".subckt no_c a b\nR1 a m 10\nR2 m b 20\nC1 m 0 0\n.ends\n")
    with pytest.raises(cases.CaseError, match=f"{path}.*Ctot = 0"):
        cases.judge_case(cases.read_case(path), tmp_path)


def test_cases_folder_that_is_a_file_fails_naming_it(tmp_path):
    (tmp_path / "cases").write_text("not a folder")
    with pytest.raises(cases.CaseError, match=f"{tmp_path / 'cases'}"):
        cases.main_cases(tmp_path)


def test_model_path_that_is_a_folder_fails_naming_the_case(tmp_path):
    (tmp_path / "cases" / "pi_star.sp").mkdir(parents=True)
    with pytest.raises(cases.CaseError, match=r"pi_star\.sp: cannot write its model"):
        cases.main_cases(tmp_path)
