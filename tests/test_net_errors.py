import re
from pathlib import Path

import numpy as np
import pytest

from ucpad import prima
from ucpad.netlist import read
from ucpad.portnet import PortNet, port_nets
from ucpad.prima import PrimaError, prima_psd
from ucpad.reduce import ReduceError, reduce_net
from ucpad.verify.stage import Net, VerifyError, prima_text

# DM[1] of the GPIO with every capacitor set to 0
DM1_NO_C = re.sub(r"^(C\d+ \S+ \S+) \S+$", r"\1 0",
                  (Path(__file__).resolve().parent / "cases" / "dm1" / "rc.spice").read_text(), flags=re.M)


@pytest.fixture
def no_c(tmp_path):
    path = tmp_path / "dm1.rc.spice"
    path.write_text(DM1_NO_C)
    (net,) = port_nets(read(path, cell="top"), "top", ["DM[1]"])
    return net, str(path)


def names_all(message, path):
    return "top" in message and "DM[1]" in message and path in message


def test_reduce_refuses_a_net_with_no_capacitance(no_c):
    net, path = no_c
    with pytest.raises(ReduceError, match=re.escape("every capacitor of the net is 0")) as err:
        reduce_net(net)
    assert names_all(str(err.value), path)


def test_prima_figure_of_a_zero_c_model_names_cell_net_and_file(no_c):
    net, path = no_c
    G, C = net.matrices()
    pm = prima.diagonalize(prima.reduce(G, C, net.ports, K=1, names=net.nodes))
    with pytest.raises(PrimaError, match="zero matrix") as err:
        prima_psd(pm, net)
    assert names_all(str(err.value), path)


def test_step_proof_prima_model_of_a_zero_c_net_names_cell_net_and_file(no_c):
    net, path = no_c
    G, C = net.matrices()
    with pytest.raises(VerifyError, match="zero matrix") as err:
        prima_text(Net(net=net, drives=[], moments=None, ld_text="", G=G, C=C), 1)
    assert names_all(str(err.value), path)


def test_step_proof_prima_model_of_a_normal_net_is_made_once(no_c):
    net, _ = no_c
    net.cap[:, 2] = 1e-15
    G, C = net.matrices()
    holder = Net(net=net, drives=[], moments=None, ld_text="", G=G, C=C)
    text, q = prima_text(holder, 1)
    assert text.startswith("* PRIMA") and q == 1
    assert prima_text(holder, 1) is holder.prima[1]


def test_island_in_a_port_net_names_the_node_cell_net_and_file():
    net = PortNet(cell="top", name="DM[1]", pins=["DM[1]"],
                  nodes=["DM[1]", "DM[1].n0", "x1", "x2"], ports=[0],
                  res=np.array([[0, 1, 10.0], [2, 3, 10.0]]),
                  cap=np.array([[1, -1, 1e-15], [2, -1, 1e-15]]), source="cut.rc.spice")
    with pytest.raises(ReduceError, match=r"top port net DM\[1\] \(cut.rc.spice\): x1 has no "
                                          r"resistive path to a port"):
        reduce_net(net)
