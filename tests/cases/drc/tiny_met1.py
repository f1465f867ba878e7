"""Write a GDS of one cell holding two met1 (68/20) stripes 2 µm long: the first W µm wide, the second S µm to
its right (met1.1 asks a width of 0.14 µm, met1.2 a spacing of 0.14 µm).

Run with a Python that has the klayout module ($PYTHON_EXE):  python tiny_met1.py OUT.gds CELL W_UM S_UM
Read by tests/unit/test_klayout_drc_report.py, which runs the PDK's KLayout DRC deck on it.
"""
import sys

import klayout.db as db

out, cell, width_um, space_um = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
met1 = layout.layer(68, 20)
w, s = round(width_um / layout.dbu), round(space_um / layout.dbu)
top.shapes(met1).insert(db.Box(0, 0, w, 2000))
top.shapes(met1).insert(db.Box(w + s, 0, w + s + 500, 2000))
layout.write(out)
