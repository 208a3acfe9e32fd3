from __future__ import annotations

import json

import pytest

from ucpad.builddir import model_name, proof_report_path, reduce_dir
from ucpad.handover import model_path
from ucpad.verify import bench
from ucpad.record import sha256_text

CELL = "sky130_fd_io__top_xres4v2"
CASE = dict(net="A", drive="pin", far="A.t1", load=5e-15, pin_load=None, edge=3e-11)
TAG = "beta_2"
MODEL = "* Liao-Dai model\n.subckt {name} a b\nR1 a b 10\nC1 b 0 1e-15\n.ends {name}\n"


def make(tmp_path, ld_misses=(), status="chosen", measured=12):
    build = tmp_path / "build"
    texts = {}
    for net in ("A", "B"):
        name = model_name(CELL, net)
        texts[net] = MODEL.format(name=name)
        for path in (reduce_dir(build, CELL) / f"{name}.sp", model_path(build, CELL, net, TAG)):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(texts[net])
    rep = dict(cell=CELL, nets_no_far_port=["C"],
               orders={"A": dict(status="chosen", K=1), "B": dict(status=status, K=8)},
               partitions={net: dict(status="chosen", tag=TAG, detail="", tried=[])
                           for net in ("A", "B")},
               models={net: sha256_text(t) for net, t in texts.items()},
               figures=dict(cases=12, measured=measured, unmeasured=12 - measured,
                            ld_worst_excess=-1.9e-12, prima_worst_excess=-1.8e-12,
                            ld_worst_rel=1e-4, prima_worst_rel=2e-4,
                            elmore_worst_excess=-4e-14, elmore_cases=4,
                            ld_misses=[dict(net=n, worst_excess_ps=0.5) for n in ld_misses],
                            worst_cases=dict(
                                liaodai_excess=CASE, prima_excess=dict(CASE, net="B"),
                                liaodai_rel=CASE, prima_rel=CASE, elmore_excess=None),
                            prima_left_out=[] if status == "chosen" else ["B"]))
    proof_report_path(build, CELL).parent.mkdir(parents=True, exist_ok=True)
    proof_report_path(build, CELL).write_text(json.dumps(rep))
    # the assembler keeps a missed net, and a net that failed in training, as extracted
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(t for n, t in texts.items()
                               if n not in ld_misses and not (n == "B" and status == "failed")))
    pending = tmp_path / "pending"
    pending.write_text("# rows\nunbuilt:other   a row of another kind\n")
    return build, bench.read_report(build, CELL), netlist, pending


def test_models_are_read_through_an_include(tmp_path):
    build, rep, netlist, pending = make(tmp_path)
    top = tmp_path / "top.spice"
    top.write_text(f'* cells\n.include "{netlist}"\n')
    assert bench.figures(rep, top, build, pending)["models_unverified"] == 0
    top.write_text('.include "nowhere.sp"\n')
    with pytest.raises(bench.BenchError):
        bench.figures(rep, top, build, pending)


def test_clean_report_prints_its_figures(tmp_path):
    build, rep, netlist, pending = make(tmp_path)
    f = bench.figures(rep, netlist, build, pending)
    assert f["ld_worst_excess_ps"] == pytest.approx(-1.9)
    assert f["prima_worst_excess_ps"] == pytest.approx(-1.8)
    assert f["nets_no_far_port"] == 1 and f["unmeasured"] == 0
    assert f["models_unverified"] == 0 and f["misses_unlisted"] == 0


def test_model_changed_after_the_proof_is_unverified(tmp_path):
    build, rep, netlist, pending = make(tmp_path)
    text = netlist.read_text()
    netlist.write_text(text.replace("R1 a b 10", "R1 a b 11", 1))
    assert bench.figures(rep, netlist, build, pending)["models_unverified"] == 1
    netlist.write_text(text)
    path = model_path(build, CELL, "B", TAG)
    path.write_text(path.read_text() + "* touched\n")
    assert bench.figures(rep, netlist, build, pending)["models_unverified"] == 1


def test_miss_must_stand_on_pending_and_leave_the_netlist(tmp_path):
    build, rep, netlist, pending = make(tmp_path, ld_misses=("B",))
    f = bench.figures(rep, netlist, build, pending)
    assert f["misses_unlisted"] == 1 and f["models_unverified"] == 0
    pending.write_text("miss:step:xres4v2:B   worst excess 0.5 ps\n")
    assert bench.figures(rep, netlist, build, pending)["misses_unlisted"] == 0
    netlist.write_text(netlist.read_text() + MODEL.format(name=model_name(CELL, "B")))
    assert bench.figures(rep, netlist, build, pending)["models_unverified"] == 1


def test_net_that_failed_in_training_passes_once_listed(tmp_path):
    """B's PRIMA training failed: the assembler keeps it as extracted, so its model must be
    out of the netlist and the net on the pending list, like a Liao-Dai miss."""
    build, rep, netlist, pending = make(tmp_path, status="failed")
    f = bench.figures(rep, netlist, build, pending)
    assert f["models_unverified"] == 0 and f["misses_unlisted"] == 1
    pending.write_text("miss:step:xres4v2:B   PRIMA training failed (ngspice error)\n")
    f = bench.figures(rep, netlist, build, pending)
    assert f["models_unverified"] == 0 and f["misses_unlisted"] == 0
    netlist.write_text(netlist.read_text() + MODEL.format(name=model_name(CELL, "B")))
    assert bench.figures(rep, netlist, build, pending)["models_unverified"] == 1


def test_miss_and_training_failure_together_are_both_kept(tmp_path):
    build, rep, netlist, pending = make(tmp_path, ld_misses=("A",), status="failed")
    assert netlist.read_text() == ""
    cell = f".subckt {CELL} A B\n.ends {CELL}\n"
    netlist.write_text(cell)
    pending.write_text("miss:step:xres4v2:A   worst excess 0.5 ps\n"
                       "miss:step:xres4v2:B   PRIMA training failed\n")
    f = bench.figures(rep, netlist, build, pending)
    assert f["models_unverified"] == 0 and f["misses_unlisted"] == 0
    for net in ("A", "B"):
        netlist.write_text(cell + MODEL.format(name=model_name(CELL, net)))
        assert bench.figures(rep, netlist, build, pending)["models_unverified"] == 1


def test_listed_miss_that_no_longer_misses_counts(tmp_path):
    build, rep, netlist, pending = make(tmp_path)
    pending.write_text("miss:step:xres4v2:A   worst excess 0.5 ps\n")
    assert bench.figures(rep, netlist, build, pending)["misses_unlisted"] == 1


def test_prima_net_at_the_cap_must_be_listed(tmp_path):
    build, rep, netlist, pending = make(tmp_path, status="cap")
    assert bench.figures(rep, netlist, build, pending)["misses_unlisted"] == 1
    pending.write_text("miss:prima_order:xres4v2:B   K = 8 misses on training\n")
    assert bench.figures(rep, netlist, build, pending)["misses_unlisted"] == 0


def test_bench_with_no_measured_case_fails(tmp_path, monkeypatch):
    build, _, netlist, pending = make(tmp_path, measured=0)
    monkeypatch.setattr(bench, "PENDING", pending)
    monkeypatch.setattr(bench, "proved_inputs", lambda *args: None)
    with pytest.raises(bench.BenchError, match="no case"):
        bench.main_steps(CELL, str(netlist), build)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_report(tmp_path, CELL)
    proof_report_path(tmp_path, CELL).parent.mkdir(parents=True)
    for text in ('{"cell": "x"', '{"cell": "x", "figures": {}, "models": {}}',
                 '{"cell": "x", "figures": {"ld_misses": []}, "models": {}, '
                 '"nets_no_far_port": [], "orders": {"A": {"status": "chosen", "K": "1"}}}'):
        proof_report_path(tmp_path, CELL).write_text(text)
        with pytest.raises(bench.BenchError, match="not a step-proof report"):
            bench.read_report(tmp_path, CELL)


def test_bench_prints_the_case_behind_each_worst_figure_on_its_own_line(tmp_path, monkeypatch,
                                                                        capsys):
    build, _, netlist, pending = make(tmp_path, ld_misses=("B",))
    monkeypatch.setattr(bench, "PENDING", pending)
    monkeypatch.setattr(bench, "proved_inputs", lambda *args: None)
    assert bench.main_steps(CELL, str(netlist), build) == 0
    lines = capsys.readouterr().out.splitlines()
    notes = [ln for ln in lines if "=" not in ln]
    assert all(lines[lines.index(n) - 1].startswith(f"{n.split()[0]} = ") for n in notes)
    assert ("  ld_worst_excess_ps is set by net A, pin drive, far port A.t1, far load 5 fF, "
            "edge 30 ps") in notes
    assert "  prima_worst_excess_ps is set by net B, pin drive, far port A.t1, far load 5 fF, edge 30 ps" in notes
    assert "  misses_unlisted is set by miss:step:xres4v2:B" in notes
    assert "  nets_no_far_port is set by C" in notes
    assert not any(n.startswith("  elmore_worst_excess_ps") for n in notes)


def test_report_without_its_worst_cases_fails(tmp_path):
    build, rep, netlist, pending = make(tmp_path)
    del rep["figures"]["worst_cases"]
    with pytest.raises(bench.BenchError, match="no worst cases"):
        bench.sources(rep, netlist, build, pending)


@pytest.mark.parametrize("status", ["bogus", "open", None])
def test_order_with_a_status_the_proof_never_writes_fails(tmp_path, status):
    build, _, _, _ = make(tmp_path)
    rep = json.loads(proof_report_path(build, CELL).read_text())
    rep["orders"]["B"]["status"] = status
    proof_report_path(build, CELL).write_text(json.dumps(rep))
    with pytest.raises(bench.BenchError, match=r"not a step-proof report.*bad \['B'\]"):
        bench.read_report(build, CELL)


@pytest.mark.parametrize("damage, words", [
    (lambda r: r["figures"].pop("cases"), "cases is not a count"),
    (lambda r: r["figures"].update(measured=None), "measured is not a count"),
    (lambda r: r["figures"].update(ld_worst_rel="x"), "ld_worst_rel is not a number"),
    (lambda r: r["figures"].pop("elmore_worst_excess"), "elmore_worst_excess is not a number"),
    (lambda r: r["figures"].pop("prima_left_out"), "prima_left_out is not a list"),
    (lambda r: r["figures"]["worst_cases"]["liaodai_excess"].pop("load"),
     "worst case liaodai_excess"),
    (lambda r: r["figures"]["worst_cases"]["prima_rel"].update(edge="3p"),
     "worst case prima_rel"),
    (lambda r: r["figures"].update(worst_cases=[]), "worst_cases is not a table"),
    (lambda r: r.update(models=[]), "models is not a table"),
    (lambda r: r["models"].update(A=5), "models is not a table"),
    (lambda r: r.update(nets_no_far_port=5), "nets_no_far_port is not a list"),
    (lambda r: r.update(cell="sky130_fd_io__top_gpiov2"), "cell is 'sky130_fd_io__top_gpiov2'"),
    (lambda r: r["orders"]["A"].update(K=0), "order K of A is not in 1..8"),
    (lambda r: r["orders"]["A"].update(K=9), "order K of A is not in 1..8"),
])
def test_report_the_benches_would_misread_fails_naming_the_entry(tmp_path, damage, words):
    build, _, _, _ = make(tmp_path)
    rep = json.loads(proof_report_path(build, CELL).read_text())
    damage(rep)
    proof_report_path(build, CELL).write_text(json.dumps(rep))
    with pytest.raises(bench.BenchError) as info:
        bench.read_report(build, CELL)
    assert words in str(info.value)
    assert CELL in str(info.value) and str(proof_report_path(build, CELL)) in str(info.value)


def test_report_at_the_order_limits_is_read(tmp_path):
    build, _, _, _ = make(tmp_path)
    rep = json.loads(proof_report_path(build, CELL).read_text())
    rep["orders"]["A"]["K"], rep["orders"]["B"]["K"] = 1, 8
    rep["figures"]["ld_worst_rel"] = None
    proof_report_path(build, CELL).write_text(json.dumps(rep))
    assert bench.read_report(build, CELL)["orders"]["B"]["K"] == 8
