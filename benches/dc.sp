phalanxpad dc sweep over the input range
.include channel.inc

* sweep past both ends of the input range
* The linear range at a gain of 2 reaches beyond 0.3 and 0.7 V, and an edge that the gain never
* leaves reads as the sweep's end, so the sweep runs 20 mV further each way. The leakage and
* tracking are read over 0.3 to 0.7 V alone.
.dc vel 0.28 0.72 5m

.control
set wr_singlescale
set wr_vecnames
run

* refer the written voltages to the chip ground
let v(pad) = v(pad) - v(vss)
let v(xchip.guard) = v(xchip.guard) - v(vss)
let v(out) = v(out) - v(vss)
wrdata dc.txt v(pad) i(vleak) v(xchip.guard) v(out) i(vref_source)
.endc
