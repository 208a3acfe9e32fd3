from __future__ import annotations

import copy
import dataclasses
import math
import tomllib
from pathlib import Path
from types import MappingProxyType

import pytest

from ucpad.padbias import bias
from ucpad.verify import paths
from ucpad.verify.paths import (Edge, Job, PadPath, PathError, Row, Run, deck_text, judge,
                                load_paths, output_edges, parse, schematic_ratio,
                                subckt_closure, summary, threshold, window)
from ucpad.verify.run import Sessions
from ucpad.verify.rusage import UsageError

from test_padbias import HAND_KIT, HAND_MODES

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "paths"
HAND_PATH = PadPath("xres4v2", "hand", "buffer", load=0.5e-12, edge=0.1e-9, delay_bound=10e-9,
                    reason="ten times the hand pad's time constant")
TAU = 1e3 * (1e-12 + 0.5e-12)      # RY times CY and the load


def hand_bias():
    return bias("xres4v2", "buffer", "tt", 1.8, 3.3, kit=HAND_KIT,
                modes=copy.deepcopy(HAND_MODES))


def run_hand(tmp_path, b, netlist=CASES / "hand_pad.sp", p=HAND_PATH):
    deck = deck_text(p, b, str(CASES / "header.spice"), str(netlist), "hand")
    job = Job(p, "hand", tmp_path / "run")
    return paths.run_job(job, deck, CASES / "spinit", b.output_pin, Sessions())


def write_table(tmp_path, rows):
    lines = []
    for row in rows:
        lines.append("[[path]]")
        lines += [f"{key} = {value!r}" if not isinstance(value, bool) else
                  f"{key} = {str(value).lower()}" for key, value in row.items()]
    path = tmp_path / "paths.toml"
    path.write_text("\n".join(lines).replace("'", '"') + "\n")
    return path


GOOD_ROW = dict(cell="gpiov2", name="out_pad", mode="output", load=1e-11, edge=1e-10,
                delay_bound=1e-8, reason="twice the delay")


# PATH TABLE

def test_project_table_parses():
    table = load_paths()
    assert {p.label for p in table} == {"gpiov2.out_pad", "gpiov2.pad_in",
                                         "xres4v2.pad_xres_h_n"}
    assert [p.against_schematic for p in table].count(True) == 1


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("reason"), "missing reason"),
    (lambda r: r.update(speed=1), "unknown speed"),
    (lambda r: r.update(load=0), "load = 0"),
    (lambda r: r.update(edge=-1e-10), "edge = -1e-10"),
    (lambda r: r.update(delay_bound=1e-10), "not longer than the edge"),
    (lambda r: r.update(cell="sio"), "sio"),
    (lambda r: r.update(against_schematic="yes"), "true or false"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    row = dict(GOOD_ROW)
    edit(row)
    with pytest.raises(Exception, match=message):
        load_paths(write_table(tmp_path, [row]))


def test_path_given_twice_fails(tmp_path):
    with pytest.raises(PathError, match="twice"):
        load_paths(write_table(tmp_path, [GOOD_ROW, GOOD_ROW]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(PathError, match="No such file"):
        load_paths(tmp_path / "none.toml")


# WINDOW AND THRESHOLDS

def test_window_is_counted_from_edge_and_bound():
    win = window(HAND_PATH)
    assert win.stop == pytest.approx(10.1e-9)
    assert win.step == pytest.approx(0.1e-9)


def test_each_edge_starts_its_own_transient():
    deck = deck_text(HAND_PATH, hand_bias(), "header.spice", "pad.sp", "hand")
    assert "alter @vin[pwl] = [ 0 0.0 1e-10 3.3 ]" in deck
    assert "alter @vin[pwl] = [ 0 3.3 1e-10 0.0 ]" in deck
    assert deck.count("tran 1e-10 1.01e-08 0 1e-10") == 2
    one = deck_text(HAND_PATH, hand_bias(), "header.spice", "pad.sp", "hand", edges=1,
                    solver="default", step=2.5e-11)
    assert one.count("tran 2.5e-11 1.01e-08 0 2.5e-11") == 1 and "t50_fall" not in one
    assert ".options klu" not in one


def test_threshold_on_own_rail():
    assert threshold((0.0, 3.3), 50) == pytest.approx(1.65)
    assert threshold((0.0, 1.8), 50) == pytest.approx(0.9)
    assert threshold((1.0, 3.0), 20) == pytest.approx(1.4)


def test_output_edges_follow_sense():
    assert output_edges("positive_unate") == {"rise": "rise", "fall": "fall"}
    assert output_edges("negative_unate") == {"rise": "fall", "fall": "rise"}
    with pytest.raises(PathError):
        output_edges("non_unate")


def test_deck_biases_every_pin():
    b = hand_bias()
    deck = deck_text(HAND_PATH, b, "header.spice", "pad.sp", "hand")
    assert "v_en EN 0 1.8" in deck
    assert "v_sel_h SEL_H 0 0.0" in deck
    assert "v_vddio VDDIO 0 3.3" in deck
    assert "r_bus BUS VSSIO 1000000000.0" in deck
    assert "cload Y 0 5e-13" in deck
    assert "xpad BUS DM[1] DM[0] EN PAD SEL_H TIE Y VCCD VDDIO VSSD VSSIO" in deck
    assert "trig v(PAD) val=1.65 rise=1 targ v(Y) val=0.9 rise=1" in deck
    assert "trig v(PAD) val=1.65 fall=1 targ v(Y) val=0.9 fall=1" in deck


def test_negative_unate_deck_swaps_output_edges():
    b = dataclasses.replace(hand_bias(), timing_sense="negative_unate")
    deck = deck_text(HAND_PATH, b, "header.spice", "pad.sp", "hand")
    assert "val=1.65 rise=1 targ v(Y) val=0.9 fall=1" in deck
    assert "val=1.65 fall=1 targ v(Y) val=0.9 rise=1" in deck


def test_missing_template_fails(tmp_path):
    with pytest.raises(PathError, match="template"):
        deck_text(HAND_PATH, hand_bias(), "h", "n", "hand", template=tmp_path / "none.sp")


# OUTPUT OF A RUN

GOOD_OUTPUT = """
ucpad op low
v(y) = 1.0e-09
ucpad op high
v(y) = 1.799
ucpad mode end
Total elapsed time (seconds) = 1.5
Circuit Equations = 12
t50_rise            =  1.0e-09 targ=  2e-09 trig=  1e-09
t50_fall            =  1.1e-09 targ=  2e-09 trig=  1e-09
end_rise            =  1.79
end_fall            =  0.01
ucpad path end
"""


def test_parse_reads_every_value():
    run = parse(GOOD_OUTPUT, "", "Y")
    assert run.error is None
    assert (run.op_low, run.op_high) == (1e-9, 1.799)
    assert run.measures == {"t50_rise": 1e-9, "t50_fall": 1.1e-9, "end_rise": 1.79,
                            "end_fall": 0.01}
    assert run.usage == [{"Total elapsed time (seconds)": "1.5", "Circuit Equations": "12"}]


def test_parse_failed_measure():
    text = GOOD_OUTPUT.replace("t50_fall            =  1.1e-09 targ=  2e-09 trig=  1e-09",
                               " meas tran t50_fall trig v(pad) val=1 fall=1 failed!")
    run = parse(text, "", "Y")
    assert run.measures["t50_fall"] is None and run.why["t50_fall"] == "measure failed"
    assert run.measures["t50_rise"] == 1e-9


@pytest.mark.parametrize("stdout, stderr, error", [
    (GOOD_OUTPUT.replace("ucpad path end", ""), "", "did not reach its end"),
    (GOOD_OUTPUT, "Error: no such model sky130_x", "no such model"),
    ("Error: timestep too small\n" + GOOD_OUTPUT, "", "timestep too small"),
])
def test_session_error_leaves_everything_unmeasured(stdout, stderr, error):
    run = parse(stdout, stderr, "Y")
    assert error in run.error
    assert all(value is None for value in run.measures.values())


def test_garbled_measure_fails():
    with pytest.raises(PathError, match="not a number"):
        parse(GOOD_OUTPUT.replace("1.0e-09 targ", "1.0e-0x9 targ"), "", "Y")


# JUDGEMENT

def good_run(**measures):
    run = parse(GOOD_OUTPUT, "", "Y")
    run.measures.update(measures)
    return run


def test_judge_takes_both_edges():
    result = judge(HAND_PATH, hand_bias(), good_run())
    assert result == {"rise": Edge(1e-9), "fall": Edge(1.1e-9)}


def test_mode_that_does_not_hold_fails_both_edges():
    run = good_run()
    run.op_high = 0.0
    result = judge(HAND_PATH, hand_bias(), run)
    assert all(edge.t50 is None and "mode buffer does not hold" in edge.why
               for edge in result.values())


def test_output_not_settled_just_past_ten_percent():
    swing = 1.8
    inside = judge(HAND_PATH, hand_bias(), good_run(end_rise=1.8 - 0.0999 * swing))
    past = judge(HAND_PATH, hand_bias(), good_run(end_fall=0.1001 * swing))
    assert inside["rise"].t50 == 1e-9
    assert past["fall"].t50 is None and "too short" in past["fall"].why


def test_delay_at_bound_passes_and_past_it_fails():
    at = judge(HAND_PATH, hand_bias(), good_run(t50_rise=10e-9))
    past = judge(HAND_PATH, hand_bias(), good_run(t50_rise=10.0001e-9, t50_fall=-1e-12))
    assert at["rise"].t50 == 10e-9
    assert past["rise"].t50 is None and past["fall"].t50 is None


# FIGURES

def locked_limit(name):
    table = tomllib.loads((ROOT / "signoff" / "paths.limits.toml").read_text())
    return next(row["max"] for row in table["spec"] if row["name"] == name)


def test_path_just_past_ten_percent_fails_the_locked_row():
    limit = locked_limit("gpiov2_timed_path_err")
    inside = Row("p", "rise", Edge(1.0999e-9), Edge(1e-9))
    past = Row("p", "rise", Edge(1.1001e-9), Edge(1e-9))
    assert summary([inside])[0].value <= limit < summary([past])[0].value


def test_worst_pick_in_both_orders():
    small = Row("a", "rise", Edge(1.01e-9), Edge(1e-9))
    large = Row("b", "fall", Edge(0.9e-9), Edge(1e-9))
    for rows in ([small, large], [large, small]):
        worst, unmeasured = summary(rows)
        assert worst.value == pytest.approx(10.0) and worst.who == "b fall"
        assert unmeasured == 0


def test_unmeasured_edge_counts_and_is_no_error():
    rows = [Row("a", "rise", Edge(None, "measure failed"), Edge(1e-9)),
            Row("a", "fall", Edge(1e-9), Edge(1e-9))]
    worst, unmeasured = summary(rows)
    assert unmeasured == 1 and worst.value == 0.0
    assert summary([rows[0]])[0].value is None


def test_schematic_ratio_both_orders():
    assert schematic_ratio(Edge(1e-9), Edge(1.5e-9)) == pytest.approx(1.5)
    assert schematic_ratio(Edge(1.5e-9), Edge(1e-9)) == pytest.approx(1.5)
    assert schematic_ratio(Edge(None, "x"), Edge(1e-9)) is None


# COST OF THE RUNS

USAGE = """Total elapsed time (seconds) = 1.0
Circuit Equations = 9
Transient analysis time = 0
Total elapsed time (seconds) = 2.0
Circuit Equations = 12
Transient analysis time = 0
Total elapsed time (seconds) = 3.5
Circuit Equations = 12
Transient analysis time = 1.25
Total elapsed time (seconds) = 4.0
Circuit Equations = 12
Transient analysis time = {tran}
"""


def usage_run(tran="1.5", log="run.log", error=None):
    text = GOOD_OUTPUT.replace("Total elapsed time (seconds) = 1.5\nCircuit Equations = 12\n",
                               USAGE.format(tran=tran))
    run = parse(text, "", "Y")
    run.error, run.log, run.seconds = error, log, 5.0
    return run


def test_cost_takes_each_edge_from_the_block_before_it():
    spent = paths.cost(usage_run(), "log")
    assert spent.equations == 12 and spent.wall_seconds == 5.0
    assert spent.tran_seconds == {"rise": 1.25, "fall": 0.25}
    assert spent.elapsed_seconds == {"rise": 1.5, "fall": 0.5}


def test_total_that_goes_back_just_past_zero_fails():
    assert paths.cost(usage_run(tran="1.25"), "log").tran_seconds["fall"] == 0.0
    with pytest.raises(UsageError, match="Transient analysis time went back"):
        paths.cost(usage_run(tran="1.2499"), "log")


def test_run_costs_reports_every_unread_run_and_skips_failed_ones():
    p = HAND_PATH
    other = dataclasses.replace(HAND_PATH, name="other")
    runs = [(Job(p, "assembled", Path("a")), usage_run()),
            (Job(p, "full", Path("f")), usage_run(tran="1.5.1", log="full.log")),
            (Job(p, "schematic", Path("s")), usage_run(tran="x")),
            (Job(other, "full", Path("o")), usage_run(tran="x", error="timestep too small"))]
    costs, unread = paths.run_costs(runs)
    assert list(costs) == [("hand", "assembled")]
    assert len(unread) == 1 and "xres4v2.hand on the full netlist: full.log" in unread[0]
    assert "'1.5.1' is not a number" in unread[0]


def test_run_without_usage_is_unread():
    run = usage_run()
    run.usage = []
    costs, unread = paths.run_costs([(Job(HAND_PATH, "full", Path("f")), run)])
    assert costs == {} and "0 usage blocks, not 4" in unread[0]


# KIT SCHEMATIC

NESTED = """* top
.SUBCKT top a b
X1 a b mid
XR a b sky130_fd_pr__res_generic_po w=1 l=2
.ENDS top
.subckt mid a b
x2 a
+ b leaf m=2
.ends mid
.SUBCKT leaf a b
R1 a b 1k
.ENDS leaf
.SUBCKT other a
.ENDS other
"""


def test_closure_reaches_nested_cells_only():
    text = subckt_closure(NESTED, "top")
    assert ".SUBCKT leaf a b" in text and ".subckt mid a b" in text
    assert "other" not in text


@pytest.mark.parametrize("text, message", [
    (NESTED, "no .SUBCKT absent"),
    (NESTED + ".SUBCKT leaf a\n.ENDS\n", "defined twice"),
    (NESTED + ".SUBCKT open a\n", "no .ENDS"),
])
def test_closure_fails(text, message):
    with pytest.raises(PathError, match=message):
        subckt_closure(text, "absent" if "absent" in message else "top")


# NGSPICE ON THE HAND-MADE PAD

def ramp_response(t, tau, edge):
    """One RC's response, in parts of the swing, to a straight ramp from 0 to 1 at t = 0."""
    if t <= 0:
        return 0.0
    if t <= edge:
        return (t - tau * (1 - math.exp(-t / tau))) / edge
    return 1 - tau / edge * (math.exp(edge / tau) - 1) * math.exp(-t / tau)


def rc_t50(tau, edge):
    """50% delay of a straight ramp through one RC from its midpoint, by bisection."""
    lo, hi = 0.0, 100 * tau
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ramp_response(mid, tau, edge) < 0.5 else (lo, mid)
    return lo - edge / 2


def test_t50_of_a_known_crossing(tmp_path):
    run = run_hand(tmp_path, hand_bias())
    result = judge(HAND_PATH, hand_bias(), run)
    expected = rc_t50(TAU, HAND_PATH.edge)

    # tau ln 2 and the ramp's second-order term; both edges start from DC
    assert expected == pytest.approx(TAU * math.log(2) + HAND_PATH.edge ** 2 / (24 * TAU),
                                     rel=1e-6)
    assert result["rise"].t50 == pytest.approx(expected, rel=2e-4), run.log
    assert result["fall"].t50 == pytest.approx(expected, rel=2e-4), run.log


def test_control_pin_on_the_wrong_rail_fails_the_mode(tmp_path):
    b = hand_bias()
    swapped = dataclasses.replace(b, levels=MappingProxyType(dict(b.levels, EN=0.0)))
    run = run_hand(tmp_path, swapped)
    result = judge(HAND_PATH, swapped, run)
    assert run.error is None
    for edge in result.values():
        assert edge.t50 is None and "mode buffer does not hold: input high" in edge.why


def test_netlist_that_ngspice_refuses_is_unmeasured(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "hand_pad.sp").read_text().replace(
        "RY YI Y 1k", "XY YI Y no_such_subckt"))
    run = run_hand(tmp_path, hand_bias(), netlist=broken)
    assert run.error
    assert all(edge.t50 is None for edge in judge(HAND_PATH, hand_bias(), run).values())


def test_cost_of_the_hand_pad(tmp_path):
    run = run_hand(tmp_path, hand_bias())
    spent = paths.cost(run, run.log)
    assert spent.equations > 0 and spent.wall_seconds == run.seconds > 0
    assert all(spent.tran_seconds[edge] > 0 for edge in paths.EDGES)


def test_missing_spinit_fails(tmp_path):
    job = Job(HAND_PATH, "hand", tmp_path / "run")
    with pytest.raises(PathError, match="start-up file"):
        paths.run_job(job, "* deck\n.end\n", tmp_path / "none", "Y", Sessions())


# THE PAIR OF NETLISTS

PAIR_CELL = "sky130_fd_io__top_xres4v2"


def pair_build(tmp_path, full_text="* full\n"):
    import json
    from ucpad.record import sha256_text
    folder = tmp_path / "build" / "tt"
    folder.mkdir(parents=True)
    assembled = f"* assembled\n.subckt {PAIR_CELL} A\n.ends\n"
    (folder / f"{PAIR_CELL}.sp").write_text(assembled)
    (folder / f"{PAIR_CELL}.full.sp").write_text(full_text)
    record = dict(command="ucpad assemble", commit="0" * 40, inputs={}, outputs={
        f"{PAIR_CELL}.sp": sha256_text(assembled),
        f"{PAIR_CELL}.full.sp": sha256_text("* full\n")})
    (folder / f"{PAIR_CELL}.json").write_text(json.dumps(dict(record=record)))
    cells = tmp_path / "signoff" / "cells.spice"
    cells.parent.mkdir()
    cells.write_text(f'* cells\n.include "{folder / f"{PAIR_CELL}.sp"}"\n')
    return tmp_path / "build", cells


def test_full_netlist_of_the_same_assemble_run(tmp_path):
    build, cells = pair_build(tmp_path)
    full = paths.paired_full(cells, build, PAIR_CELL, "tt")
    assert full == (build / "tt" / f"{PAIR_CELL}.full.sp").resolve()
    assert paths.assembled_file(cells, PAIR_CELL).name == f"{PAIR_CELL}.sp"


def test_full_netlist_of_another_run_fails(tmp_path):
    build, cells = pair_build(tmp_path, full_text="* another full\n")
    with pytest.raises(PathError, match="one `ucpad assemble` run"):
        paths.paired_full(cells, build, PAIR_CELL, "tt")


def test_assembled_netlist_of_another_run_fails(tmp_path):
    build, cells = pair_build(tmp_path)
    other = tmp_path / "other.sp"
    other.write_text(f"* edited\n.subckt {PAIR_CELL} A\n.ends\n")
    with pytest.raises(PathError, match="one `ucpad assemble` run"):
        paths.paired_full(other, build, PAIR_CELL, "tt")


def test_missing_record_and_missing_cell_fail(tmp_path):
    build, cells = pair_build(tmp_path)
    (build / "tt" / f"{PAIR_CELL}.json").unlink()
    with pytest.raises(PathError, match="missing"):
        paths.paired_full(cells, build, PAIR_CELL, "tt")
    with pytest.raises(PathError, match="no .SUBCKT sky130_fd_io__top_gpiov2"):
        paths.assembled_file(cells, "sky130_fd_io__top_gpiov2")


def test_kit_schematic_of_the_reset_pad_has_its_clamp_substituted(tmp_path):
    path = paths.kit_schematic("xres4v2", tmp_path, "tt")
    text = path.read_text()
    assert text.splitlines()[0].startswith("* Generated by ucpad.verify.paths")
    assert "with 1 model-gap substitutions" in text.splitlines()[0]
    assert "w=5.4 " not in text and text.count("sky130_fd_pr__esd_nfet_g5v0d10v5") == 1
    assert ".SUBCKT sky130_fd_io__top_xres4v2 " in text
    assert ".SUBCKT sky130_fd_io__top_gpiov2 " not in text
