"""Stage outputs whole or not at all, the records of what each stage read and wrote, and
the reports command, on a hand-made two-pin pad named as the reset pad."""

from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import hand_kit, seal_extraction, two_pin_pad
from ucpad import assemble, builddir, cli, handover, prima, record, reduce
from ucpad import kit as kitmod
from ucpad.errors import InputError
from ucpad.verify import stage

CELL = "sky130_fd_io__top_xres4v2"
KIT = hand_kit("two_pin")
PORTS = ["A", "B", "VDDIO", "VSSD"]
REPORTS = Path(__file__).resolve().parents[1] / "reports"

RC, C_ONLY, PINS = two_pin_pad()


@pytest.fixture(scope="module")
def proved(hand_pad):
    """Build folder with the hand pad extracted, reduced and proved."""
    return hand_pad(RC, C_ONLY, PINS, PORTS, KIT)[0]


@pytest.fixture
def build(proved, tmp_path, monkeypatch):
    """A copy of the proved build folder; every stage reads the hand kit, whose reset pad
    is the two-pin pad."""
    copy = tmp_path / "build"
    shutil.copytree(proved, copy)
    monkeypatch.setattr(kitmod, "kit", lambda name=None: KIT)
    return copy


def ucpad(capsys, build, *args) -> tuple[int, str]:
    code = cli.main(["--build", str(build), *args])
    return code, capsys.readouterr().err


def tree(folder: Path) -> dict[str, bytes]:
    return {p.relative_to(folder).as_posix(): p.read_bytes()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def new_extraction(build: Path, rc: str) -> Path:
    """Write another RC view and seal it as a new extraction run would."""
    folder = build / "extract" / "xres4v2"
    (folder / f"{CELL}.rc.spice").write_text(rc)
    seal_extraction(build, folder)
    return folder / f"{CELL}.rc.spice"


def leftovers(folder: Path) -> list[str]:
    return [p.name for p in folder.iterdir() if p.name.startswith(".")]


NETLIST = Path("tt") / f"{CELL}.sp"


# ------------------------------------------------------------------ whole or nothing


def test_failed_reduce_leaves_nothing_and_the_bench_refuses_the_old_netlist(build, capsys):
    """A negative capacitor on B.n1 fails the reduction at its second net. Neither A's
    model nor the last run's report may be left, and the figures bench must refuse the
    netlist assembled from the earlier extraction, naming it and the new RC view."""
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    netlist = build / NETLIST
    assert ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))[0] == 0

    rc = new_extraction(build, RC.replace("C4 B.n1 VSSD 7f", "C4 B.n1 VSSD -7f"))
    code, err = ucpad(capsys, build, "reduce", "--cell", "xres4v2")
    assert code == 1 and "negative" in err
    assert not (build / "reduce" / "xres4v2").exists() and not leftovers(build / "reduce")

    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))
    assert code == 1
    assert str(netlist) in err and str(rc) in err


def test_overflow_in_the_reduction_fails_naming_the_capacitor_and_writes_nothing(build, capsys):
    new_extraction(build, RC.replace("C4 B.n1 VSSD 7f", "C4 B.n1 VSSD 1e300"))
    code, err = ucpad(capsys, build, "reduce", "--cell", "xres4v2")
    assert code == 1
    assert "port net B" in err and "overflow" in err
    assert "capacitor C4 (B.n1, VSSD) = 1e+300 F" in err
    assert not (build / "reduce" / "xres4v2").exists() and not leftovers(build / "reduce")


def test_failed_proof_removes_the_last_one_after_reading_its_cost(build, capsys, monkeypatch):
    seen = []
    plan = stage.plan
    monkeypatch.setattr(stage, "plan", lambda nets, previous: seen.append(previous)
                        or plan(nets, previous))

    def broken(*args):
        raise stage.VerifyError(f"{CELL}: ngspice is not there")
    monkeypatch.setattr(stage, "choose_orders", broken)
    code, err = ucpad(capsys, build, "verify", "--cell", "xres4v2")
    assert code == 1 and "ngspice is not there" in err
    assert seen and seen[0]["cost"]
    assert not (build / "verify" / "xres4v2").exists() and not leftovers(build / "verify")


def test_failed_assembly_removes_the_last_netlist_and_its_record(build, capsys, monkeypatch):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    assert (build / NETLIST).is_file() and (build / NETLIST).with_suffix(".json").is_file()

    def broken(*args):
        raise assemble.AssembleError(f"{CELL}: no reduced model for port net B")
    monkeypatch.setattr(assemble, "assemble_text", broken)
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2")
    assert code == 1 and "port net B" in err
    assert list((build / "tt").iterdir()) == []


def test_stage_runs_write_nothing_under_the_repository_reports(build, capsys):
    before = tree(REPORTS)
    for args in (["reduce"], ["verify", "--jobs", "2"], ["assemble"]):
        assert ucpad(capsys, build, *args, "--cell", "xres4v2")[0] == 0
    assert tree(REPORTS) == before


# ------------------------------------------------------------------ records


def test_each_stage_records_what_it_read_and_wrote(build, capsys):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    reduced = json.loads((build / "reduce" / "xres4v2" / "report.json").read_text())["record"]
    assert set(reduced["inputs"]) == {f"extract/xres4v2/{CELL}.rc.spice",
                                      "extract/xres4v2/pins.json"}
    tags = handover.ladder_tags(build, CELL)
    assert set(reduced["outputs"]) == {f"{CELL}__A.sp", f"{CELL}__B.sp"} | {
        f"ladder/{CELL}__{net}__{tag}.sp" for net in "AB" for tag in tags[net]}
    assert reduced["outputs"][f"{CELL}__A.sp"] == record.sha256_file(
        build / "reduce" / "xres4v2" / f"{CELL}__A.sp")
    proof = json.loads((build / "verify" / "xres4v2" / "report.json").read_text())["record"]
    assert f"reduce/xres4v2/{CELL}__B.sp" in proof["inputs"]
    assert f"reduce/xres4v2/ladder/{CELL}__B__{tags['B'][0]}.sp" in proof["inputs"]
    assert any(name.startswith("runs/") for name in proof["outputs"])
    sealed = json.loads((build / NETLIST).with_suffix(".json").read_text())
    assert sealed["proof"] == "read" and sealed["kept_full"] == []
    assert "verify/xres4v2/report.json" in sealed["record"]["inputs"]
    full = builddir.full_path(build, CELL, "tt")
    assert sealed["record"]["outputs"] == {f"{CELL}.sp": record.sha256_file(build / NETLIST),
                                           full.name: record.sha256_file(full)}
    assert str(KIT.models) in sealed["record"]["inputs"]
    assert sealed["record"]["command"].endswith("assemble --cell xres4v2")


def test_reduce_refuses_an_edited_extraction_naming_both(build, capsys):
    rc = build / "extract" / "xres4v2" / f"{CELL}.rc.spice"
    rc.write_text(rc.read_text().replace("R0 A A.n1 100", "R0 A A.n1 101"))
    code, err = ucpad(capsys, build, "reduce", "--cell", "xres4v2")
    assert code == 1 and len(err.splitlines()) == 1
    assert str(rc) in err and str(build / "extract" / "xres4v2" / "report.json") in err
    assert not (build / "reduce" / "xres4v2").exists()


def test_proof_refuses_an_edited_model_naming_both(build, capsys):
    model = build / "reduce" / "xres4v2" / f"{CELL}__B.sp"
    model.write_text(model.read_text() + "* edited\n")
    code, err = ucpad(capsys, build, "verify", "--cell", "xres4v2")
    assert code == 1 and str(model) in err and "reduce/xres4v2/report.json" in err


def changed_models(monkeypatch):
    """Models that differ from the proved ones, as a planted fault in the reduction makes."""
    subckt = reduce.ldspice.subckt
    monkeypatch.setattr(reduce.ldspice, "subckt",
                        lambda *args: subckt(*args) + "* another synthesis\n")


def test_new_models_need_a_new_proof_or_an_unproved_assembly(build, capsys, monkeypatch):
    changed_models(monkeypatch)
    assert ucpad(capsys, build, "reduce", "--cell", "xres4v2")[0] == 0
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2")
    assert code == 1 and "verify/xres4v2/report.json" in err and f"{CELL}__A" in err
    assert not (build / NETLIST).exists()

    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2", "--unproved")[0] == 0
    netlist = build / NETLIST
    assert "Step proof not read" in netlist.read_text().splitlines()[1]
    sealed = json.loads(netlist.with_suffix(".json").read_text())
    assert sealed["proof"] == "not read"
    assert not any(key.startswith("verify/") for key in sealed["record"]["inputs"])

    assert ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))[0] == 0
    code, err = ucpad(capsys, build, "steps", "--cell", "xres4v2", "--netlist", str(netlist))
    assert code == 1 and "without the step proof" in err


def test_benches_find_the_record_through_an_include(build, capsys, tmp_path):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* the cells of a bench\n.include "{build / NETLIST}"\n')
    assert ucpad(capsys, build, "steps", "--cell", "xres4v2", "--netlist", str(wrapper))[0] == 0
    (build / NETLIST).with_suffix(".json").unlink()
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(wrapper))
    assert code == 1 and "has no record" in err


def test_bench_refuses_an_edited_netlist(build, capsys):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    netlist = build / NETLIST
    netlist.write_text(netlist.read_text().replace("C7 a_1# VSSD", "C7 a_1# VDDIO"))
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))
    assert code == 1 and str(netlist) in err and f"{CELL}.json" in err


def test_garbled_or_unrecorded_report_fails_naming_it(build):
    path = build / "extract" / "xres4v2" / "report.json"
    for text in ('{"cell": "x"', '{"cell": "x"}', '{"record": {"inputs": {}}}'):
        path.write_text(text)
        with pytest.raises(record.StaleError, match="report.json"):
            record.read_stage(build, path.parent)


def test_commit_is_marked_dirty_or_unknown(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    assert record.code_commit() == "unknown"
    git = ["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git + ["init", "-q"], check=True)
    (tmp_path / "f").write_text("a\n")
    subprocess.run(git + ["add", "f"], check=True)
    subprocess.run(git + ["commit", "-qm", "f"], check=True)
    head = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    assert record.code_commit() == head
    (tmp_path / "f").write_text("b\n")
    assert record.code_commit() == head + "+dirty"


def test_fresh_folder_replaces_only_on_success(tmp_path):
    final = tmp_path / "out"
    with builddir.fresh_folder(final) as work:
        (work / "a").write_text("1")
    assert (final / "a").read_text() == "1"
    with pytest.raises(KeyboardInterrupt):
        with builddir.fresh_folder(final) as work:
            (work / "a").write_text("2")
            raise KeyboardInterrupt
    assert not final.exists() and list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------ reports


def test_report_command_writes_the_committed_files_from_a_build(build, capsys, tmp_path):
    path = build / "extract" / "xres4v2" / "report.json"
    rep = json.loads(path.read_text())
    rep.update(kit="sky130A", magic_command="magic -dnull -noconsole -rcfile .magicrc SCRIPT")
    path.write_text(json.dumps(rep))
    out = tmp_path / "reports"
    code, _ = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports", str(out))
    assert code == 0
    names = ["extract_xres4v2.md", "reduce_xres4v2.md", "verify_xres4v2.md",
             "step_errors_xres4v2.csv", "step_errors_xres4v2.png"]
    assert sorted(p.name for p in out.iterdir()) == sorted(names)
    reduced = json.loads((build / "reduce" / "xres4v2" / "report.json").read_text())["record"]
    first = (out / "reduce_xres4v2.md").read_text().splitlines()[0]
    assert first.startswith("<!-- Generated by `python3 -m ucpad --build ")
    assert f"from the run of `{reduced['command']}` at commit {reduced['commit']}" in first
    assert (out / "step_errors_xres4v2.csv").read_text().startswith("# Generated by `")
    assert "hand-made extraction" in (out / "extract_xres4v2.md").read_text().splitlines()[0]


def test_report_command_refuses_a_missing_or_stale_stage(build, capsys, tmp_path):
    complete_extract_report(build)
    shutil.rmtree(build / "verify" / "xres4v2")
    code, err = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports",
                      str(tmp_path / "r"))
    assert code == 1 and "verify/xres4v2/report.json is missing" in err


def test_proof_that_keeps_a_net_the_pad_does_not_have_fails_assemble(build, capsys):
    path = builddir.proof_report_path(build, CELL)
    rep = json.loads(path.read_text())
    rep["figures"]["ld_misses"].append(dict(net="NOSUCH", worst_excess_ps=0.5))
    path.write_text(json.dumps(rep))
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2")
    assert code == 1
    assert "NOSUCH" in err and str(path) in err and CELL in err
    assert not (build / NETLIST).exists()


def complete_extract_report(build: Path) -> None:
    """The entries `ucpad extract` writes that the hand-made extraction's record lacks."""
    path = build / "extract" / "xres4v2" / "report.json"
    rep = json.loads(path.read_text())
    rep.update(kit="sky130A", magic_command="magic -dnull -noconsole -rcfile .magicrc SCRIPT")
    path.write_text(json.dumps(rep))


def magic_extract_report(build: Path) -> Path:
    """The hand-made extraction's report with the entries of a Magic run added, as
    `ucpad extract` writes them."""
    path = build / "extract" / "xres4v2" / "report.json"
    rep = json.loads(path.read_text())
    netlist = dict(subckt=f"{CELL}_flat", devices=2, res=3, caps=4)
    rep.update(
        kit="sky130A", magic_command="magic -dnull -noconsole -rcfile .magicrc SCRIPT",
        magic_version="8.3.629", include_by_other_label={},
        memory_measure="ru_maxrss of each Magic process",
        runs=dict(rc=dict(script="build/extract/xres4v2/rc/extract_rc.tcl", wall_s=10.6,
                          peak_rss_kb=146220)),
        budget=dict(stage_wall_s=22.9, magic_wall_s=21.9, limit_wall_s=300.0,
                    magic_peak_rss_mb=142.8, limit_rss_mb=4096.0, met=True),
        netlists=dict(rc=netlist, c=dict(netlist, res=0)),
        straps_to_metal=dict(rmetal1=528), nets_asked=2, nets_extracted=2, merges=[],
        coupling_once=dict(removed_capacitors=1, removed_ff=0.5, kept_at_other_end=1,
                           kept_ff=0.2),
        substrate_node="VSSD", c_rel_limit=0.05,
        nets=[dict(pin=pin, merged_with=[], nodes=3, res=2, terminals=2, c_rc=3.6e-15,
                   c_c=3.5e-15, rel_diff=0.01, c_rc_pin=2.4e-15, c_c_coupling=1.3e-15,
                   excess_over_coupling=None if pin == "B" else 0.03)
              for pin in ("A", "B")])
    path.write_text(json.dumps(rep))
    return path


def test_report_of_a_complete_build_writes_every_section(build, capsys, tmp_path):
    magic_extract_report(build)
    out = tmp_path / "reports"
    code, err = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports", str(out))
    assert code == 0, err
    text = (out / "extract_xres4v2.md").read_text()
    assert "Budget: stage wall 22.9 s" in text
    assert "| A | 3 | 2 | 2 | 3.600 |" in text and text.rstrip().endswith("| - |")
    assert handover.read_reduction(build, CELL)["nets"]


@pytest.mark.parametrize("folder, damage, words", [
    ("extract", lambda rep: rep["nets"][0].pop("c_rc"), "nets[0].c_rc is missing"),
    ("extract", lambda rep: rep.pop("kit"), "kit is missing"),
    ("reduce", lambda rep: rep.pop("nets"), "nets is missing"),
    ("reduce", lambda rep: rep["nets"][0].pop("full"), "nets[0].full is missing"),
    ("reduce", lambda rep: rep.update(seconds="fast"), "seconds is not a number (a string)"),
    ("verify", lambda rep: rep["figures"].pop("ld_worst_rel"), "ld_worst_rel is not a number"),
    ("verify", lambda rep: rep.update(rows=[]), "measured no error to bin"),
    ("extract", lambda rep: rep["budget"].update(stage_wall_s="22.9 s"),
     "budget.stage_wall_s is not a number (a string)"),
    ("extract", lambda rep: rep["netlists"].update(rc=[]),
     "netlists.rc is not an object (a list)"),
    ("extract", lambda rep: rep.update(nets=[]), "nets is empty"),
    ("extract", lambda rep: rep.pop("c_rel_limit"), "c_rel_limit is missing"),
    ("extract", lambda rep: rep["runs"]["rc"].update(peak_rss_kb=None),
     "runs.rc.peak_rss_kb is not a number (null)"),
    ("reduce", lambda rep: rep["nets"][1]["full"].pop("r"), "nets[1].full.r is missing"),
    ("reduce", lambda rep: rep["nets"][0].update(ctot_ff="3.6"),
     "nets[0].ctot_ff is not a number (a string)"),
    ("reduce", lambda rep: rep["nets"][0].update(full=[58, 24, 29]),
     "nets[0].full is not an object (a list)"),
    ("reduce", lambda rep: rep["nets"][0].update(clamped=1),
     "nets[0].clamped is not a boolean (a number)"),
    ("reduce", lambda rep: rep.update(nets=[]), "nets is empty"),
    ("reduce", lambda rep: rep.update(cell="sky130_fd_io__top_gpiov2"),
     "cell is 'sky130_fd_io__top_gpiov2'"),
    ("verify", lambda rep: rep["rows"][0].update(full="14 ps"),
     "rows[0].full is not a number (a string)"),
    ("verify", lambda rep: rep["orders"]["A"].pop("q"), "orders.A.q is missing"),
    ("verify", lambda rep: rep["rows"][0].pop("prima_rel"), "rows[0].prima_rel is missing"),
    ("verify", lambda rep: rep["drives"].update(NOSUCH=[]), "drives.NOSUCH has no order"),
    ("verify", lambda rep: rep["cost"].update(extra=[]), "cost.extra is not an object"),
])
def test_report_with_a_misshapen_entry_fails_naming_file_and_entry(
        build, capsys, tmp_path, folder, damage, words):
    magic_extract_report(build)
    path = build / folder / "xres4v2" / "report.json"
    rep = json.loads(path.read_text())
    damage(rep)
    path.write_text(json.dumps(rep))
    out = tmp_path / "reports"
    code, err = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports", str(out))
    assert code == 1 and len(err.splitlines()) == 1
    assert f"{CELL}: {path}: " in err and words in err
    assert not out.exists()


def test_report_of_a_stage_record_without_its_command_fails_naming_it(build, capsys, tmp_path):
    magic_extract_report(build)
    path = build / "reduce" / "xres4v2" / "report.json"
    rep = json.loads(path.read_text())
    rep["record"].pop("command")
    path.write_text(json.dumps(rep))
    out = tmp_path / "reports"
    code, err = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports", str(out))
    assert code == 1 and len(err.splitlines()) == 1
    assert str(path) in err and "no record" in err
    assert not out.exists()


def test_defect_inside_a_write_up_keeps_its_traceback(build, capsys, tmp_path, monkeypatch):
    from ucpad import reports

    def broken(rep, origin):
        raise KeyError("defect")

    magic_extract_report(build)
    monkeypatch.setattr(reports, "reduce_markdown", broken)
    with pytest.raises(KeyError, match="defect"):
        cli.main(["--build", str(build), "report", "--cell", "xres4v2", "--reports",
                  str(tmp_path / "reports")])


def test_report_into_a_file_fails_naming_it(build, capsys, tmp_path):
    complete_extract_report(build)
    out = tmp_path / "reports"
    out.write_text("not a folder")
    code, err = ucpad(capsys, build, "report", "--cell", "xres4v2", "--reports", str(out))
    assert code == 1 and str(out) in err


@pytest.mark.parametrize("kept, words", [
    ("A", "not the record of an assembled netlist"),
    (None, "not the record of an assembled netlist"),
    ([1], "not the record of an assembled netlist"),
    (["NOSUCH"], "keeps NOSUCH as extracted"),
])
def test_figures_of_a_netlist_record_with_bad_kept_nets_fail_naming_it(build, capsys, kept,
                                                                       words):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    path = build / "tt" / f"{CELL}.json"
    sealed = json.loads(path.read_text())
    if kept is None:
        del sealed["kept_full"]
    else:
        sealed["kept_full"] = kept
    path.write_text(json.dumps(sealed))
    netlist = build / NETLIST
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))
    assert code == 1 and words in err and CELL in err


def fail_training(build: Path, net: str) -> Path:
    """The proof's report with ``net``'s PRIMA training failed, as an ngspice error makes it."""
    path = builddir.proof_report_path(build, CELL)
    rep = json.loads(path.read_text())
    rep["orders"][net].update(status="failed", q=None,
                              detail="ngspice error in runs/x/log: a test's failure")
    rep["figures"]["prima_left_out"] = sorted(set(rep["figures"]["prima_left_out"]) | {net})
    path.write_text(json.dumps(rep))
    return path


def test_net_that_failed_in_training_is_kept_and_judged(build, capsys):
    fail_training(build, "B")
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    netlist = build / NETLIST
    sealed = json.loads(netlist.with_suffix(".json").read_text())
    assert sealed["kept_full"] == ["B"]
    text = netlist.read_text()
    assert f"X{builddir.model_name(CELL, 'B')} " not in text and "R2 B B.n1 300.0" in text
    assert ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist", str(netlist))[0] == 0
    capsys.readouterr()
    assert cli.main(["--build", str(build), "steps", "--cell", "xres4v2", "--netlist",
                     str(netlist)]) == 0
    assert "models_unverified = 0" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("unproved", [False, True])
def test_record_that_keeps_other_nets_than_the_rule_fails_the_figures(build, capsys, unproved):
    """The record says A is kept, where the proof keeps none (or the assembly read no proof)."""
    args = ["assemble", "--cell", "xres4v2"] + (["--unproved"] if unproved else [])
    assert ucpad(capsys, build, *args)[0] == 0
    path = build / "tt" / f"{CELL}.json"
    sealed = json.loads(path.read_text())
    sealed["kept_full"] = ["A"]
    path.write_text(json.dumps(sealed))
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist",
                      str(build / NETLIST))
    assert code == 1 and f"{path} keeps A as extracted" in err
    source = "an assembly without the step proof" if unproved else "the step proof"
    assert f"where {source}" in err and err.rstrip().endswith("keeps none: run `ucpad "
                                                              "assemble` again")


def test_record_that_keeps_fewer_nets_than_the_rule_fails_the_figures(build, capsys):
    fail_training(build, "B")
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0
    path = build / "tt" / f"{CELL}.json"
    sealed = json.loads(path.read_text())
    sealed["kept_full"] = []
    path.write_text(json.dumps(sealed))
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist",
                      str(build / NETLIST))
    assert code == 1 and "keeps no net as extracted, where the step proof" in err
    assert "keeps B:" in err


def rewrite_model(build: Path, net: str, old: str, new: str, tag: str | None = None) -> Path:
    """``net``'s model file (its candidate ``tag``, else its default) with ``old`` replaced
    by ``new`` and the reduction's record rewritten to match, so that the reduction's own
    checks pass."""
    folder = builddir.reduce_dir(build, CELL)
    path = handover.model_path(build, CELL, net, tag)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    report = folder / "report.json"
    rep = json.loads(report.read_text())
    rep["record"]["outputs"][path.relative_to(folder).as_posix()] = record.sha256_file(path)
    report.write_text(json.dumps(rep))
    return path


def first_element(build: Path, net: str, kind: str, tag: str | None = None) -> tuple[str, str]:
    """The first R or C line of ``net``'s model (its candidate ``tag``, else its default)
    and its name."""
    path = handover.model_path(build, CELL, net, tag)
    line = next(ln for ln in path.read_text().splitlines() if ln.startswith(kind))
    return line, line.split()[0]


@pytest.mark.parametrize("kind", ["R", "C"])
def test_assembly_refuses_a_model_with_a_negative_element(build, capsys, kind):
    """The model is edited and the reduction's record rewritten to match, so that an
    assembly without the proof has only its model check left to refuse it."""
    line, name = first_element(build, "B", kind)
    value = line.split()[3]
    path = rewrite_model(build, "B", line, line.replace(value, "-" + value))
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2", "--unproved")
    assert code == 1 and len(err.splitlines()) == 1
    assert f"port net B: model {path} holds {name} (" in err
    assert "a model holds no negative R or C" in err
    assert not (build / NETLIST).exists()


def test_assembly_refuses_a_model_that_is_not_the_proved_one(build, capsys):
    """B's resistor 1% up, with the reduction's record and the proof's record of its inputs
    rewritten, so that only the hash in the proof's report tells."""
    proof = builddir.proof_report_path(build, CELL)
    tag = handover.chosen_tags(json.loads(proof.read_text()))["B"]
    line, _ = first_element(build, "B", "R", tag)
    value = line.split()[3]
    path = rewrite_model(build, "B", line, line.replace(value, repr(float(value) * 1.01)), tag)
    rep = json.loads(proof.read_text())
    rep["record"]["inputs"][f"reduce/xres4v2/ladder/{path.name}"] = record.sha256_file(path)
    proof.write_text(json.dumps(rep))
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2")
    assert code == 1 and len(err.splitlines()) == 1
    assert f"port net B: model {path} is not the one the step proof {proof} ran" in err
    assert not (build / NETLIST).exists()
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2", "--unproved")[0] == 0


def test_assembly_refuses_a_model_the_proof_holds_no_hash_of(build, capsys):
    proof = builddir.proof_report_path(build, CELL)
    rep = json.loads(proof.read_text())
    del rep["models"]["B"]
    proof.write_text(json.dumps(rep))
    code, err = ucpad(capsys, build, "assemble", "--cell", "xres4v2")
    assert code == 1 and f"port net B: the step proof {proof} holds no hash" in err
    assert "no far port" in err

    # a net with no far port has no proof run and no hash
    rep["nets_no_far_port"].append("B")
    proof.write_text(json.dumps(rep))
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0


def test_drives_follow_the_kit_whatever_pins_json_says(build):
    nets, _ = stage.load_nets(build, CELL, KIT)
    before = {n.net.name: [d.name for d in n.drives] for n in nets}
    pins = build / "extract" / "xres4v2" / "pins.json"
    listed = json.loads(pins.read_text())
    for pin in listed:
        pin["direction"] = {"input": "output", "output": "input"}.get(pin["direction"],
                                                                     pin["direction"])
    pins.write_text(json.dumps(listed))
    seal_extraction(build, pins.parent)
    reduce.reduce_cell(build, CELL, KIT)
    nets, _ = stage.load_nets(build, CELL, KIT)
    assert {n.net.name: [d.name for d in n.drives] for n in nets} == before
    assert before["B"] == ["devices"]


@pytest.mark.parametrize("where", ["stage", "parent"])
def test_fresh_folder_where_a_file_stands_fails_naming_it(tmp_path, where):
    (tmp_path / "reduce").write_text("not a folder")
    final = tmp_path / "reduce" / "xres4v2"
    if where == "parent":
        final = final / "deeper"
    with pytest.raises(InputError, match=f"cannot write under {final.parent}"):
        with builddir.fresh_folder(final):
            pass


def test_prima_error_in_the_figures_names_the_cell_and_the_net(build, capsys, monkeypatch):
    assert ucpad(capsys, build, "assemble", "--cell", "xres4v2")[0] == 0

    def zero(*args, **kwargs):
        raise prima.PrimaError("C~ of the reduced model is the zero matrix")
    monkeypatch.setattr(prima, "reduce", zero)
    code, err = ucpad(capsys, build, "figures", "--cell", "xres4v2", "--netlist",
                      str(build / NETLIST))
    assert code == 1 and f"{CELL} port net A" in err and "zero matrix" in err


@pytest.mark.parametrize("damage, words", [
    (lambda path: path.write_text(""), "no .subckt found"),
    (lambda path: path.write_bytes(b"\xff\xfe"), "is not UTF-8 text"),
    (lambda path: path.write_text(path.parents[1].joinpath(
        f"{builddir.model_name(CELL, 'A')}.sp").read_text()), "defines"),
])
def test_proof_refuses_a_bad_model_file_before_any_run(build, damage, words):
    path = handover.model_path(build, CELL, "B", handover.ladder_tags(build, CELL)["B"][0])
    damage(path)
    with pytest.raises(handover.ModelFileError) as info:
        stage.load_nets(build, CELL, KIT)
    assert words in str(info.value)
    assert CELL in str(info.value) and "port net B" in str(info.value)
    assert str(path) in str(info.value)
