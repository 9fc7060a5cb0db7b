* channel leaf blocks
.include ../spice/esd_strings.spice
.include ../spice/guard_ota.spice
.include ../spice/preamp_ota.spice
.include ../spice/preamp_feedback.spice
.include ../spice/bias.spice
.include ../spice/rail_clamp.spice
