from __future__ import annotations

from pathlib import Path

from .. import kit as kitmod
from . import gate, histogram
from .points import SETS

PS = 1e-12


def _ps(value) -> str:
    return "n/a" if value is None else f"{value / PS:.3g}"


def _fmt(value, unit=1.0, digits=3) -> str:
    return "n/a" if value is None else f"{value / unit:.{digits}g}"


def net_table(rep: dict) -> list[str]:
    rows = rep["rows"]
    out = ["| net | terminals | drive: driver / far terminals | PRIMA K | q | Liao-Dai partition "
           "| slowest t50 full ps | its Elmore ps | worst PRIMA abs ps | worst Liao-Dai abs ps "
           "| worst PRIMA rel | worst Liao-Dai rel | unmeasured | held-out decks s, full / "
           "Liao-Dai |",
           "|---|---:|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for net, ways in rep["drives"].items():
        mine = [r for r in rows if r["net"] == net]
        done = [r for r in mine if not r["unmeasured"]]
        order = rep["orders"][net]
        k = order["K"] if order["status"] == "chosen" else f"{order['status']} at {order['K']}"

        def worst(key):
            return gate.worst_pick([r for r in done if key in r], key).value

        drive = ", ".join(f"{d['name']}: {d['driver']} / {d['far']}" for d in ways)
        part = rep["partitions"][net]
        tried = len(part["tried"])
        chosen = part["tag"] if part["status"] == "chosen" else f"{part['status']}: {part['tag']}"
        chosen += f" (candidate {tried})" if tried > 1 else ""
        decks = rep["deck_seconds"].get(net)
        decks = "n/a" if decks is None else f"{decks['full']:.1f} / {decks['liaodai']:.1f}"
        slowest = gate.worst(done, "full")
        t_full = None if slowest is None else slowest["full"]
        tau = None if slowest is None else slowest["elmore"]
        out.append(f"| {net} | {rep['terminals'][net]} | {drive} | {k} | {order['q']} | "
                   f"{chosen} | {_ps(t_full)} | {_ps(tau)} | {_ps(worst('prima_abs'))} | "
                   f"{_ps(worst('liaodai_abs'))} | {_fmt(worst('prima_rel'))} | "
                   f"{_fmt(worst('liaodai_rel'))} | {sum(r['unmeasured'] for r in mine)} | "
                   f"{decks} |")
    return out


def markdown(rep: dict, origin: str) -> str:
    f = rep["figures"]
    held = SETS["held_out"]
    train = SETS["training"]
    el = f["elmore_worst"]
    lines = [
        origin,
        f"# Step-response proof of {rep['cell']}", "",
        "Each port net is driven by a ramp through 0 ohm, from its pin (inputs) or from every "
        "device terminal that can drive it (outputs), and t50 at each far port of the full "
        "network, the PRIMA model and the Liao-Dai model is measured in ngspice. The gate is "
        "|t50(model) - t50(full)| <= max(5 % of t50(full), 2 ps) on the held-out points. PRIMA's "
        "order K was raised from 1 until every training point held the gate. Each net's "
        "Liao-Dai model is the smallest candidate partition of the reduction whose training "
        "points held the gate (candidate 1 is the smallest). The held-out decks of the full "
        "network and of the model ran in this one run.", "",
        "| set | far-port loads (fF) | pin loads (pF) | edges (ps) |",
        "|---|---|---|---|",
        f"| training | {', '.join(f'{x * 1e15:g}' for x in train['loads'])} | "
        f"{', '.join(f'{x * 1e12:g}' for x in train['pin_loads'])} | "
        f"{', '.join(f'{x * 1e12:g}' for x in train['edges'])} |",
        f"| held out | {', '.join(f'{x * 1e15:g}' for x in held['loads'])} | "
        f"{', '.join(f'{x * 1e12:g}' for x in held['pin_loads'])} | "
        f"{', '.join(f'{x * 1e12:g}' for x in held['edges'])} |", "",
        f"Held-out cases (net, drive, point, far port): {f['cases']}, unmeasured "
        f"{f['unmeasured']}. Worst excess over the gate: Liao-Dai {_ps(f['ld_worst_excess'])} "
        f"ps, PRIMA {_ps(f['prima_worst_excess'])} ps. Worst relative error: Liao-Dai "
        f"{_fmt(f['ld_worst_rel'])}, PRIMA {_fmt(f['prima_worst_rel'])}.", "",
        f"Nets with no far port (one terminal): {', '.join(rep['nets_no_far_port']) or 'none'}. "
        f"Liao-Dai misses: {', '.join(m['net'] for m in f['ld_misses']) or 'none'}. PRIMA "
        f"nets left out (at the cap or failed in training): "
        f"{', '.join(f['prima_left_out']) or 'none'}.", "",
        f"Elmore delay against t50 of the full network at the {held['edges'][-1] * 1e12:g} ps "
        f"edge, on the {f['elmore_cases']} far-port cases whose edge is at least "
        f"{gate.ELMORE_EDGE_ELMORES} times the case's largest Elmore delay (the other "
        f"{f['elmore_unsettled']} have not settled within the ramp): worst excess over "
        f"max(1 %, 0.05 ps) is {_ps(f['elmore_worst_excess'])} ps"
        + (f" ({el['net']} {el['far']}, t50 {_ps(el['full'])} ps, Elmore {_ps(el['elmore'])} ps)."
           if el else "."), "",
    ]
    lines += net_table(rep)
    lines += ["", "Cost of this run (ngspice sessions, all cases of a model and set in one "
              f"session, {rep['workers']} workers, {rep['seconds']:.0f} s wall):", "",
              "| model and set | sessions | cases | CPU s | slowest session s |",
              "|---|---:|---:|---:|---:|"]
    for key, c in sorted(rep["cost"].items()):
        lines.append(f"| {key} | {c['decks']} | {c['cases']} | {c['seconds']:.1f} | "
                     f"{c['slowest']:.1f} |")
    return "\n".join(lines) + "\n"


def histogram_rows(rep: dict) -> list[dict]:
    out = []
    for r in rep["rows"]:
        if r["unmeasured"]:
            continue
        for model in ("prima", "liaodai"):
            if f"{model}_abs" in r:
                out.append(dict(model=model, rel=r[f"{model}_rel"], abs_ps=r[f"{model}_abs"] / PS))
    return out


def write_reports(rep: dict, reports: Path, origin: str) -> list[Path]:
    """verify_SHORT.md and the step-error histograms; origin is the generator's line
    without comment marks."""
    short = kitmod.short_name(rep["cell"])
    reports.mkdir(parents=True, exist_ok=True)
    md = reports / f"verify_{short}.md"
    md.write_text(markdown(rep, f"<!-- {origin} -->"), encoding="utf-8")
    rows = histogram_rows(rep)
    if not rows:
        raise histogram.HistogramError(f"{rep['cell']}: the step proof measured no error "
                                       "to bin")
    csv, png = reports / f"step_errors_{short}.csv", reports / f"step_errors_{short}.png"
    histogram.write(rows, csv, png, f"{rep['cell']}: t50 errors on the held-out points",
                    origin)
    return [md, csv, png]
