phalanxpad input-referred noise
.include channel.inc

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

.noise v(out,vss) vel dec 50 0.5 100 1

.control
* drive the electrode source for .noise alone, so that no other bench sees an AC input
alter @vel[acmag]=1
run
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
.endc
