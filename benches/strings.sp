phalanxpad drawn strings with their centres forced about the pad
.include electrode_model.inc
.include ../spice/esd_strings.spice
.include ../spice/esd_wells.spice

* electrode source at node 0, chip ground vel below it
* Node 0 sits at the electrode so that the pad solves near 0 V, as in the channel fixture.
vel 0 vss dc {vpad}

* supply through its source resistance
vsupply supply vss dc {vdd}
rsupply supply vdd 1

* electrode and the pad's leakage ammeter
xelectrode 0 eln electrode
vleak eln pad dc 0

xstrings pad in guard gpad cpl csl vdd vss esd_strings
xwells cpl csl vss esd_wells
cwire_in in vss 20f
cgpad gpad vss 20p

* guard forced off the pad by the tracking limit
* The follower senses PAD without loading it, so the offset holds at the pad itself and not
* at the electrode source, which sits I x 1 Gohm away.
efollow follow vss pad vss 1
voffset guard follow dc 10m

.dc vel 0.3 0.7 5m voffset 10m -10m -20m

.control
set wr_singlescale
set wr_vecnames
run
wrdata strings.txt i(vleak)
.endc
