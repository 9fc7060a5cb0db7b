phalanxpad drawn strings with their centres forced about the pad
.include electrode.inc
.include ../spice/esd_strings.spice
.include ../spice/esd_wells.spice

* supply through its source resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* electrode and the pad's leakage ammeter
xelectrode el eln electrode
vleak eln pad dc 0

xstrings pad in guard gpad cpl csl vdd 0 esd_strings
xwells cpl csl 0 esd_wells
cwire_in in 0 20f
cgpad gpad 0 20p

* guard forced off the pad by the tracking limit
* The follower senses PAD without loading it, so the offset holds at the pad itself and not
* at the electrode source, which sits I x 1 Gohm away.
efollow follow 0 pad 0 1
voffset guard follow dc 10m

.dc vel 0.3 0.7 5m voffset 10m -10m -20m

.control
set wr_singlescale
set wr_vecnames
run
wrdata strings.txt i(vleak)
.endc
