# ==============================================================================
# extblock.py                   EXTBlock over the rppd resistors of a GDS
# ==============================================================================
# klayout -zz -rd gds=build/layout/ota.gds -r layout/extblock.py
# Magic's generator writes rppd without EXTBlock (111/0), which the kit's
# rules need to see a resistor. Each resistor's poly is covered with 0.18 um
# to spare, the kit's enclosure. make runs this only on cells with a resistor,
# so a GDS with none fails.

import pya

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18


def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    body = layout.find_layer(*POLYRES)
    if body is None:
        return 0
    poly = layout.find_layer(*POLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        resistors = pya.Region(cell.shapes(body))
        if resistors.is_empty():
            continue
        heads = pya.Region(cell.shapes(poly)) if poly is not None else pya.Region()
        for piece in (resistors + heads.interacting(resistors)).merged().each():
            cell.shapes(block).insert(piece.bbox().enlarged(grow, grow))
            count += 1
    if count:
        layout.write(path)
    return count


if add_extblock(gds) == 0:  # noqa: F821 (set by klayout -rd)
    raise SystemExit(f"no rppd resistor in {gds}")  # noqa: F821
