phalanxpad input-referred noise
.include channel.inc

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

.noise v(out,vss) vel dec 50 0.5 100 1

.control
* fail on an operating point that only ngspice's transient fallback finds
* The fallback returns the state 10 us after start-up, far from the settled electrode and pad.
optran 1 1 1 0 10u 0

* drive the electrode source for .noise alone, so that no other bench sees an AC input
alter @vel[acmag]=1
run

* write the spectra, input-referred and at the output
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum

setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
