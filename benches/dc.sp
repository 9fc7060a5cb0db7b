phalanxpad dc sweep over the input range
.include channel.inc

.dc vel 0.3 0.7 5m

.control
set wr_singlescale
set wr_vecnames
run
wrdata dc.txt v(pad) i(vleak) v(xchip.guard) v(out)
.endc
