from __future__ import annotations

import numpy as np
import pytest

from ucpad import mna
from ucpad.elmore import elmore
from ucpad.netlist import Device, Netlist
from ucpad.portnet import PortNet
from ucpad.verify import gate, stage
from ucpad.verify import deck as deck_module
from ucpad.verify.deck import Case, DeckError, deck_text, step_bound, window
from ucpad.verify.drive import Drive, DriveError, device_roles, drives
from ucpad.verify.points import FAR_LOAD_WITH_PIN, far_loads, points
from ucpad.verify.run import Result, StepError, parse, run

PS, FF = 1e-12, 1e-15


# GATE

@pytest.mark.parametrize("t_full, delta, ok", [
    (100 * PS, 5.01 * PS, False), (100 * PS, 4.99 * PS, True),     # 5 % of 100 ps
    (100 * PS, -5.01 * PS, False), (100 * PS, -4.99 * PS, True),
    (10 * PS, 2.01 * PS, False), (10 * PS, 1.99 * PS, True),       # 2 ps floor
    (10 * PS, -2.01 * PS, False), (10 * PS, -1.99 * PS, True),
])
def test_gate_either_side_of_each_limit(t_full, delta, ok):
    assert gate.holds(t_full + delta, t_full) is ok


def test_gate_of_an_unmeasured_delay_raises():
    with pytest.raises(ValueError):
        gate.excess(None, 10 * PS)
    with pytest.raises(ValueError):
        gate.excess(10 * PS, float("nan"))


def test_worst_pick_in_both_orders():
    low, high = dict(net="A", e=-1.0), dict(net="B", e=0.5)
    assert gate.worst([low, high], "e") is high
    assert gate.worst([high, low], "e") is high
    assert gate.worst([], "e") is None


def row(net, far, full, ld, prima=None, edge=30 * PS):
    r = dict(net=net, drive="pin", far=far, load=5 * FF, pin_load=None, full=full,
             liaodai=ld, edge=edge, elmore=full, case_elmore=full)
    if prima is not None:
        r["prima"] = prima
    return r


ORDERS = {"A": dict(status="chosen", K=1), "B": dict(status="chosen", K=1)}


@pytest.mark.parametrize("flip", [False, True])
def test_judge_picks_worst_over_far_ports_and_nets(flip):
    rows = [row("A", "a1", 10 * PS, 10.5 * PS, 10.1 * PS),
            row("A", "a2", 10 * PS, 11.0 * PS, 10.2 * PS),   # worst Liao-Dai of A
            row("B", "b1", 100 * PS, 101.0 * PS, 103.5 * PS)]  # worst PRIMA excess
    f = stage.judge(rows[::-1] if flip else rows, ORDERS)
    assert f["ld_worst_excess"] == pytest.approx(1.0 * PS - 2 * PS, rel=1e-9, abs=0)
    assert f["prima_worst_excess"] == pytest.approx(3.5 * PS - 5 * PS, rel=1e-9, abs=0)
    assert f["ld_worst_rel"] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert f["worst_cases"]["liaodai_excess"]["far"] == "a2"
    assert f["worst_cases"]["prima_excess"]["far"] == "b1"
    assert f["worst_cases"]["liaodai_rel"]["far"] == "a2"
    assert f["worst_cases"]["elmore_excess"] is None    # no case has settled at 30 ps


def test_judge_leaves_a_missed_net_out_and_names_it():
    rows = [row("A", "a1", 10 * PS, 12.5 * PS, 10 * PS), row("B", "b1", 10 * PS, 10.5 * PS, 10 * PS)]
    f = stage.judge(rows, ORDERS)
    assert [m["net"] for m in f["ld_misses"]] == ["A"]
    assert f["ld_misses"][0]["worst_excess_ps"] == pytest.approx(0.5)
    assert f["ld_worst_excess"] == pytest.approx(-1.5 * PS, rel=1e-9, abs=0)


def test_judge_counts_an_unmeasured_row_and_never_passes_it():
    rows = [row("A", "a1", 10 * PS, None, 10 * PS), row("A", "a2", None, 10 * PS, 10 * PS)]
    f = stage.judge(rows, ORDERS)
    assert f["unmeasured"] == 2 and f["measured"] == 0
    assert f["ld_worst_excess"] is None


# DECK WINDOW AND STEP

def test_window_and_step_from_a_known_elmore_delay():
    assert window(3 * PS, 1 * PS) == pytest.approx(20 * PS, rel=1e-9, abs=0)      # 20 Elmore delays
    assert window(30 * PS, 1 * PS) == pytest.approx(90 * PS, rel=1e-9, abs=0)     # three edges
    assert window(3 * PS, 0.0) == pytest.approx(9 * PS, rel=1e-9, abs=0)
    assert step_bound(3 * PS, 20 * PS) == pytest.approx(0.2 * PS, rel=1e-9, abs=0)    # a hundredth of the window
    assert step_bound(3 * PS, 90 * PS) == pytest.approx(0.3 * PS, rel=1e-9, abs=0)    # a tenth of the edge


def test_deck_sets_each_case_from_its_elmore_delay():
    drive = Drive("pin", (0,), (1, 2))
    cases = [Case(3 * PS, (1 * FF, 2 * FF), 1 * PS), Case(300 * PS, (5 * FF, 5 * FF), 1 * PS)]
    text = deck_text("t", ".subckt m a b c\n.ends m", "m", 3, drive, cases)
    assert text.startswith("* step response of one port net model: t")
    trans = [[float(x) for x in line.split()[1:]] for line in text.splitlines()
             if line.startswith("tran ")]
    assert trans[0] == pytest.approx([0.2 * PS, 20 * PS, 0, 0.2 * PS], rel=1e-12, abs=0)
    assert trans[1] == pytest.approx([9 * PS, 900 * PS, 0, 9 * PS], rel=1e-12, abs=0)
    assert "xdut drv f1 f2 m" in text
    assert "alter cf2 = 2e-15" in text and "t50_c1_p1" in text


def test_deck_without_its_template_fails_naming_it(tmp_path, monkeypatch):
    missing = tmp_path / "decks" / "step.sp"
    monkeypatch.setattr(deck_module, "TEMPLATE", missing)
    cases = [Case(3 * PS, (1 * FF, 2 * FF), 1 * PS)]
    with pytest.raises(DeckError, match=str(missing)):
        deck_text("t", ".subckt m a b c\n.ends m", "m", 3, Drive("pin", (0,), (1, 2)), cases)


def test_deck_with_wrong_load_count_raises():
    with pytest.raises(ValueError):
        deck_text("t", "", "m", 3, Drive("pin", (0,), (1, 2)), [Case(3 * PS, (1 * FF,), 1 * PS)])


# NGSPICE OUTPUT

OK_OUT = ("t50_c0_p0           =  4.975927e-14 targ=  1.6e-11 trig=  1.6e-11\n"
          " meas tran t50_c0_p1 trig v(drv) val=0.5 rise=1 targ v(f2) val=0.5 rise=1 failed!\n"
          "ucpad case 0 end\nucpad session end\n")


def test_parse_reads_values_and_a_failed_measure_is_unmeasured():
    r = parse(OK_OUT, "Error: measure  t50_c0_p1  trig(TARG) : out of interval\n", 1, 2)
    assert r.error is None
    assert r.t50[(0, 0)] == pytest.approx(4.975927e-14, rel=1e-9, abs=0)
    assert r.t50[(0, 1)] is None and r.why[(0, 1)] == "measure failed"


def test_parse_missing_measure_is_unmeasured():
    r = parse(OK_OUT.replace(" meas tran", "x"), "", 1, 2)
    assert r.t50[(0, 1)] is None and r.why[(0, 1)] == "no measure printed"


def test_parse_garbled_value_raises():
    with pytest.raises(StepError):
        parse(OK_OUT.replace("4.975927e-14", "4.97#e-14"), "", 1, 2)
    with pytest.raises(StepError):
        parse(OK_OUT.replace("t50_c0_p0", "t50_c3_p0"), "", 1, 2)


@pytest.mark.parametrize("stdout, stderr", [
    (OK_OUT, "Error: no such vector v(f9)\n"),
    (OK_OUT.replace("ucpad session end\n", ""), ""),
    ("Error on line 7 : r1 a b xx\n" + OK_OUT, ""),
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n" + OK_OUT, ""),
])
def test_parse_ngspice_error_leaves_every_case_unmeasured(stdout, stderr):
    r = parse(stdout, stderr, 1, 2)
    assert r.error and all(v is None for v in r.t50.values())


def test_missing_deck_raises(tmp_path):
    with pytest.raises(StepError):
        run(tmp_path / "deck.sp", 1, 1)


# NGSPICE RUN ON A HAND LADDER

R1, R2, R3 = 1e3, 2e3, 3e3
CA, CB, CC = 1 * FF, 2 * FF, 3 * FF
LADDER = (".subckt ladder d b c\nr1 d a 1000\nr2 a b 2000\nr3 b c 3000\n"
          "ca a 0 1e-15\ncb b 0 2e-15\ncc c 0 3e-15\n.ends ladder\n")


def ladder_moments():
    G, C = mna.stamp(4, np.array([[0, 1, R1], [1, 2, R2], [2, 3, R3]]),
                     np.array([[1, -1, CA], [2, -1, CB], [3, -1, CC]]))
    return mna.moments(G, C, [0, 2, 3], names=["d", "a", "b", "c"])


def test_ngspice_t50_at_a_slow_edge_equals_elmore(tmp_path):
    # tau_b = 1k (1+2+3+5+7) fF + 2k (2+3+5+7) fF = 52 ps; tau_c = 52 ps + 3k (3+7) fF = 82 ps
    m = ladder_moments()
    tau = elmore(m.m0, m.m1, [0], [1, 2], [5 * FF, 7 * FF])
    assert tau == pytest.approx([52 * PS, 82 * PS], rel=1e-12, abs=0)
    edge = 20 * 82 * PS
    drive = Drive("pin", (0,), (1, 2))
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text("ladder", LADDER, "ladder", 3, drive,
                              [Case(edge, (5 * FF, 7 * FF), float(tau.max()))]))
    r = run(deck, 1, 2)
    assert r.error is None
    got = [r.t50[(0, 0)], r.t50[(0, 1)]]
    assert got == pytest.approx(tau, rel=gate.ELMORE_REL, abs=0)
    assert gate.elmore_excess(got[1], tau[1]) <= 0


def test_ngspice_node_that_never_crosses_is_unmeasured(tmp_path):
    # far port c hangs from b by 1 megohm and sits on 1 kohm to ground: it stays near 0
    text = LADDER.replace("r3 b c 3000", "r3 b c 1e6\nrg c 0 1000")
    drive = Drive("pin", (0,), (1, 2))
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text("ladder", text, "ladder", 3, drive, [Case(3 * PS, (5 * FF, 5 * FF), 1 * PS)]))
    r = run(deck, 1, 2)
    assert r.error is None and r.t50[(0, 0)] is not None
    assert r.t50[(0, 1)] is None and r.why[(0, 1)] == "measure failed"


# DRIVES

def device(name, nodes, model):
    return Device(name, nodes, model, {}, 0, "")


def net_of(name, pins, terminals):
    return PortNet(cell="c", name=name, pins=pins, nodes=list(terminals),
                   ports=list(range(len(terminals))), res=np.zeros((0, 3)), cap=np.zeros((0, 3)))


def roles():
    nl = Netlist(path="hand", name="c", ports=[], devices=[
        device("X0", ["o.t1", "g", "vss", "vss"], "sky130_fd_pr__nfet_01v8"),
        device("X1", ["x", "o.t2", "y", "vss"], "sky130_fd_pr__nfet_01v8"),
        device("X2", ["o.t3", "z"], "sky130_fd_pr__res_generic_po"),
    ], res=[], caps=[])
    return device_roles(nl)


def test_output_is_driven_from_source_drain_and_resistor_ends():
    ways = drives(net_of("O", ["O"], ["O", "o.t1", "o.t2", "o.t3"]), roles(), "output", "c")
    assert ways == [Drive("devices", (1, 3), (0, 2))]


def test_input_is_driven_from_its_pin_and_a_both_ways_pad_from_its_drivers_too():
    net = net_of("PAD", ["PAD"], ["PAD", "o.t1", "o.t2"])
    assert drives(net, roles(), "bidirectional", "c") == [Drive("pin", (0,), (1, 2))]
    net.cell = "sky130_fd_io__top_gpiov2"
    ways = drives(net, roles(), "bidirectional", "sky130_fd_io__top_gpiov2")
    assert ways[1] == Drive("devices", (1,), (0, 2), pin=0)
    assert far_loads(ways[1], points(ways[1], "held_out")[0]).tolist() == [1e-12, FAR_LOAD_WITH_PIN]


def test_one_terminal_net_has_no_drive_and_an_undrivable_output_raises():
    assert drives(net_of("A", ["A"], ["A"]), roles(), "bidirectional", "c") == []
    with pytest.raises(DriveError):
        drives(net_of("O", ["O"], ["O", "o.t2"]), roles(), "output", "c")


def test_unknown_device_raises():
    nl = Netlist(path="hand", name="c", ports=[], devices=[device("X9", ["a", "b"], "sky130_fd_pr__cap_mim_m3_1")],
                 res=[], caps=[])
    with pytest.raises(DriveError):
        device_roles(nl)


# PRIMA ORDER ON TRAINING

class FakeNet:
    def __init__(self, name, ladder=("beta_2",)):
        self.name = name
        self.drives = [Drive("pin", (0,), (1,))]
        self.ladder = [(tag, "") for tag in ladder]
        self.largest = ladder[-1]
        self.ld_text = ""

    def candidate(self, tag):
        return dict(self.ladder)[tag]


def fake_results(holds_from: int, error_at: int | None = None, ld_holds: tuple = (),
                 ld_error: str | None = None):
    """run_jobs stand-in: the full network at 10 ps; PRIMA of order K 10 ps when K is at
    least holds_from, else 13 ps (past the 2 ps floor); an ngspice error at error_at. A
    Liao-Dai candidate is at 10 ps when ld_holds names it, else 13 ps; ld_error names the
    one whose run ends in an ngspice error."""
    def run_jobs(jobs, root, workers, progress=None):
        for j in jobs:
            if j.model == "full":
                t = 10 * PS
            elif j.model == "liaodai":
                t = 10 * PS if j.tag in ld_holds else 13 * PS
            else:
                t = 10 * PS if j.K >= holds_from else 13 * PS
            if ld_error is not None and j.model == "liaodai" and j.tag == ld_error:
                j.result = Result({(0, 0): None}, {(0, 0): "ngspice: x"}, error="x", log="log")
            elif error_at is not None and j.model == "prima" and j.K == error_at:
                j.result = Result({(0, 0): None}, {(0, 0): "ngspice: x"}, error="x", log="log")
            else:
                j.result = Result({(0, 0): t})
    return run_jobs


def choose(monkeypatch, ladder=("beta_2",), partition=False, **kw):
    kw.setdefault("ld_holds", ladder)
    monkeypatch.setattr(stage, "run_jobs", fake_results(**kw))
    monkeypatch.setattr(stage, "prima_text", lambda net, K: ("", K))
    monkeypatch.setattr(stage, "full_subckt", lambda net, name: "")
    monkeypatch.setattr(stage, "model_name", lambda cell, net: "dut")
    net = FakeNet("A", ladder)
    net.net = net
    net.cell = "cell"
    state, parts, _ = stage.choose_orders([net], None, 1, log=lambda s: None)
    return parts["A"] if partition else state["A"]


CANDIDATES = ("part_nodes_128", "beta_0.9", "beta_0.5", "beta_2")


def test_partition_is_the_smallest_candidate_that_holds(monkeypatch):
    pt = choose(monkeypatch, CANDIDATES, True, holds_from=1, ld_holds=("beta_0.5", "beta_2"))
    assert (pt["status"], pt["tag"]) == ("chosen", "beta_0.5")
    assert [t["tag"] for t in pt["tried"]] == ["part_nodes_128", "beta_0.9", "beta_0.5"]
    assert [t["verdict"] for t in pt["tried"]] == ["misses", "misses", "holds"]


def test_partition_where_none_holds_is_the_largest(monkeypatch):
    pt = choose(monkeypatch, CANDIDATES, True, holds_from=1, ld_holds=())
    assert (pt["status"], pt["tag"]) == ("largest", "beta_2")
    assert len(pt["tried"]) == len(CANDIDATES)


def test_partition_training_error_fails_the_net_and_stops(monkeypatch):
    pt = choose(monkeypatch, CANDIDATES, True, holds_from=1, ld_holds=("beta_0.5",),
                ld_error="beta_0.9")
    assert (pt["status"], pt["tag"]) == ("failed", "beta_0.9") and "log" in pt["detail"]
    assert [t["tag"] for t in pt["tried"]] == ["part_nodes_128", "beta_0.9"]


def test_order_is_raised_until_training_holds(monkeypatch):
    assert choose(monkeypatch, holds_from=3) == dict(status="chosen", K=3, q=3, detail="")


def test_order_stops_at_the_cap(monkeypatch):
    st = choose(monkeypatch, holds_from=99)
    assert st["status"] == "cap" and st["K"] == stage.K_MAX


def test_training_error_fails_the_net_and_never_raises_the_order(monkeypatch):
    st = choose(monkeypatch, holds_from=3, error_at=1)
    assert st["status"] == "failed" and st["K"] == 1 and "log" in st["detail"]


def test_elmore_check_reads_settled_cases_at_the_slowest_edge_only():
    slow = 300 * PS
    settled = row("A", "a1", 10 * PS, 10 * PS, 10 * PS, edge=slow)
    settled.update(elmore=10.2 * PS, case_elmore=slow / gate.ELMORE_EDGE_ELMORES)
    unsettled = row("A", "a2", 10 * PS, 10 * PS, 10 * PS, edge=slow)
    unsettled.update(elmore=50 * PS, case_elmore=slow / gate.ELMORE_EDGE_ELMORES * 1.01)
    fast = row("B", "b1", 10 * PS, 10 * PS, 10 * PS, edge=30 * PS)
    fast.update(elmore=50 * PS, case_elmore=0.1 * PS)
    f = stage.judge([fast, unsettled, settled], ORDERS)
    assert f["elmore_cases"] == 1 and f["elmore_unsettled"] == 1
    assert f["elmore_worst_excess"] == pytest.approx(0.2 * PS - 0.1 * PS, rel=1e-9, abs=0)   # 2 % off, 1 % allowed
    assert gate.elmore_excess(10 * PS, 10.09 * PS) < 0 < gate.elmore_excess(10 * PS, 10.11 * PS)
    assert gate.elmore_excess(1 * PS, 1.049 * PS) < 0 < gate.elmore_excess(1 * PS, 1.051 * PS)


@pytest.mark.parametrize("previous", [
    [1], {"cost": []}, {"cost": {"full training": 3}},
    {"cost": {"full training": {"decks": 2}}},
    {"cost": {"full training": {"decks": "2", "seconds": 4.0}}},
])
def test_plan_passes_over_a_garbled_last_run(previous):
    rows = stage.plan([], previous)
    assert rows["full training"]["seconds"] is None


def test_plan_scales_the_last_runs_seconds_a_session():
    rows = stage.plan([], {"cost": {"full training": {"decks": 2, "seconds": 4.0}}})
    assert rows["full training"]["seconds"] == 0.0


@pytest.mark.parametrize("flip", [False, True])
def test_largest_candidate_has_the_most_parts_in_either_order(flip):
    candidates = [dict(tag="part_nodes_128", parts=120, r=90, c=10),
                  dict(tag="beta_2", parts=121, r=80, c=10),
                  dict(tag="beta_0.5", parts=121, r=70, c=10)]
    assert stage.largest_candidate(candidates[::-1] if flip else candidates) == "beta_2"


def test_no_candidate_fails():
    with pytest.raises(stage.VerifyError, match="no candidate"):
        stage.largest_candidate([])
