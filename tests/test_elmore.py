from __future__ import annotations

import numpy as np
import pytest

from ucpad.elmore import ElmoreError, elmore
from ucpad.mna import moments, stamp

R1, R2, R3 = 10.0, 20.0, 30.0
CA, CB, CC = 1e-15, 2e-15, 3e-15
LB, LC = 5e-15, 7e-15

# tau_b = R1 (CA+CB+CC+LB+LC) + R2 (CB+CC+LB+LC) = 10 * 18 fF + 20 * 17 fF = 520 fs
# tau_c = tau_b + R3 (CC+LC) = 520 fs + 30 * 10 fF = 820 fs
TAU_B, TAU_C = 520e-15, 820e-15


def ladder():
    """d - R1 - a - R2 - b - R3 - c, grounded C at a, b, c; ports d, b, c (a internal)."""
    res = [[0, 1, R1], [1, 2, R2], [2, 3, R3]]
    cap = [[1, -1, CA], [2, -1, CB], [3, -1, CC]]
    G, C = stamp(4, res, cap)
    return moments(G, C, [0, 2, 3], names=["d", "a", "b", "c"])


def test_ladder_against_hand_values():
    m = ladder()
    tau = elmore(m.m0, m.m1, [0], [1, 2], [LB, LC])
    assert tau == pytest.approx([TAU_B, TAU_C], rel=1e-12, abs=0)


def test_ladder_result_follows_far_order():
    m = ladder()
    tau = elmore(m.m0, m.m1, [0], [2, 1], [LC, LB])
    assert tau == pytest.approx([TAU_C, TAU_B], rel=1e-12, abs=0)


def test_scalar_load_applies_to_every_far_port():
    m = ladder()
    # tau_b = 10 * 14 fF + 20 * 13 fF = 400 fs, tau_c = 400 fs + 30 * 7 fF = 610 fs
    tau = elmore(m.m0, m.m1, [0], [1, 2], 4e-15)
    assert tau == pytest.approx([400e-15, 610e-15], rel=1e-12, abs=0)


def test_two_driver_terminals_in_parallel():
    """d1 - R - x and d2 - R - x with C at x: the two arms in parallel give (R/2) C."""
    r, c, load = 100.0, 4e-15, 2e-15
    G, C = stamp(3, [[0, 2, r], [1, 2, r]], [[2, -1, c]])
    m = moments(G, C, [0, 1, 2])
    tau = elmore(m.m0, m.m1, [0, 1], [2], [load])
    assert tau == pytest.approx([300e-15], rel=1e-12, abs=0)   # 50 ohm * 6 fF


@pytest.mark.parametrize("driver, far, loads", [
    ([0, 1], [1, 2], [LB, LC]),      # overlap
    ([0], [1], [LB]),                # port 2 missing
    ([0], [1, 2, 3], [LB, LC, 0]),   # out of range
    ([], [0, 1, 2], 0.0),            # no driver
    ([0, 1, 2], [], []),             # no far port
    ([0], [1, 2], [LB, -LC]),        # negative load
    ([0], [1, 2], [LB, np.nan]),     # NaN load
    ([0], [1, 2], [LB]),             # too few loads
])
def test_bad_ports_or_loads_raise(driver, far, loads):
    m = ladder()
    with pytest.raises(ElmoreError):
        elmore(m.m0, m.m1, driver, far, loads)


def test_far_port_without_resistive_path_raises():
    """Port 2 is held only by capacitance: its row and column of M0 are zero."""
    g = 1.0 / R1
    m0 = np.array([[g, -g, 0.0], [-g, g, 0.0], [0.0, 0.0, 0.0]])
    m1 = np.diag([CA, CB, CC])
    with pytest.raises(ElmoreError, match="far port 2"):
        elmore(m0, m1, [0], [1, 2], 0.0)


def test_floating_pair_of_far_ports_raises():
    """Ports 1 and 2 are tied to each other by 7 ohm but not to the driver."""
    g = 1.0 / 7.0
    m0 = np.array([[0.0, 0.0, 0.0], [0.0, g, -g], [0.0, -g, g]])
    m1 = np.diag([CA, CB, CC])
    with pytest.raises(ElmoreError, match="no resistive path"):
        elmore(m0, m1, [0], [1, 2], 0.0)
