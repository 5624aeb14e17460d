import argparse

import klayout.db as db

# A 20 x 10 um block holding a 5 x 4 um MIM cell and two 2 x 3 um HBT cells
parser = argparse.ArgumentParser()
parser.add_argument("output")
parser.add_argument("--without", choices=["boundary", "mim", "hbt"])
parser.add_argument("--overlap", action="store_true")
arguments = parser.parse_args()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("og_bsdrv_n")
if arguments.without != "boundary":
    top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 20, 10))

mim = layout.create_cell("ogbus_cap_cmim_4000_3000")
mim.shapes(layout.layer(36, 0)).insert(db.DBox(0.5, 0.5, 4.5, 3.5))
mim.shapes(layout.layer(67, 0)).insert(db.DBox(0, 0, 5, 4))
hbt = layout.create_cell("ogbus_npn13G2_1")
hbt.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 3))

if arguments.without != "mim":
    top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(1, 1))))
if arguments.without != "hbt":
    first = 4 if arguments.overlap else 12
    top.insert(db.DCellInstArray(hbt.cell_index(), db.DTrans(db.DVector(first, 2))))
    top.insert(db.DCellInstArray(hbt.cell_index(), db.DTrans(db.DVector(15, 2))))

layout.write(arguments.output)
