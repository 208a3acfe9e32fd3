"""The extraction stage, `ucpad extract`.

Per cell, in build/extract/SHORT/:

  flat/  Magic flattens the kit cell into CELL_flat.mag (tcl/flatten.tcl).
         The copy is edited as text: strap markers to plain metal, the top cell's own
         labels put back; the edited copy is CELL_flat.mag.
  rc/    RC extraction of the copy, every signal net named in `extresist include`
         (tcl/extract_rc.tcl): CELL.rc.spice.
  c/     C-only extraction of the copy (tcl/extract_c.tcl): CELL.c.spice.

The stage works in a new folder beside build/extract/SHORT/ and puts it in place only
when every Magic run and check passed. A failure raises ExtractError naming the cell and
the cause, and leaves no folder of the cell at all.

The GPIO's signal nets are extracted in one RC run, its PAD net named by the label
PAD_A_NOESD_H (kit.INCLUDE_BY_OTHER_LABEL), because that one run extracts all 28 names.
"""

from __future__ import annotations

import json
import resource
import shutil
import sys
import time
from pathlib import Path

from .. import kit as K
from .. import netlist as N
from .. import record
from ..builddir import extract_dir, fresh_folder
from ..pick import greatest, least
from ..record import COUNT, FLAG, NUMBER, TEXT, IfPresent, ListOf, OrNone, TableOf
from . import check as CK
from . import coupling as CP
from . import magic as MG
from .magic import ExtractError

#: Budgets for the extraction of one pad; reported, not enforced.
BUDGET_WALL_S = 300.0
BUDGET_RSS_MB = 4096.0

STEP_NAMES = {"flatten": "flatten", "rc": "RC run", "c": "C-only run"}


def peak_rss_mb(runs) -> float:
    """The greatest peak RSS of the given Magic runs, in MB."""
    peaks = [r.peak_rss_kb for r in runs]
    if not peaks:
        raise ExtractError("no Magic run to take a peak memory figure from")
    return max(peaks) / 1024.0


def _read(path: Path, cell: str, subckt: str, what: str) -> N.Netlist:
    try:
        return N.read(path, subckt)
    except N.NetlistError as exc:
        raise ExtractError(f"{cell}: {what} netlist cannot be read: {exc}") from None


def _resolve_kit(kit) -> K.Kit:
    if isinstance(kit, K.Kit):
        return kit
    return K.kit(kit)


def extract(cell: str, out_dir, kit=None, command: str | None = None, log=print) -> dict:
    """Extract one kit pad cell into out_dir; return the report (also out_dir/report.json).

    cell: the kit cell name (or its short name); kit: a Kit, a kit name or None for the
    default kit. Raises KitError for an unknown kit or cell, ExtractError for a failed
    Magic run or check; either way out_dir is gone afterwards.
    """
    k = _resolve_kit(kit)
    cell = K.cell_name(cell)
    out_dir = Path(out_dir)
    command = command or f"ucpad extract --cell {K.short_name(cell)}"
    with fresh_folder(out_dir) as work:
        report = _extract(cell, work, k, log)

        # paths as they will be once the folder is in place
        text = json.dumps(report, indent=1).replace(str(work), str(out_dir))
        report = json.loads(text)
        report["record"] = record.stamp(out_dir.parent.parent, command,
                                        [k.cell_mag(cell), k.magicrc], work,
                                        record.files_under(work))
        (work / "report.json").write_text(json.dumps(report, indent=1) + "\n",
                                          encoding="utf-8")
    log(f"extract {K.short_name(cell)}: wrote {out_dir}")
    return report


def _extract(cell: str, out_dir: Path, k: K.Kit, log) -> dict:
    t_stage = time.monotonic()
    short = K.short_name(cell)
    kit_mag = k.cell_mag(cell)
    kit_text = kit_mag.read_text(encoding="utf-8", errors="replace")
    try:
        pins = K.pins(kit_text)
    except K.KitError as exc:
        raise ExtractError(f"{cell}: {kit_mag}: {exc}") from None
    signal = [p.name for p in pins if p.is_signal]
    include = MG.include_names(cell, pins)
    flat = f"{cell}_flat"

    runs: dict[str, MG.MagicRun] = {}
    report: dict = {
        "status": "failed",
        "cell": cell,
        "short": short,
        "kit": k.name,
        "magic_command": "magic -dnull -noconsole -rcfile .magicrc SCRIPT",
        "memory_measure": "ru_maxrss of each Magic process, from os.wait4 on that child",
        "signal_pins": signal,
        "include": include,
        "include_by_other_label": K.INCLUDE_BY_OTHER_LABEL.get(cell, {}),
        "rc_runs": 1,
        "nets_asked": len(include),
        "c_rel_limit": CK.C_REL_LIMIT,
    }

    def budget() -> dict:
        wall = time.monotonic() - t_stage
        peak = peak_rss_mb(runs.values())
        return {
            "magic_wall_s": round(sum(r.wall_s for r in runs.values()), 3),
            "stage_wall_s": round(wall, 3),
            "limit_wall_s": BUDGET_WALL_S,
            "magic_peak_rss_mb": round(peak, 1),
            "limit_rss_mb": BUDGET_RSS_MB,
            "stage_python_peak_rss_mb": round(
                resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024.0, 1),
            "met": wall <= BUDGET_WALL_S and peak <= BUDGET_RSS_MB,
        }

    def magic(name: str, run_dir: Path, script: str, script_name: str, what: str) -> None:
        runs[name] = MG.run_magic(run_dir, script, script_name, k, cell, what)
        log(f"extract {short}: {STEP_NAMES[name]} {runs[name].wall_s:.1f} s")

    # 1. flat copy
    d_flat = out_dir / "flat"
    script = MG.fill(MG.TCL_DIR / "flatten.tcl",
                     {"CELL": cell, "MAG": str(kit_mag.with_suffix(""))})
    magic("flatten", d_flat, script, "flatten.tcl", "flatten")
    flat_text = MG.expect_output(d_flat / f"{flat}.mag", cell, "flatten", "<< end >>")
    flat_text, straps = MG.straps_to_metal(flat_text)
    flat_text = MG.put_top_labels(flat_text, kit_text, cell)
    edited = out_dir / f"{flat}.mag"
    edited.write_text(flat_text, encoding="utf-8")
    report["flat_copy"] = str(edited)
    report["straps_to_metal"] = straps

    # 2. RC extraction, 3. C-only extraction, each in its own run folder
    d_rc, d_c = out_dir / "rc", out_dir / "c"
    for d in (d_rc, d_c):
        d.mkdir()
        shutil.copyfile(edited, d / f"{flat}.mag")
    lines = "\n".join(f"extresist include {MG.tcl_word(n)}" for n in include)
    script = MG.fill(MG.TCL_DIR / "extract_rc.tcl", {"CELL": cell, "INCLUDE": lines})
    magic("rc", d_rc, script, "extract_rc.tcl", "RC extraction")
    script = MG.fill(MG.TCL_DIR / "extract_c.tcl", {"CELL": cell})
    magic("c", d_c, script, "extract_c.tcl", "C-only extraction")

    # 4. checks
    rc_path, c_path = d_rc / f"{cell}.rc.spice", d_c / f"{cell}.c.spice"
    MG.expect_output(rc_path, cell, "RC extraction", ".ends")
    MG.expect_output(c_path, cell, "C-only extraction", ".ends")
    substrate = MG.ext_substrate(d_c / f"{flat}.ext", cell)
    rc_log = Path(runs["rc"].log).read_text(encoding="utf-8", errors="replace")
    c_log = Path(runs["c"].log).read_text(encoding="utf-8", errors="replace")
    version = MG.log_version(rc_log)
    if version is None:
        raise ExtractError(f"{cell}: the RC extraction log has no 'Magic X revision Y' line")
    report["magic_version"] = version
    extracted = MG.log_nets_extracted(rc_log)
    if extracted is None:
        raise ExtractError(f"{cell}: the RC extraction log has no 'Nets extracted:' line")
    report["nets_extracted"] = extracted
    if extracted < len(include):
        raise ExtractError(f"{cell}: Magic extracted {extracted} nets of the {len(include)} "
                           "asked for")
    rc = _read(rc_path, cell, flat, "RC")
    c_only = _read(c_path, cell, flat, "C-only")
    report["netlists"] = {
        "rc": {"path": str(rc_path), "subckt": rc.name, "devices": len(rc.devices),
               "res": len(rc.res), "caps": len(rc.caps)},
        "c": {"path": str(c_path), "subckt": c_only.name, "devices": len(c_only.devices),
              "res": len(c_only.res), "caps": len(c_only.caps)},
    }
    if len(rc.devices) != len(c_only.devices):
        raise ExtractError(f"{cell}: device count differs: RC netlist {len(rc.devices)}, "
                           f"C-only netlist {len(c_only.devices)}")
    missing = CK.missing_ports(rc, signal)
    if missing:
        raise ExtractError(f"{cell}: signal pins missing from the RC netlist's subckt "
                           f"ports: {', '.join(missing)}")
    comp = CK.Components(rc)
    shorted = MG.log_shorted_ports(rc_log)
    report["shorted_ports_log"] = [list(p) for p in shorted]
    merges = CK.merges_from_netlist(comp, signal)
    merges_log = CK.merges_from_log(shorted, signal)
    merges_c = CK.merges_from_log(MG.log_shorted_ports(c_log), signal)
    report["merges"] = merges
    if merges != merges_log:
        raise ExtractError(f"{cell}: net merges disagree: RC netlist {merges}, RC log's "
                           f"shorted-port warnings {merges_log}")
    if merges_c != merges_log:
        raise ExtractError(f"{cell}: net merges disagree: RC log {merges_log}, C-only log "
                           f"{merges_c}")

    # 5. coupling counted once (Magic issue 550, see coupling.py), then per-net total
    #    capacitance, RC against C-only
    signal_nodes = set()
    for pin in signal:
        signal_nodes |= comp.nodes(pin)
    supplies = {p.name for p in pins if p.klass in ("power", "ground")}
    try:
        couplings = CP.ext_couplings(d_rc / f"{flat}.ext")
        rc, fix = CP.count_coupling_once(rc, couplings, signal_nodes, supplies, substrate)
    except CP.CouplingError as exc:
        raise ExtractError(f"{cell}: {exc}") from None
    report["coupling_once"] = {
        "why": "Magic issue 550: resistance extraction grounds each coupling capacitance on "
               "the split net's nodes and ext2spice keeps the original coupling capacitor",
        "removed_capacitors": fix.removed, "removed_ff": fix.removed_f * 1e15,
        "kept_at_other_end": fix.kept_at_other_end, "kept_ff": fix.kept_f * 1e15,
    }
    try:
        figs = CK.net_figures(rc, c_only, signal, merges, substrate)
    except CK.CheckError as exc:
        raise ExtractError(f"{cell}: {exc}") from None
    report["substrate_node"] = substrate
    report["nets"] = [f.as_dict() for f in figs]
    bad = CK.over_limit(figs)
    if bad:
        what = ", ".join(f"{f.pin} {100 * f.rel_diff:+.2f}%" for f in bad)
        raise ExtractError(f"{cell}: total capacitance of {len(bad)} of {len(figs)} signal "
                           f"nets differs from the C-only netlist by more than "
                           f"{100 * CK.C_REL_LIMIT:g}%: {what}")

    # 6. outputs and report
    final_rc, final_c = out_dir / rc_path.name, out_dir / c_path.name
    raw_rc = out_dir / f"{cell}.rc.magic.spice"
    shutil.move(rc_path, raw_rc)
    CP.write_spice(rc, final_rc,
                   f"Generated by `ucpad extract` (ucpad.extract.coupling) from Magic's RC "
                   f"netlist {raw_rc.name}: coupling counted once (Magic issue 550); "
                   f"do not edit.")
    shutil.move(c_path, final_c)
    report["netlists"]["rc_magic"] = {"path": str(raw_rc)}
    report["netlists"]["rc"]["path"] = str(final_rc)
    report["netlists"]["c"]["path"] = str(final_c)
    report["status"] = "passed"
    report["runs"] = {name: r.as_dict() for name, r in runs.items()}
    report["budget"] = budget()
    (out_dir / "pins.json").write_text(json.dumps(
        [{"name": p.name, "index": p.index, "class": p.klass, "direction": p.direction}
         for p in pins], indent=1) + "\n", encoding="utf-8")
    return report


def _fmt_c(f: float) -> str:
    return f"{f * 1e15:.3f}"


# REPORT SHAPE

NETLIST_SHAPE = {"subckt": TEXT, "devices": COUNT, "res": COUNT, "caps": COUNT}

NET_SHAPE = {
    "pin": TEXT,
    "merged_with": ListOf(TEXT, empty=True),
    "nodes": COUNT,
    "res": COUNT,
    "terminals": COUNT,
    "c_rc": NUMBER,
    "c_c": NUMBER,
    "rel_diff": NUMBER,
    "c_rc_pin": NUMBER,
    "c_c_coupling": NUMBER,
    "excess_over_coupling": OrNone(NUMBER),
}

# A hand-made extraction's report holds only the cell, the kit and the record, so the
# entries of Magic's runs are checked where present.
REPORT_SHAPE = {
    "cell": TEXT,
    "kit": TEXT,
    "magic_command": TEXT,
    "magic_version": IfPresent(TEXT),
    "include_by_other_label": IfPresent(OrNone(TableOf(TEXT))),
    "memory_measure": IfPresent(TEXT),
    "runs": IfPresent(TableOf({"script": TEXT, "wall_s": NUMBER, "peak_rss_kb": NUMBER}),
                      needs=("memory_measure",)),
    "budget": IfPresent({"stage_wall_s": NUMBER, "magic_wall_s": NUMBER,
                         "limit_wall_s": NUMBER, "magic_peak_rss_mb": NUMBER,
                         "limit_rss_mb": NUMBER, "met": FLAG}),
    "netlists": IfPresent({"rc": NETLIST_SHAPE, "c": NETLIST_SHAPE}),
    "straps_to_metal": IfPresent(TableOf(COUNT)),
    "nets_asked": IfPresent(COUNT),
    "nets_extracted": IfPresent(COUNT, needs=("nets_asked",)),
    "merges": IfPresent(ListOf(ListOf(TEXT), empty=True)),
    "coupling_once": IfPresent(OrNone({"removed_capacitors": COUNT, "removed_ff": NUMBER,
                                       "kept_at_other_end": COUNT, "kept_ff": NUMBER})),
    "substrate_node": IfPresent(OrNone(TEXT)),
    "c_rel_limit": IfPresent(NUMBER),
    "nets": IfPresent(ListOf(NET_SHAPE), needs=("c_rel_limit",)),
}


def read_report(build: Path, cell: str) -> dict:
    """The extraction's report.json of a pad, its record and every entry checked."""
    folder = extract_dir(build, cell)
    report = record.read_stage(build, folder)
    return record.check_shape(folder / "report.json", report, REPORT_SHAPE, cell, "extract")


def markdown(report: dict, origin: str) -> str:
    """The short committed report of one pad's extraction; origin is its first line."""
    r = report
    lines = [origin, f"# Extraction of {r['cell']}", ""]
    other = r.get("include_by_other_label") or {}
    lines += [
        f"Magic {r.get('magic_version', '(version not read)')}, kit {r['kit']}, run as "
        f"`{r['magic_command']}` in a run folder per step. Signal nets named in one RC run"
        + (": " + ", ".join(f"{a} by its label {b}" for a, b in other.items()) if other else "")
        + ".",
        "",
    ]
    runs = r.get("runs") or {}
    if runs:
        lines += ["| run | Tcl script (filled template) | wall s | peak RSS MB |",
                  "|---|---|---:|---:|"]
        for name, run in runs.items():
            script = Path(run["script"])
            lines.append(f"| {name} | `{script.parent.name}/{script.name}` | {run['wall_s']:.2f} "
                         f"| {run['peak_rss_kb'] / 1024:.0f} |")
        lines += ["", f"Peak memory: {r['memory_measure']}."]
    b = r.get("budget")
    if b:
        lines.append(
            f"Budget: stage wall {b['stage_wall_s']:.1f} s "
            f"(Magic {b['magic_wall_s']:.1f} s) against {b['limit_wall_s']:.0f} s; Magic peak "
            f"{b['magic_peak_rss_mb']:.0f} MB against {b['limit_rss_mb']:.0f} MB: "
            + ("met." if b["met"] else "**missed**."))
    nl = r.get("netlists")
    if nl:
        lines += ["", "| netlist | subckt | devices | R | C |", "|---|---|---:|---:|---:|"]
        for name in ("rc", "c"):
            n = nl[name]
            lines.append(f"| {name} | {n['subckt']} | {n['devices']} | {n['res']} | {n['caps']} |")
    if "straps_to_metal" in r:
        straps = ", ".join(f"{k} {v} rects" for k, v in r["straps_to_metal"].items()) or "none"
        lines += ["", f"Strap sections turned to metal: {straps}."]
    if "nets_extracted" in r:
        lines.append(f"Nets asked {r['nets_asked']}, extracted {r['nets_extracted']} "
                     "(Magic's 'Nets extracted' line).")
    if "merges" in r:
        merges = "; ".join(" = ".join(g) for g in r["merges"]) or "none"
        lines.append(f"Signal-net merges (netlist and Magic's shorted-port warnings): {merges}.")
        once = report.get("coupling_once")
        if once:
            lines.append(
                f"Coupling counted once (Magic issue 550: resistance extraction grounds each "
                f"coupling capacitance on the split net's nodes and ext2spice keeps the "
                f"original coupling capacitor): {once['removed_capacitors']} original coupling "
                f"capacitors on signal nets removed ({once['removed_ff']:.1f} fF), "
                f"{once['kept_at_other_end']} of them kept at their other, unsplit end as "
                f"capacitors to the substrate node ({once['kept_ff']:.1f} fF). The RC totals "
                f"below are after this correction; Magic's own netlist is kept beside it as "
                f"CELL.rc.magic.spice.")
    if r.get("nets"):
        ratios = sorted(n["excess_over_coupling"] for n in r["nets"]
                        if n["excess_over_coupling"] is not None)
        lines += [
            "",
            "Per signal net. Total C: sum of the capacitors with exactly one end on the net "
            "(RC: the resistor-connected nodes holding the pin; C-only: the pin's node); "
            f"limit |diff| <= {100 * r['c_rel_limit']:g}%, no floor for small nets. "
            "'RC at pin': the part of the RC total on the pin node; 'C-only coupling': the "
            f"part of the C-only total not to the substrate node {r.get('substrate_node')}. "
            "'Excess / coupling': (RC total - C-only total) / C-only coupling. "
            "Terminals: distinct nodes of the net that a device touches.",
        ]
        if ratios:
            k = len(ratios) // 2
            mid = ratios[k] if len(ratios) % 2 else 0.5 * (ratios[k - 1] + ratios[k])
            lines.append(f"Excess / coupling over the {len(ratios)} nets with coupling: median "
                         f"{mid:.4f}, least {least(ratios):.4f}, greatest "
                         f"{greatest(ratios):.4f}.")
        lines += [
            "",
            "| pin | nodes | R | terminals | RC total fF | C-only total fF | diff % "
            "| RC at pin fF | C-only coupling fF | excess / coupling |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
        ]
        for n in r["nets"]:
            pin = n["pin"] + (f" (= {', '.join(n['merged_with'])})" if n["merged_with"] else "")
            lines.append(f"| {pin} | {n['nodes']} | {n['res']} | {n['terminals']} | "
                         f"{_fmt_c(n['c_rc'])} | {_fmt_c(n['c_c'])} | {100 * n['rel_diff']:+.2f} "
                         f"| {_fmt_c(n['c_rc_pin'])} | {_fmt_c(n['c_c_coupling'])} | "
                         + ("-" if n["excess_over_coupling"] is None
                            else f"{n['excess_over_coupling']:.4f}") + " |")
    return "\n".join(lines) + "\n"


def main_extract(cells: list[str], build: Path, kit=None, command: str | None = None,
                 log=print) -> list[dict]:
    """Run the stage for each cell into build/extract/SHORT/. Every cell is run; if any
    failed, ExtractError names each failure after the last."""
    build = Path(build)
    out, errors = [], []
    for name in cells:
        cell = K.cell_name(name)
        short = K.short_name(cell)
        cmd = command or f"ucpad --build {build} extract --cell {short}"
        try:
            out.append(extract(cell, build / "extract" / short, kit, cmd, log))
        except ExtractError as exc:
            errors.append(str(exc))
    if errors:
        raise ExtractError("; ".join(errors))
    return out


def main(argv: list[str] | None = None) -> int:
    """python3 -m ucpad.extract [CELL ...]: extract the cells (default: the project's)
    into build/ of the current folder."""
    argv = list(sys.argv[1:] if argv is None else argv)
    cells = argv or list(K.DEFAULT_CELLS)
    try:
        main_extract(cells, Path("build"),
                     command="python3 -m ucpad.extract " + " ".join(argv))
    except (ExtractError, K.KitError) as exc:
        print(f"ucpad extract: {exc}", file=sys.stderr)
        return 1
    return 0
