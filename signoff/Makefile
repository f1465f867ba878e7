# Sign-off of the laid-out blocks: layout generation (laygo2 + Magic), Magic full DRC, KLayout DRC and LVS,
# netgen LVS (pins and sizes), RC extraction. Products land in ../build/layout and ../build/signoff.
# Each step's Tcl is in tcl/; nazap.signoff parses the counts and exits non-zero on any error.
PY ?= ../build/venv/bin/python
LAYOUT_BLOCKS ?= esd_clamp_1v8

.PHONY: all $(LAYOUT_BLOCKS)

all: $(LAYOUT_BLOCKS)

$(LAYOUT_BLOCKS):
	cd .. && $(PY) -m nazap.signoff $@
