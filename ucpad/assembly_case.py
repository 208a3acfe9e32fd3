"""The assembler on a hand-made pad whose port net couples to an internal net.

Every capacitor with an end on a port net of either pad's extraction ends on a supply, so
the pads' own internal_c rows never see the load that the assembler keeps at an unreduced
net's end. This case (tests/cases/coupled_pad, checked against the hand kit of
tests/cases/kits/two_pin) is taken through reduce, the step proof and assemble, and its
internal_c_rel_err is printed for the signoff bench.
"""

from __future__ import annotations

import shutil
import sys
from pathlib import Path

from .assemble import assemble_cell
from .builddir import extract_dir, rc_netlist_path, signal_pins, supply_pins
from .errors import UcpadError
from .figures import figures
from .kit import Kit
from .netlist import read as read_netlist
from .portnet import port_nets
from .record import seal_extraction
from .reduce import reduce_cell
from .verify.stage import verify_cell

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "coupled_pad"
KIT = Kit(name="sky130A", root=ROOT / "tests" / "cases" / "kits" / "two_pin")
CELL = "sky130_fd_io__top_xres4v2"
CORNER = "tt"


class CaseError(UcpadError):
    """The coupled case cannot judge the assembler."""


def coupling_to_unreduced(build: Path, cell: str, kit) -> list[str]:
    """Capacitors of the RC view with one end on a port net and the other on a net that
    is neither reduced nor a supply."""
    nl = read_netlist(rc_netlist_path(build, cell))
    nets = port_nets(nl, cell, signal_pins(build, cell, kit))
    on_port = {n for net in nets for n in net.nodes}
    fixed = supply_pins(build, cell, kit) | {"0"}
    return [e.name for e in nl.caps
            if (e.a in on_port) != (e.b in on_port)
            and (e.b if e.a in on_port else e.a) not in fixed]


def run_case(build: Path, case: Path = CASE, kit=KIT) -> tuple[dict, dict, list[str]]:
    """Figures of the case built under build/assembly_case, their sources, and the
    coupling capacitors the case holds."""
    build = Path(build) / "assembly_case"
    if build.exists():
        shutil.rmtree(build)
    d = extract_dir(build, CELL)
    d.mkdir(parents=True)
    for name, target in (("rc.spice", f"{CELL}.rc.spice"), ("c.spice", f"{CELL}.c.spice"),
                         ("pins.json", "pins.json")):
        source = case / name
        if not source.is_file():
            raise CaseError(f"{CELL}: case file {source} is missing")
        shutil.copyfile(source, d / target)
    seal_extraction(build, d, CELL, f"copy of {case}")

    # A case with no such capacitor would give internal_c_rel_err = 0 whatever the
    # assembler does, so it fails here instead.
    coupled = coupling_to_unreduced(build, CELL, kit)
    if not coupled:
        raise CaseError(f"{CELL}: {case / 'rc.spice'} has no capacitor from a port net to an "
                        f"unreduced net, so the assembler's kept load is not judged")

    reduce_cell(build, CELL, kit)
    verify_cell(build, CELL, workers=1, log=lambda line: None, kit=kit)
    netlist = assemble_cell(build, CELL, CORNER, kit=kit)
    sources: dict = {}
    values = figures(CELL, netlist, build, kit, sources)
    return values, sources, coupled


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0]) if argv else Path("build")
    try:
        values, sources, coupled = run_case(build)
    except UcpadError as exc:
        print(f"assembly case: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"# coupling capacitors to unreduced nets: {', '.join(coupled)}")
    print(f"internal_c_rel_err = {values['internal_c_rel_err']:.6g}")
    if sources.get("internal_c_rel_err"):
        print(f"  internal_c_rel_err is set by {sources['internal_c_rel_err']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
