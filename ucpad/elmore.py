from __future__ import annotations

import numpy as np
import scipy.linalg as sla
import scipy.sparse.csgraph as csg
from .errors import UcpadError
from .mna import NonFiniteError


class ElmoreError(UcpadError, ValueError):
    """Port lists, loads or moments from which no Elmore delay can be formed."""


def elmore(m0, m1, driver, far, loads) -> np.ndarray:
    """Elmore delay in seconds of each far port, in the order of ``far``.

    The driver's terminals are tied to one ideal step source and each far port carries
    its load capacitor to ground (one value a far port, or a scalar for all).
    """
    m0 = np.asarray(m0, dtype=float)
    m1 = np.asarray(m1, dtype=float)
    n = m0.shape[0]
    if m0.shape != (n, n) or m1.shape != (n, n):
        raise ElmoreError(f"m0 {m0.shape} and m1 {m1.shape} must be square and alike")

    # port lists
    driver = [int(p) for p in driver]
    far = [int(p) for p in far]
    if not driver:
        raise ElmoreError("no driver terminal given")
    if not far:
        raise ElmoreError("no far port given")
    ports = driver + far
    outside = [p for p in ports if not 0 <= p < n]
    if outside:
        raise ElmoreError(f"port {outside[0]} is out of range for {n} ports")
    if len(set(ports)) != len(ports):
        twice = sorted({p for p in ports if ports.count(p) > 1})
        raise ElmoreError(f"port {twice[0]} is listed more than once")
    missing = sorted(set(range(n)) - set(ports))
    if missing:
        raise ElmoreError(f"port {missing[0]} is neither a driver terminal nor a far port")

    # loads
    loads = np.asarray(loads, dtype=float)
    if loads.ndim == 0:
        loads = np.full(len(far), float(loads))
    if loads.shape != (len(far),):
        raise ElmoreError(f"{loads.size} loads given for {len(far)} far ports")
    bad = ~(np.isfinite(loads) & (loads >= 0))
    if np.any(bad):
        k = int(np.argmax(bad))
        raise ElmoreError(f"load {loads[k]!r} of far port {far[k]} is not a finite, "
                          "non-negative capacitance")

    # far ports against the driver
    g_ff = m0[np.ix_(far, far)]
    if not np.all(np.isfinite(g_ff)):
        raise ElmoreError("M0 of the far ports holds a NaN or an infinity")

    # Round-off can leave a small positive Cholesky pivot for far ports that are tied to
    # each other but not to the driver, so such groups are found on the graph of M0.
    _, group = csg.connected_components(np.abs(m0) > 0, directed=False)
    reached = set(group[driver])
    cut = [p for p in far if group[p] not in reached]
    if cut:
        raise ElmoreError(f"far port {cut[0]} has no resistive path to the driver")

    # first moment of the transfer
    charge = (m1[np.ix_(far, far)].sum(axis=1) + loads
              + m1[np.ix_(far, driver)].sum(axis=1))
    if not np.all(np.isfinite(charge)):
        raise ElmoreError("M1 holds a NaN or an infinity")
    try:
        factor = sla.cho_factor(g_ff)
    except sla.LinAlgError as exc:
        raise ElmoreError(f"M0 of the far ports is not positive definite: {exc}") from exc
    tau = sla.cho_solve(factor, charge)
    if not np.all(np.isfinite(tau)):
        k = int(np.argmax(~np.isfinite(tau)))
        raise NonFiniteError(f"Elmore delay of far port {far[k]} is not finite")
    return tau
