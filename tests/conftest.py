import json

import pytest

from ucpad import assemble, builddir, record, reduce
from ucpad.figures import figures
from ucpad.netlist import read
from ucpad.portnet import port_nets
from ucpad.verify import stage

CELL = "sky130_fd_io__top_xres4v2"


def seal_extraction(build, folder):
    """The record that `ucpad extract` would write beside a hand-made extraction."""
    files = [p for p in folder.iterdir() if p.name != "report.json"]
    (folder / "report.json").write_text(json.dumps(dict(
        cell=CELL, record=record.stamp(build, "hand-made extraction", [], folder, files))))


@pytest.fixture(scope="session")
def hand_pad(tmp_path_factory):
    """Writes a hand-made extraction of a small pad under a new build folder (pins.json, the
    RC and the C-only view, named as the reset pad's), runs the reduction and the step proof
    (in ngspice) on it and returns (build folder, assembled netlist's text)."""
    def make(rc: str, c_only: str, pins: list[dict], ports: list[str]) -> tuple:
        build = tmp_path_factory.mktemp("build")
        d = build / "extract" / "xres4v2"
        d.mkdir(parents=True)
        (d / "pins.json").write_text(json.dumps(pins))
        (d / f"{CELL}.rc.spice").write_text(rc)
        (d / f"{CELL}.c.spice").write_text(c_only)
        seal_extraction(build, d)
        reduce.reduce_cell(build, CELL)
        stage.verify_cell(build, CELL, workers=2, log=lambda line: None)
        nl = read(d / f"{CELL}.rc.spice")
        nets = port_nets(nl, CELL, builddir.signal_pins(build, CELL))
        models = {n.name: (builddir.reduce_dir(build, CELL) / f"{builddir.model_name(CELL, n.name)}.sp")
                  .read_text() for n in nets}
        text, _ = assemble.assemble_text(nl, CELL, nets, models,
                                         assemble.supply_pins(build, CELL), ports,
                                         "* assembled by a test")
        return build, text
    return make


def figures_of(build, tmp_path, text):
    """Release-1 figures of the assembled ``text`` against the hand pad's build folder."""
    path = tmp_path / f"{CELL}.sp"
    path.write_text(text)
    return figures(CELL, path, build[0])
