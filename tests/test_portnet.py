from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from ucpad.netlist import read
from ucpad.portnet import PortNetError, port_nets

# PAD and PAD_A_NOESD_H are two labels of one resistor-connected net (as in the GPIO);
# IN is a second signal net. a_1# is an internal (C-only) net, VSSD a supply.
FLAT = """\
* tiny flat netlist
.subckt top PAD PAD_A_NOESD_H IN VSSD
X0 PAD.t2 a_1# VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 IN.t1 a_1# VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 PAD_A_NOESD_H PAD.b0 VSSD sky130_fd_pr__res_generic_po w=1 l=2
R0 PAD PAD.n1 10
R1 PAD.n1 PAD_A_NOESD_H 20
R2 PAD.n1 PAD.t2 5
R3 PAD.n1 PAD.b0 8
R4 IN IN.n1 30
R5 IN.n1 IN.t1 40
C0 PAD.n1 a_1# 1f
C1 IN.n1 VSSD 2f
C2 PAD.n1 IN.n1 3f
C3 PAD PAD.t2 4f
C4 a_1# IN.t1 5f
C5 PAD.b0 VSSD 6f
.ends
"""


@pytest.fixture
def flat(tmp_path):
    path = tmp_path / "top.rc.spice"
    path.write_text(FLAT)
    return read(path, cell="top")


def by_name(nets):
    return {n.name: n for n in nets}


def test_nets_and_names_first_pin_names_a_net_of_two_pins(flat):
    nets = port_nets(flat, "top", ["PAD", "IN", "PAD_A_NOESD_H"])
    assert [n.name for n in nets] == ["PAD", "IN"]
    pad = nets[0]
    assert pad.pins == ["PAD", "PAD_A_NOESD_H"]
    assert set(pad.nodes) == {"PAD", "PAD.n1", "PAD_A_NOESD_H", "PAD.t2", "PAD.b0"}
    assert set(nets[1].nodes) == {"IN", "IN.n1", "IN.t1"}
    assert sorted(pad.res_names) == ["R0", "R1", "R2", "R3"]
    assert sorted(nets[1].res_names) == ["R4", "R5"]


def test_other_pin_order_names_the_net_by_the_other_label(flat):
    nets = port_nets(flat, "top", ["IN", "PAD_A_NOESD_H", "PAD"])
    assert [n.name for n in nets] == ["IN", "PAD_A_NOESD_H"]
    assert nets[1].pins == ["PAD_A_NOESD_H", "PAD"]


def test_terminal_order_pins_first_then_device_nodes_sorted(flat):
    """X0 touches PAD.t2 before X2 touches PAD.b0 in the file; the order is by name.
    X2 also touches the pin PAD_A_NOESD_H, which is not listed twice."""
    pad, inn = port_nets(flat, "top", ["PAD", "IN", "PAD_A_NOESD_H"])
    assert pad.port_nodes == ["PAD", "PAD_A_NOESD_H", "PAD.b0", "PAD.t2"]
    assert pad.n_terminals == 4
    assert inn.port_nodes == ["IN", "IN.t1"]


def rows(net):
    """{capacitor name: (end a, end b or None when grounded, C, off-net name or None)}."""
    out, k = {}, 0
    for name, (a, b, c) in zip(net.cap_names, net.cap):
        if b < 0:
            out[name] = (net.nodes[int(a)], None, c, net.off_net[k])
            k += 1
        else:
            out[name] = (net.nodes[int(a)], net.nodes[int(b)], c, None)
    assert k == len(net.off_net)
    return out


def test_grounded_and_floating_rows_of_cap_and_off_net_names(flat):
    nets = by_name(port_nets(flat, "top", ["PAD", "IN", "PAD_A_NOESD_H"]))
    pad, inn = rows(nets["PAD"]), rows(nets["IN"])
    assert pad == {
        "C0": ("PAD.n1", None, pytest.approx(1e-15, rel=1e-9, abs=0), "a_1#"),      # to an internal net
        "C2": ("PAD.n1", None, pytest.approx(3e-15, rel=1e-9, abs=0), "IN.n1"),     # to the other port net
        "C3": ("PAD", "PAD.t2", pytest.approx(4e-15, rel=1e-9, abs=0), None),       # both ends on the net
        "C5": ("PAD.b0", None, pytest.approx(6e-15, rel=1e-9, abs=0), "VSSD"),      # to a supply
    }
    assert inn == {
        "C1": ("IN.n1", None, pytest.approx(2e-15, rel=1e-9, abs=0), "VSSD"),
        "C2": ("IN.n1", None, pytest.approx(3e-15, rel=1e-9, abs=0), "PAD.n1"),     # grounded on both sides
        "C4": ("IN.t1", None, pytest.approx(5e-15, rel=1e-9, abs=0), "a_1#"),       # other end first in line
    }


def grounded_total(net):
    """Hand check of Ctot: the net's capacitors with one end off the net, each once. A
    capacitor with both ends on the net adds nothing to the grounded total."""
    return float(net.cap[net.cap[:, 1] < 0, 2].sum())


def test_ctot_equals_the_sum_of_the_grounded_capacitors(flat):
    nets = by_name(port_nets(flat, "top", ["PAD", "IN", "PAD_A_NOESD_H"]))
    assert grounded_total(nets["PAD"]) == pytest.approx(10e-15, rel=1e-12, abs=0)   # C0 + C2 + C5
    assert grounded_total(nets["IN"]) == pytest.approx(10e-15, rel=1e-12, abs=0)    # C1 + C2 + C4
    for net in nets.values():
        m = net.moments()
        assert m.ctot == pytest.approx(grounded_total(net), rel=1e-12, abs=0)
        off = m.m0 - np.diag(np.diag(m.m0))
        assert np.array_equal(np.diag(m.m0), -off.sum(axis=1))     # cleaned M0


def test_signal_pin_missing_from_the_netlist_names_it_and_the_file(flat):
    with pytest.raises(PortNetError) as info:
        port_nets(flat, "top", ["PAD", "OUT", "IN"])
    assert "OUT" in str(info.value) and flat.path in str(info.value)


def test_each_port_net_of_the_tiny_netlist_reduces(flat):
    """The chain portnet -> reduce.reduce_net on both nets (neither needs a clamp):
    a report row with the net's terminals and its grounded total."""
    from ucpad.reduce import model_name, reduce_net
    for net in port_nets(flat, "top", ["PAD", "IN", "PAD_A_NOESD_H"]):
        out = reduce_net(net)
        assert out["name"] == model_name("top", net.name)
        assert out["row"]["terminals"] == net.n_terminals
        assert out["row"]["ctot_ff"] == pytest.approx(grounded_total(net) * 1e15, rel=1e-12)
        assert out["row"]["clamped"] is False


# CUT-OFF NODES

# DM[1] as Magic extracts it: two gate terminals (t0, t1) joined to the pin through n0.
# Without R0, DM[1].t1 and the gate of X319 form a component of their own.
DM1 = (Path(__file__).resolve().parent / "cases" / "dm1" / "rc.spice").read_text()


def dm1(tmp_path, drop=()):
    path = tmp_path / "dm1.rc.spice"
    path.write_text("".join(line + "\n" for line in DM1.splitlines()
                            if line.split()[0] not in drop))
    return read(path, cell="top"), path


def test_whole_net_keeps_both_gate_terminals(tmp_path):
    nl, _ = dm1(tmp_path)
    (net,) = port_nets(nl, "top", ["DM[1]"])
    assert net.port_nodes == ["DM[1]", "DM[1].t0", "DM[1].t1"]


def test_gate_terminal_cut_off_from_its_pin_fails_naming_node_device_and_file(tmp_path):
    nl, path = dm1(tmp_path, drop=("R0",))
    with pytest.raises(PortNetError) as err:
        port_nets(nl, "top", ["DM[1]"])
    message = str(err.value)
    for part in ("top", str(path), "DM[1].t1", "X319", "pin DM[1]"):
        assert part in message


def test_cut_off_node_without_a_device_fails_too(tmp_path):
    nl, _ = dm1(tmp_path, drop=("R0", "R1", "X319", "X1383"))
    with pytest.raises(PortNetError, match=r"(?s)DM\[1\]\.t\d.*touching no device.*2 nodes"):
        port_nets(nl, "top", ["DM[1]"])


def test_no_signal_pin_fails(flat):
    with pytest.raises(PortNetError, match="no signal pin"):
        port_nets(flat, "top", [])


def test_supply_joined_to_a_signal_net_fails_naming_pin_net_and_resistor(tmp_path):
    path = tmp_path / "top.rc.spice"
    path.write_text(FLAT.replace(".ends", "R9 IN.n1 VSSD 1\n.ends"))
    with pytest.raises(PortNetError) as info:
        port_nets(read(path, cell="top"), "top", ["PAD", "PAD_A_NOESD_H", "IN"])
    msg = str(info.value)
    assert "pin VSSD" in msg and "port net IN" in msg and "resistor R9, line 18" in msg
    assert str(path) in msg


def test_supply_beside_the_signal_nets_is_no_port_net(flat):
    nets = port_nets(flat, "top", ["PAD", "PAD_A_NOESD_H", "IN"])
    assert all("VSSD" not in net.nodes for net in nets)


@pytest.mark.parametrize("ground", ["0", "GND"])
def test_ground_node_joined_to_a_signal_net_fails_naming_it(tmp_path, ground):
    path = tmp_path / "top.rc.spice"
    path.write_text(FLAT.replace(".ends", f"R9 IN.n1 {ground} 1\n.ends"))
    with pytest.raises(PortNetError, match=rf"ground node {ground}, .* port net IN \(resistor R9"):
        port_nets(read(path, cell="top"), "top", ["PAD", "PAD_A_NOESD_H", "IN"])
