phalanxpad against the plain double-diode pad
.include channel.inc
.include ../spice/plain_pad.spice

* plain pad on its own electrode, swept by the same source
xelectrode_plain 0 eln_plain electrode
vleak_plain eln_plain pad_plain dc 0
xplain pad_plain in_plain vdd vss plain_pad
cw_in_plain in_plain vss 20f

.dc vel 0.3 0.7 5m

.control
set wr_singlescale
set wr_vecnames
run

* refer the written voltage to the chip ground
let v(pad) = v(pad) - v(vss)
wrdata compare.txt v(pad) i(vleak_plain) i(vleak)
.endc
