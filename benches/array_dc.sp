phalanxpad array dc sweeps over the input range
.include array_fixture.inc

* gmin stepping at every sweep point
* The sign-off runs ngspice in its HSPICE-compatible mode, in which .dc solves every point as a
* new operating point, and at a gmin of 1e-18 most points end in gmin stepping anyway. Going
* straight to gmin stepping in factors of 100 halved the sweep together in runs at tt of the
* deck that signoff sim wrote (2026-12-23). KLU would halve it again, but at ss_cold and 85 C it
* failed a point of the sweep alone that the sparse solver converges. The sparse solver left up
* to 0.14 mV of tracking error between tiles that sit symmetrically on the rails and the VREF
* star (fs_hot, signoff sim of this bench at every corner, 2026-12-23), which is the bench's
* resolution on tracking.
.option noopiter gminfactor=100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set columns = ( v(vss) v(pad1) v(pad2) v(pad3) v(pad4) i(vleak1) i(vleak2) i(vleak3) i(vleak4) )
set columns = ( $columns v(xarray.xtile1.guard) v(xarray.xtile2.guard) v(xarray.xtile3.guard) v(xarray.xtile4.guard) )
set columns = ( $columns v(out1) v(out2) v(out3) v(out4) v(el2) v(el3) v(el4) )

* sweep all four electrodes together
alter @efollow2[gain] = 1
alter @efollow3[gain] = 1
alter @efollow4[gain] = 1
alter vel2 dc = 0
alter vel3 dc = 0
alter vel4 dc = 0
dc vel1 0.3 0.7 10m
wrdata array_dc_together.txt $columns

* sweep electrode 1 alone, neighbours at the bottom of the range
* Steps of 100 mV keep the bench inside its time. A fixed tile moves only through VREF, which
* follows tile 1's output monotonically, so its largest change lies between the sweep's ends.
* The pads of tiles 2 to 4 solve up to 0.4 V from node 0 here, and their current read up to
* 6 fA off at 27 C and 4 fA off at 85 C (tt) against runs with node 0 at electrode 2 (ngspice on
* the deck that signoff sim wrote, 2026-12-23). The rows read leakage at 85 C only.
alter @efollow2[gain] = 0
alter @efollow3[gain] = 0
alter @efollow4[gain] = 0
alter vel2 dc = 0.3
alter vel3 dc = 0.3
alter vel4 dc = 0.3
dc vel1 0.3 0.7 100m
wrdata array_dc_low.txt $columns

* neighbours at the top of the range
alter vel2 dc = 0.7
alter vel3 dc = 0.7
alter vel4 dc = 0.7
dc vel1 0.3 0.7 100m
wrdata array_dc_high.txt $columns

* neighbours at mid-range
alter vel2 dc = 0.5
alter vel3 dc = 0.5
alter vel4 dc = 0.5
dc vel1 0.3 0.7 100m
wrdata array_dc_mid.txt $columns
.endc
