phalanxpad array input-referred noise of tile 2
.include array_fixture.inc

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse

.noise v(out2, vss) vel2 dec 50 0.5 100 1

.control
set num_threads=1

* drive electrode 2 for .noise alone, so that no other bench sees an AC input
alter @vel2[acmag]=1
run

setplot noise2
let array_noise_uvrms = inoise_total * 1e6
print array_noise_uvrms
.endc
