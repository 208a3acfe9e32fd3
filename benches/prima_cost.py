"""Cost of PRIMA's simulation model in the step proof, dense against diagonalised.

Runs one held-out session (every case of the pin drive) of each pad's PAD net, PRIMA at
K = 1 and 2, stamped dense and with the internal block diagonalised, one after another on
one ngspice thread. Prints elements, seconds and the largest t50 difference between the
two stampings. Needs build/ and .venv from `make run`.
Usage: .venv/bin/python benches/prima_cost.py [cell ...]
"""

from __future__ import annotations

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ucpad import kit as kitmod  # noqa: E402
from ucpad import prima  # noqa: E402
from ucpad.verify.deck import deck_text  # noqa: E402
from ucpad.verify.run import run  # noqa: E402
from ucpad.verify.stage import load_nets  # noqa: E402


def session(net, drive, text: str, folder: Path):
    cases = net.cases(drive, "held_out")
    deck = folder / "deck.sp"
    deck.write_text(deck_text("cost", text, "dut_prima", net.net.n_terminals, drive, cases))
    result = run(deck, len(cases), len(drive.far))
    if result.error:
        raise SystemExit(f"{deck}: {result.error}")
    return result


def main(cells: list[str]) -> None:
    print("| cell | K | q | stamping | R + C | cases | s | largest t50 difference fs |")
    print("|---|---:|---:|---|---:|---:|---:|---:|")
    for c in cells or kitmod.DEFAULT_CELLS:
        cell = kitmod.cell_name(c)
        nets, _ = load_nets(Path("build"), cell)
        net = next(n for n in nets if n.name == "PAD")
        drive = next(d for d in net.drives if d.name == "pin")
        for K in (1, 2):
            dense = prima.reduce(net.G, net.C, net.net.ports, K=K, names=net.net.nodes)
            got = {}
            for label, model in (("dense", dense), ("diagonal", prima.diagonalize(dense))):
                text = prima.subckt(model, "dut_prima", net.net.port_nodes)
                size = sum(1 for line in text.splitlines() if line[:1] in "RC")
                with tempfile.TemporaryDirectory() as tmp:
                    got[label] = session(net, drive, text, Path(tmp))
                r = got[label]
                diff = ""
                if label == "diagonal":
                    diff = max(abs(a - b) for a, b in zip(got["dense"].t50.values(), r.t50.values()))
                    diff = f"{diff * 1e15:.3g}"
                print(f"| {kitmod.short_name(cell)} | {K} | {model.q} | {label} | {size} | "
                      f"{len(r.t50) // len(drive.far)} | {r.seconds:.1f} | {diff} |", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
