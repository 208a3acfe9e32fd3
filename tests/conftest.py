import json

import pytest

from ucpad import assemble, reduce
from ucpad.verify import stage
from ucpad.netlist import read
from ucpad.portnet import port_nets

CELL = "sky130_fd_io__top_xres4v2"


@pytest.fixture(scope="session")
def hand_pad():
    """Writes a hand-made extraction of a small pad under a build folder (pins.json, the RC
    and the C-only view, named as the reset pad's), runs the reduction on it and returns
    the assembled netlist's text. The step proof runs on it too, in ngspice."""
    def make(build, rc: str, c_only: str, pins: list[dict], ports: list[str]) -> str:
        d = build / "extract" / "xres4v2"
        d.mkdir(parents=True)
        (d / "pins.json").write_text(json.dumps(pins))
        (d / f"{CELL}.rc.spice").write_text(rc)
        (d / f"{CELL}.c.spice").write_text(c_only)
        reduce.reduce_cell(build, CELL)
        stage.verify_cell(build, CELL, workers=2, log=lambda line: None)
        nl = read(d / f"{CELL}.rc.spice")
        nets = port_nets(nl, CELL, reduce.signal_pins(build, CELL))
        models = {n.name: (reduce.reduce_dir(build, CELL) / f"{reduce.model_name(CELL, n.name)}.sp")
                  .read_text() for n in nets}
        text, _ = assemble.assemble_text(nl, CELL, nets, models,
                                         assemble.supply_pins(build, CELL), ports,
                                         "* assembled by a test")
        return text
    return make
