# ==============================================================================
# latchup.py                    Substrate-tie distance of the drawn layouts
# ==============================================================================
# python3 layout/latchup.py build/layout/ota.gds ...
# The kit's LU.b allows 20 um from any part of N+Activ outside NWell to a
# substrate tie. Its deck flags only a diffusion that no part of comes that
# near, so a long or wide one can pass with its far end out of reach. Here
# every part is measured: the ties are grown by an inscribed 64-gon of 20 um,
# which errs 25 nm on the strict side, and any diffusion left uncovered fails.

import math
import sys

import klayout.db as db

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
REACH  = 20.0
SIDES  = 64


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def uncovered(path):
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{path}: not one top cell")
    cell = layout.top_cell()
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    ties = (activ & psd) - nwell
    diffusion = activ - psd - nwell

    left = diffusion - grown(ties, REACH / layout.dbu)
    far = farthest(diffusion, ties)
    if far is not None:
        far *= layout.dbu
    return diffusion.count(), ties.count(), [p.bbox().to_dtype(layout.dbu) for p in left.each()], far


def grown(ties, radius):
    if ties.is_empty():
        return db.Region()
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    return ties.minkowski_sum(disk)


def farthest(diffusion, ties, step=10):
    """Smallest growth of the ties, to step database units, that covers
    every diffusion; None where there is no tie."""
    if diffusion.is_empty():
        return 0
    if ties.is_empty():
        return None
    low, high = 0, 1000
    while not (diffusion - grown(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if (diffusion - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(paths):
    if not paths:
        print("latchup: no layout given")
        return 2
    status = 0
    for path in paths:
        try:
            count, ties, left, far = uncovered(path)
        except Exception as error:
            print(f"latchup: {path}: {error}")
            status = 2
            continue
        reach = "no tie" if far is None else f"farthest part {far:.2f} um"
        print(f"{path}: {count} N+Activ shapes, {ties} substrate ties, {reach}, "
              f"parts beyond {REACH:g} um: {len(left)}")
        for box in left:
            print(f"  LU.b {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        if left and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
