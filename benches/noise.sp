phalanxpad input-referred noise
.include channel.inc

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

.noise v(out,vss) vel dec 50 0.5 100 1

.control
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
