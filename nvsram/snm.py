# ============================================================================
# snm.py : static noise margin from the butterfly curves
# ============================================================================
# Method of Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS
# SRAM cells" (IEEE JSSC, 1987), section II: rotate the (qb, q) plane by 45
# degrees, so that the diagonal of the largest square in a lobe runs along
# one axis. The side is the largest distance between the curves along that
# axis, divided by sqrt(2).
import sys
from pathlib import Path

import numpy as np

from nvsram import MeasureError, environment, read_table, report

ROOT2 = np.sqrt(2.0)


# ----------------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------------
def read_curve(path):
    table = read_table(path)
    if len(table.names) != 2:
        raise MeasureError(f"{path} has {len(table.names)} columns, not 2")
    return table.scale, table[table.names[1]]


def rotate(qb, q, path):
    """Curve as w(u), u across the diagonal and w along it."""
    u = (q - qb) / ROOT2
    w = (q + qb) / ROOT2
    step = np.diff(u)
    if not (np.all(step < 0) or np.all(step > 0)):
        raise MeasureError(f"{path} is not a falling transfer curve")
    order = np.argsort(u)
    return u[order], w[order]


# ----------------------------------------------------------------------------
# lobes
# ----------------------------------------------------------------------------
def lobes(left, right):
    """Sides of the largest squares (q high, q low) between curve L = (qb, q_out)
    and curve R = (qb_out, q). Zero for both when the curves have no
    metastable crossing, which means the cell holds one state only."""
    u_left, w_left = left
    u_right, w_right = right
    low_end = max(u_left[0], u_right[0])
    high_end = min(u_left[-1], u_right[-1])
    if not low_end < high_end:
        raise MeasureError("the two transfer curves do not overlap")

    # Both curves are piecewise linear in u, so the largest distance lies on
    # a breakpoint of one of them.
    u = np.union1d(u_left, u_right)
    u = np.union1d(u[(u > low_end) & (u < high_end)], [low_end, high_end])
    distance = np.interp(u, u_left, w_left) - np.interp(u, u_right, w_right)

    # The q-high lobe has L beyond R along the diagonal (distance > 0), at
    # larger u than the q-low lobe. Between them the distance rises through
    # zero at the metastable point. Where noise gives several such crossings,
    # the one that leaves the larger smaller lobe is taken.
    signs = np.sign(distance)
    nonzero = np.flatnonzero(signs)
    best = (0.0, 0.0)
    for below, above in zip(nonzero[:-1], nonzero[1:]):
        if signs[below] < 0 < signs[above]:
            high = np.max(distance[above:])
            low = np.max(-distance[:below + 1])
            if min(high, low) > min(best):
                best = (high, low)
    return best[0] / ROOT2, best[1] / ROOT2


def measure(directory):
    left_path = directory / "vtc_left.txt"
    right_path = directory / "vtc_right.txt"
    qb_forced, q_out = read_curve(left_path)
    q_forced, qb_out = read_curve(right_path)
    high, low = lobes(rotate(qb_forced, q_out, left_path),
                      rotate(qb_out, q_forced, right_path))
    return [
        ("snm_mv",      min(high, low) * 1e3),
        ("snm_high_mv", high * 1e3),
        ("snm_low_mv",  low * 1e3),
    ]


def main():
    return report("nvsram.snm", lambda: measure(Path(environment("SIGNOFF_DIR"))))


if __name__ == "__main__":
    sys.exit(main())
