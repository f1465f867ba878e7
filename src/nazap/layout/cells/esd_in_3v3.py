"""Layout of esd_in_3v3 with laygo2: the floorplan of esd_in_1v8 (its generator, nazap.layout.cells.esd_in_1v8,
documents it) with the supply pin named VDD3. The diodes are the same 05v5 junctions (pd2nw_05v5_lvt up,
pw2nd_05v5_nvt down), rated for the 3.3 V swing; sizes come from the schematic netlist.
"""
from __future__ import annotations

from functools import partial

from . import esd_in_1v8 as _dual_diode

BLOCK = "esd_in_3v3"

primitive_specs = _dual_diode.primitive_specs
generate = partial(_dual_diode.generate, block=BLOCK, vdd_pin="VDD3")
