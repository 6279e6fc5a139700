# EXTBlock over rppd bodies

import sys

import klayout.db as db

POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
poly_res = layout.layer(*POLY_RES)
ext_block = layout.layer(*EXT_BLOCK)
margin = round(MARGIN_UM / layout.dbu)

# Cover each resistor body, its marked poly and the poly heads that touch it
count = 0
for cell in layout.each_cell():
    marked = db.Region(cell.shapes(poly_res))
    if marked.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(marked.sized(5))
    for body in (heads + marked).merged().each():
        cell.shapes(ext_block).insert(body.bbox().enlarged(margin, margin))
        count += 1

layout.write(path)
print(f"extblock: {count} EXTBlock box(es) added to {path}")
