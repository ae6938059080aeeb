"""Add EXTBlock (111/0) over each polysilicon resistor of a GDS that Magic wrote, in place.

Magic writes rppd and rhigh without that layer, and the kit's decks find no resistor where it is missing.
It is drawn as the kit's PCells draw it, over the resistor's SalBlock.
"""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salblock, resistor, extblock = (layout.layer(number, 0) for number in (28, 128, 111))
for cell in layout.each_cell():
    body = db.Region(cell.shapes(resistor))
    if body.is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)).interacting(body))
layout.write(path)
