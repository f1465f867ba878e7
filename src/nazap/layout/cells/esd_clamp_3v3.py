"""Layout of esd_clamp_3v3 with laygo2: the floorplan of esd_clamp_1v8 (its generator, nazap.layout.cells.
esd_clamp_1v8, documents it) on the thick-oxide g5v0d10v5 devices, with the supply pin named VDD3.

Magic's generators draw the g5v0d10v5 primitives in its mv* layers (mvndiff, mvpsubdiff, ...; hvi in GDS),
read back by nazap.layout.primitives; the 5 V diffusion, well and hvi rules are checked by Magic's full DRC
and KLayout's deck like every other rule. Device sizes come from the schematic netlist.
"""
from __future__ import annotations

from functools import partial

from . import esd_clamp_1v8 as _rc_clamp

BLOCK = "esd_clamp_3v3"
PLAN = _rc_clamp.ClampPlan(block=BLOCK, vdd_pin="VDD3", cols=2)

primitive_specs = partial(_rc_clamp.primitive_specs, plan=PLAN)
generate = partial(_rc_clamp.generate, plan=PLAN)
