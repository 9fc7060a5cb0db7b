* channel levels above the leaves
.include ../spice/esd_wells.spice
.include ../spice/guard_buffer.spice
.include ../spice/preamp.spice
.include ../spice/phalanxpad.spice
