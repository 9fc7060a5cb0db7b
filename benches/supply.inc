* supply and reference
.include blocks.inc
.include ../spice/guard_buffer.spice
.include ../spice/preamp.spice
.include ../spice/phalanxpad.spice

* supply through its source resistance
vsupply supply vss dc {vdd}
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source vss dc 0.5
rref ref_source vref 100
