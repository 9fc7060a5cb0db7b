phalanxpad strings-only noise at the pad
.include electrode.inc
.include ../spice/esd_strings.spice
.include ../spice/esd_wells.spice

* supply through its source resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* the guard held at the electrode's level in place of the buffer
vguard guard 0 dc {vpad}

xelectrode el pad electrode
xstrings pad in guard gpad cpl csl vdd 0 esd_strings
xwells cpl csl 0 esd_wells
cgpad gpad 0 20p
cwire_in in 0 20f

* sparse solver, as in the noise bench
.option sparse

.noise v(pad) vel dec 50 0.5 100 1

.control
alter @vel[acmag]=1
run
setplot noise2
let strings_uvrms = onoise_total * 1e6
print strings_uvrms
.endc
