phalanxpad closed-loop response and supply rejection
.include channel.inc

.ac dec 40 10 100meg

.control
set num_threads=1

* fail on an operating point that only ngspice's transient fallback finds
* The fallback returns the state 10 us after start-up, far from the settled electrode and pad.
optran 1 1 1 0 10u 0

* drive the electrode alone over frequency
alter @vel[acmag]=1
run
let gain_db = db(v(out, vss))
meas ac gain_10hz_db find gain_db at=10
let gain_10hz = 10 ^ (gain_10hz_db / 20)
print gain_10hz

* take the -3 dB point against the 10 Hz gain
let drop_db = gain_db - gain_10hz_db
meas ac bw_hz when drop_db=-3 fall=1
let bw_khz = bw_hz / 1000
print bw_khz

* compare the electrode's and the supply's gain to OUT at 50 Hz
ac lin 1 50 50
alter @vel[acmag]=0
alter @vsupply[acmag]=1
ac lin 1 50 50
let electrode_gain = mag(ac2.v(out) - ac2.v(vss))
let supply_gain = mag(ac3.v(out) - ac3.v(vss))
let psrr_db = db(electrode_gain / supply_gain)
print psrr_db
.endc
