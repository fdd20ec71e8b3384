"""Bias of the input pad's well junctions

Each bypass switch of the pad sits in an isolated p-well (pw_p, pw_n) over a deep n-well that takes
the load coils' filtered supply vdl; the deep n-well sits in the substrate at vss (0 V). Three
junctions can conduct, and for each the worst over a run is:

    well_sd_fwd_v  = max over t and both halves of v(pw) - min(v(pi), v(po)): the forward bias of a
                     bypass terminal's junction to its p-well (conducts from some 0.5 V)
    well_pw_rev_v  = min over t and both halves of v(vdl) - v(pw): the reverse bias of a p-well to
                     the deep n-well (below 0 V it conducts)
    well_dnw_rev_v = min over t of v(vdl): the reverse bias of the deep n-well to the substrate

Vectors read: v(xdut.xmacro.pi_p), v(xdut.xmacro.pi_n), v(xdut.xmacro.po_p), v(xdut.xmacro.po_n), v(xdut.pw_p), v(xdut.pw_n),
v(xdut.vdl) (V), from a compress level file or the wake run's wells.txt.
"""

import numpy as np

from wrdata import MeasError

TERMINALS = ["v(xdut.xmacro.pi_p)", "v(xdut.xmacro.pi_n)", "v(xdut.xmacro.po_p)", "v(xdut.xmacro.po_n)"]
WELLS = ["v(xdut.pw_p)", "v(xdut.pw_n)", "v(xdut.vdl)"]
VECTORS = TERMINALS + WELLS
WAKE_FILE = "wells.txt"


def junction_bias(vec, name="wells", tag=""):
    """{well_sd_fwd_v, well_pw_rev_v, well_dnw_rev_v} (V) from {vector name: values}.

    tag goes before the unit of each name (tag "lg": well_sd_fwd_lg_v).
    """
    missing = [v for v in VECTORS if v not in vec]
    if missing:
        raise MeasError(f"{name}: no {', '.join(missing)}")
    if any(not np.all(np.isfinite(vec[v])) for v in VECTORS):
        raise MeasError(f"{name}: a well or terminal voltage is not finite")
    vdl = np.asarray(vec["v(xdut.vdl)"], dtype=float)
    forward, reverse = [], []
    for half in "pn":
        well = np.asarray(vec[f"v(xdut.pw_{half})"], dtype=float)
        lower = np.minimum(vec[f"v(xdut.xmacro.pi_{half})"], vec[f"v(xdut.xmacro.po_{half})"])
        forward.append(float(np.max(well - lower)))
        reverse.append(float(np.min(vdl - well)))
    unit = f"_{tag}_v" if tag else "_v"
    return {f"well_sd_fwd{unit}": max(forward), f"well_pw_rev{unit}": min(reverse),
            f"well_dnw_rev{unit}": float(np.min(vdl))}
