import json
from pathlib import Path

import pytest

from ucpad import assemble, builddir, record, reduce
from ucpad.figures import figures
from ucpad.kit import Kit
from ucpad.netlist import read
from ucpad.portnet import port_nets
from ucpad.verify import stage

CELL = "sky130_fd_io__top_xres4v2"
KITS = Path(__file__).resolve().parent / "cases" / "kits"


def two_pin_pad() -> tuple[str, str, list[dict]]:
    """RC view, C-only view and pins.json of the hand-made two-pin pad (tests/cases/two_pin_pad)."""
    folder = Path(__file__).resolve().parent / "cases" / "two_pin_pad"
    return ((folder / "rc.spice").read_text(), (folder / "c.spice").read_text(),
            json.loads((folder / "pins.json").read_text()))


def hand_kit(name: str) -> Kit:
    """A stand-in of sky130A that holds only a hand-drawn label section of CELL
    (tests/cases/kits/NAME), so that pins.json of a hand pad is checked against it."""
    return Kit(name="sky130A", root=KITS / name)


def seal_extraction(build, folder):
    """The record that `ucpad extract` would write beside a hand-made extraction."""
    record.seal_extraction(build, folder, CELL, "hand-made extraction")


@pytest.fixture(scope="session")
def hand_pad(tmp_path_factory):
    """Writes a hand-made extraction of a small pad under a new build folder (pins.json, the
    RC and the C-only view, named as the reset pad's), runs the reduction and the step proof
    (in ngspice) on it against ``kit`` and returns (build folder, assembled netlist's text)."""
    def make(rc: str, c_only: str, pins: list[dict], ports: list[str], kit: Kit,
             whole: bool = False) -> tuple:
        """whole: reduce each net as one part only (edge contraction at beta = 0.5 and no
        min-cut), so that its model holds a T branch between every two terminals."""
        build = tmp_path_factory.mktemp("build")
        d = build / "extract" / "xres4v2"
        d.mkdir(parents=True)
        (d / "pins.json").write_text(json.dumps(pins))
        (d / f"{CELL}.rc.spice").write_text(rc)
        (d / f"{CELL}.c.spice").write_text(c_only)
        seal_extraction(build, d)
        with pytest.MonkeyPatch.context() as mp:
            if whole:
                mp.setattr(reduce, "BETAS", (0.5,))
                mp.setattr(reduce, "PART_SIZES", ())
            reduce.reduce_cell(build, CELL, kit)
        stage.verify_cell(build, CELL, workers=2, log=lambda line: None, kit=kit)
        nl = read(d / f"{CELL}.rc.spice")
        nets = port_nets(nl, CELL, builddir.signal_pins(build, CELL, kit))
        models = {n.name: (builddir.reduce_dir(build, CELL) / f"{builddir.model_name(CELL, n.name)}.sp")
                  .read_text() for n in nets}
        text, _ = assemble.assemble_text(nl, CELL, nets, models,
                                         builddir.supply_pins(build, CELL, kit), ports,
                                         "* assembled by a test")
        return build, text
    return make


def figures_of(build, tmp_path, text, kit: Kit):
    """Release-1 figures of the assembled ``text`` against the hand pad's build folder."""
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    return figures(CELL, path, build[0], kit)
