from __future__ import annotations

import json

import pytest

from ucpad import cli, record
from ucpad.verify import stage, study
from ucpad.verify.drive import Drive
from ucpad.verify.run import Result

PS = 1e-12
GPIO = "sky130_fd_io__top_gpiov2"


# WORST ERRORS OF A CANDIDATE

def case(far, full, model, why=""):
    return dict(drive="pin", far=far, load=1e-15, edge=2 * PS, full=full, model=model,
                full_why=why if full is None else "", model_why=why if model is None else "",
                full_log="full/ngspice.log", model_log="model/ngspice.log")


# a: largest |dt50|, b: largest relative error and gate excess, c: neither
ROWS = [case("a", 1000 * PS, 1030 * PS), case("b", 10 * PS, 12.5 * PS),
        case("c", 100 * PS, 104 * PS)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_worst_errors_pick_each_figure_in_either_order(rows):
    w = study.worst_errors(rows)
    assert w["status"] == "measured" and w["unmeasured"] == 0 and w["cases"] == 3
    assert w["worst_abs_ps"] == pytest.approx(30)
    assert w["worst_rel"] == pytest.approx(0.25)
    assert w["worst_excess_ps"] == pytest.approx(0.5)
    assert w["holds"] is False and w["worst_case"]["far"] == "b"


@pytest.mark.parametrize("model, holds", [(11.99 * PS, True), (12.01 * PS, False),
                                          (8.01 * PS, True), (7.99 * PS, False)])
def test_worst_errors_either_side_of_the_floor(model, holds):
    w = study.worst_errors([case("a", 10 * PS, model), case("b", 100 * PS, 101 * PS)])
    assert w["holds"] is holds


def test_unmeasured_case_gives_no_figure():
    w = study.worst_errors(ROWS + [case("d", 10 * PS, None, "measure failed")])
    assert w["status"] == "unmeasured" and w["unmeasured"] == 1
    assert "measure failed" in w["detail"] and "model/ngspice.log" in w["detail"]
    assert all(w[f] is None for f in study.FIGURES)


def test_ngspice_error_gives_no_figure():
    w = study.worst_errors(ROWS, ["ngspice error in x/ngspice.log: singular matrix"])
    assert w["status"] == "error" and "singular matrix" in w["detail"]
    assert all(w[f] is None for f in study.FIGURES)


# THE COMMAND ON STAND-IN RUNS

class FakePortNet:
    cell = GPIO
    port_nodes = ["P", "F"]
    n_terminals = 2


class FakeNet:
    def __init__(self, name, tags):
        self.name = name
        self.net = FakePortNet()
        self.drives = [Drive("pin", (0,), (1,))]
        self.ladder = [(tag, "") for tag in tags]

    def candidate(self, tag):
        return ""


TAGS = ("beta_0.5", "beta_0.85", "part_nodes_32")


def reduction_row(name):
    def candidate(tag, elements):
        return dict(tag=tag, partitioner="contraction", setting="beta", value=0.5, same=[],
                    r=elements // 2, c=elements - elements // 2, nodes=3,
                    elements_ratio=elements / 20, nodes_ratio=0.3, parts=2,
                    inside=dict(parts=1, full_elements=12, model_elements=6))
    return dict(net=name, full=dict(r=10, c=10, nodes=10),
                ladder=[candidate(tag, 10 + k) for k, tag in enumerate(TAGS)])


def fake_runs(error_tag="beta_0.85", gap_tag="part_nodes_32"):  # "" names the full network
    """run_jobs stand-in: the full network at 10 ps, a candidate at 10.5 ps; error_tag
    ends in an ngspice error and gap_tag leaves its first case unmeasured."""
    def run_jobs(jobs, root, workers, progress=None):
        for j in jobs:
            keys = [(c, 0) for c in range(4)]
            if j.tag == error_tag:
                j.result = Result({k: None for k in keys}, {k: "ngspice: x" for k in keys},
                                  error="x", log="err/ngspice.log", seconds=1.0)
                continue
            t = 10 * PS if j.model == "full" else 10.5 * PS
            j.result = Result({k: t for k in keys}, seconds=2.0, log=f"{j.tag}/ngspice.log")
            if j.tag == gap_tag:
                j.result.t50[(0, 0)] = None
                j.result.why[(0, 0)] = "measure failed"
    return run_jobs


@pytest.fixture
def stand_in(monkeypatch):
    names = {}
    for pad, net in study.studied():
        names.setdefault(pad, []).append(net)
    monkeypatch.setattr(study, "study_inputs", lambda build, cells: [])
    monkeypatch.setattr(stage, "full_subckt", lambda net, name: "")
    monkeypatch.setattr(stage, "load_nets", lambda build, cell, kit=None: (
        [FakeNet(n, TAGS) for n in names[study.kitmod.short_name(cell)]], []))
    monkeypatch.setattr(study, "read_reduction", lambda build, cell: dict(
        nets=[reduction_row(n) for n in names[study.kitmod.short_name(cell)]]))

    def run(**kw):
        monkeypatch.setattr(stage, "run_jobs", fake_runs(**kw))
    return run


def test_failed_and_unmeasured_candidates_are_written_and_fail_the_command(tmp_path, stand_in):
    stand_in()
    said = []
    assert study.main_study(tmp_path, jobs=1, log=said.append) == 1
    report = study.read_report(tmp_path)
    for net in report["nets"]:
        by_tag = {c["tag"]: c for c in net["candidates"]}
        assert by_tag["beta_0.5"]["status"] == "measured"
        assert by_tag["beta_0.5"]["worst_abs_ps"] == pytest.approx(0.5)
        assert by_tag["beta_0.5"]["seconds"] == 2.0 and net["full"]["seconds"] == 2.0
        assert by_tag["beta_0.85"]["status"] == "error"
        assert by_tag["part_nodes_32"]["status"] == "unmeasured"
        assert by_tag["part_nodes_32"]["worst_abs_ps"] is None
    assert any("failed: gpiov2 PAD beta_0.85: error" in line for line in said)


def test_every_candidate_measured_passes(tmp_path, stand_in):
    stand_in(error_tag=None, gap_tag=None)
    assert study.main_study(tmp_path, jobs=1, log=lambda line: None) == 0


def test_full_network_error_fails_every_candidate(tmp_path, stand_in):
    stand_in(error_tag="", gap_tag=None)
    assert study.main_study(tmp_path, jobs=1, log=lambda line: None) == 1
    report = study.read_report(tmp_path)
    assert all(net["full"]["status"] == "error" for net in report["nets"])
    assert all(c["status"] == "error" for net in report["nets"] for c in net["candidates"])


# THE REPORT COMMAND

def report_study(tmp_path, capsys) -> tuple[int, str]:
    code = cli.main(["--build", str(tmp_path / "build"), "report", "--study", "--reports",
                     str(tmp_path / "reports")])
    return code, capsys.readouterr().err


def test_report_without_a_study_fails(tmp_path, capsys):
    code, err = report_study(tmp_path, capsys)
    assert code == 1 and "run `ucpad study` first" in err
    assert not (tmp_path / "reports").exists()


def test_report_of_a_study_that_is_not_json_fails(tmp_path, capsys):
    path = study.report_path(tmp_path / "build")
    path.parent.mkdir(parents=True)
    path.write_text('{"nets": [')
    code, err = report_study(tmp_path, capsys)
    assert code == 1 and "not valid JSON" in err
    assert not (tmp_path / "reports").exists()


def test_report_of_a_study_with_a_figure_on_a_failed_run_fails(tmp_path, capsys, stand_in):
    stand_in()
    study.main_study(tmp_path / "build", jobs=1, log=lambda line: None)
    path = study.report_path(tmp_path / "build")
    report = json.loads(path.read_text())
    report["nets"][0]["candidates"][1]["worst_rel"] = 0.0
    path.write_text(json.dumps(report))
    code, err = report_study(tmp_path, capsys)
    assert code == 1 and "is error but holds worst_rel" in err
    assert not (tmp_path / "reports").exists()


# THE WRITE-UP

def hand_candidate(tag, partitioner, value, r, c, inside, status="measured", **figures):
    entry = dict(tag=tag, partitioner=partitioner, setting="beta", value=value, same=[],
                 r=r, c=c, nodes=10, elements_ratio=(r + c) / 100, nodes_ratio=0.2, parts=3,
                 inside=dict(zip(("parts", "full_elements", "model_elements"), inside)),
                 status=status, detail="", cases=4, unmeasured=0, worst_abs_ps=None,
                 worst_rel=None, worst_excess_ps=None, holds=None, worst_case=None,
                 seconds=2.0)
    entry.update(figures)
    return entry


def hand_report():
    gpio = [hand_candidate("beta_0.5", "contraction", 0.5, 30, 20, (2, 80, 30),
                           worst_abs_ps=1.5, worst_rel=0.015, worst_excess_ps=-0.5, holds=True),
            hand_candidate("part_nodes_32", "mincut", 32, 50, 40, (3, 90, 80), status="error",
                           same=["part_nodes_128"])]
    gpio[1]["detail"] = "ngspice error in x/ngspice.log: x"
    reset = [hand_candidate("beta_0.9", "contraction", 0.9, 60, 40, (0, 0, 0),
                            worst_abs_ps=0.1, worst_rel=0.001, worst_excess_ps=-1.9,
                            holds=True),
             hand_candidate("beta_0.5", "contraction", 0.5, 70, 50, (2, 40, 60),
                            worst_abs_ps=0.0, worst_rel=0.0, worst_excess_ps=-2.0,
                            holds=True)]

    def net(pad, candidates):
        return dict(pad=pad, cell=pad, net="PAD", terminals=5,
                    drives=[dict(name="pin", driver=1, far=4, cases=4)],
                    full=dict(r=60, c=40, nodes=50, status="measured", detail="", seconds=4.0),
                    candidates=candidates)
    return dict(nets=[net("gpiov2", gpio), net("xres4v2", reset)],
                training=dict(loads=[0.3e-15, 300e-15], pin_loads=[0.5e-12, 30e-12],
                              edges=[2e-12, 500e-12]),
                gate=dict(rel=0.05, floor=2e-12), jobs=2, workers=2, cores=8, seconds=60.0,
                record=dict(command="python3 -m ucpad study --jobs 2", commit="abc",
                            inputs={}, outputs={}))


def hand_reduction(nets):
    return dict(nets=[dict(net=name, full=dict(r=r, c=c, nodes=r), default=tag,
                           ladder=[dict(tag=tag, r=mr, c=mc)])
                      for name, r, c, tag, mr, mc in nets])


def hand_proof(cell, partitions, seconds, misses=()):
    return dict(cell=cell, partitions={n: dict(status="chosen", tag=t)
                                       for n, t in partitions.items()},
                orders={}, deck_seconds=seconds,
                figures=dict(ld_misses=[dict(net=n) for n in misses]),
                record=dict(command="python3 -m ucpad verify --jobs 2", commit="def"))


def test_markdown_of_a_hand_made_study(tmp_path):
    reductions = {
        "gpiov2": hand_reduction([("PAD", 60, 40, "beta_0.5", 30, 20),
                                  ("X", 10, 10, "beta_0.9", 10, 10),
                                  ("Y", 5, 5, "beta_0.9", 2, 2)]),
        "xres4v2": hand_reduction([("PAD", 60, 40, "beta_0.9", 60, 40)]),
    }
    proofs = {
        "gpiov2": hand_proof("gpiov2", {"PAD": "beta_0.5", "Y": "beta_0.9"},
                             {"PAD": dict(full=3.0, liaodai=1.0),
                              "Y": dict(full=0.2, liaodai=0.1)}, misses=("Y",)),
        "xres4v2": hand_proof("xres4v2", {"PAD": "beta_0.9"},
                              {"PAD": dict(full=5.0, liaodai=5.5)}),
    }
    report = hand_report()
    text = study.markdown(report, reductions, proofs, "<!-- made by a test -->")
    lines = text.splitlines()
    assert lines[0] == "<!-- made by a test -->"
    assert "| beta_0.5 | contraction, beta 0.5 | 0.500 | 0.200 | 3 | 1.5 | 0.015 | yes | " \
           "2.0 / 4.0 |" in lines
    assert "| part_nodes_32 (same cut: part_nodes_128) | min-cut, 32 nodes a part | 0.900 | " \
           "0.200 | 3 | error | error | no figure | 2.0 / 4.0 |" in lines
    assert "| PAD | beta_0.5 | 100 | 50 | 0.500 | 3.00 | 1.00 |" in lines
    assert "| X | beta_0.9 (no far port) | 20 | 20 | 1.000 | none | none |" in lines
    assert "| Y | kept as extracted | 10 | 10 | 1.000 | 0.20 | 0.10 |" in lines
    assert "| gpiov2 | 130 | 80 | 0.615 |" in lines
    assert "| xres4v2 | 100 | 100 | 1.000 |" in lines

    # 0.25 of 100 elements less the 20 outside the parts with internal nodes, over 80
    assert "| gpiov2 | beta_0.5 | 3 (2) | 80 | 30 | 0.375 | 20 / 20 | 0.500 | 0.0625 |" in lines
    assert "| xres4v2 | beta_0.9 | 3 (0) | 0 | 0 | none | 100 / 100 | 1.000 | none |" in lines
    assert "| xres4v2 | beta_0.5 | 3 (2) | 40 | 60 | 1.500 | 60 / 60 | 1.200 | unreachable |" \
        in lines
    assert ("On gpiov2, the parts with internal nodes came to between 0.375 (beta_0.5) and "
            "0.889 (part_nodes_32) of their full elements. At beta_0.5 the other parts alone "
            "hold 0.200 of the full network, so the parts with internal nodes would have to "
            "come to 0.0625 of theirs.") in lines
    assert ("On xres4v2, the parts with internal nodes came to 1.500 (beta_0.5) of their full "
            "elements. At beta_0.5 the other parts alone hold 0.600 of the full network, so "
            "0.25 is out of reach whatever the parts with internal nodes come to.") in lines

    png = tmp_path / "partitioning.png"
    study.plot(report, png, "made by a test")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_chosen_tag_missing_from_the_ladder_fails():
    reduction = hand_reduction([("PAD", 60, 40, "beta_0.5", 30, 20)])
    proof = hand_proof("gpiov2", {"PAD": "beta_2"}, {"PAD": dict(full=1.0, liaodai=1.0)})
    with pytest.raises(study.StudyError, match="beta_2"):
        study.chosen_rows(reduction, proof)


@pytest.mark.parametrize("jobs, runs", [(None, 2), (1, 1), (2, 2), (3, 2)])
def test_runs_at_once_never_pass_the_cores(tmp_path, stand_in, monkeypatch, jobs, runs):
    stand_in(error_tag=None, gap_tag=None)
    seen = []
    fake = stage.run_jobs
    monkeypatch.setattr(stage, "workers_default", lambda: 2)
    monkeypatch.setattr(stage, "run_jobs", lambda jobs, root, workers, progress=None: (
        seen.append(workers), fake(jobs, root, workers, progress)))
    study.main_study(tmp_path, jobs=jobs, log=lambda line: None)
    assert set(seen) == {runs} and study.read_report(tmp_path)["workers"] == runs


def test_full_network_unmeasured_case_leaves_every_candidate_unmeasured(tmp_path, stand_in):
    stand_in(error_tag=None, gap_tag="")
    assert study.main_study(tmp_path, jobs=1, log=lambda line: None) == 1
    report = study.read_report(tmp_path)
    for net in report["nets"]:
        assert net["full"]["status"] == "unmeasured"
        assert "measure failed" in net["full"]["detail"]
        assert all(c["status"] == "unmeasured" for c in net["candidates"])
