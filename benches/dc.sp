phalanxpad dc sweep over the input range
.include channel.inc

.dc vel 0.3 0.7 5m

.control
set wr_singlescale
set wr_vecnames
run

* refer the written voltages to the chip ground
let v(pad) = v(pad) - v(vss)
let v(xchip.guard) = v(xchip.guard) - v(vss)
let v(out) = v(out) - v(vss)
wrdata dc.txt v(pad) i(vleak) v(xchip.guard) v(out)
.endc
