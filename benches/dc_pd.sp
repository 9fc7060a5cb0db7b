phalanxpad dc sweep with the preamplifier powered down
.include channel.inc

* PD high, after the fixture's own default
.param power_down=1

.dc vel 0.3 0.7 5m

.control
set wr_singlescale
set wr_vecnames
run

* refer the written voltages to the chip ground
let v(pad) = v(pad) - v(vss)
let v(xchip.guard) = v(xchip.guard) - v(vss)
let v(out) = v(out) - v(vss)
wrdata dc_pd.txt v(pad) i(vleak) v(xchip.guard) v(out)
.endc
