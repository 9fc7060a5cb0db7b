phalanxpad array with tile 1 waking from power-down
.include electrode_model.inc
.include blocks.inc
.include levels.inc
.include ../spice/phalanxpad_array.spice

* tile rails at a thousandth of their estimate, as in the array's fixture
.param rail_scale=1e-3

* supply through its source resistance
* Ground is the chip's VSS. No pad current is read here, and the figures are output levels
* against the chip's ground, so the dc bench's reason to put node 0 at an electrode is absent.
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source 0 dc 0.5
rref ref_source vref 100

* electrode 1 off the reference, the others on it
vel1 el1 0 dc 0.55
vel2 el2 0 dc 0.5
vel3 el3 0 dc 0.5
vel4 el4 0 dc 0.5
xelectrode1 el1 pad1 electrode
xelectrode2 el2 pad2 electrode
xelectrode3 el3 pad3 electrode
xelectrode4 el4 pad4 electrode

* guard pad traces and preamp loads
cgpad1 gpad1 0 20p
cgpad2 gpad2 0 20p
cgpad3 gpad3 0 20p
cgpad4 gpad4 0 20p
cout1 out1 0 10p
cout2 out2 0 10p
cout3 out3 0 10p
cout4 out4 0 10p

* gain 10, tiles 2 to 4 running
rg0 g0 0 1k
rg1 g1 0 1k
rpd2 pd2 0 1k
rpd3 pd3 0 1k
rpd4 pd4 0 1k

* tile 1 powered down, then woken by a 1 ns falling edge
* Tile 1's output settles within 10 mV in 12 to 19 us and the neighbours within 0.5 uV in 21 to
* 34 us over the four corners (signoff sim of this bench with a 1 ms settle, 2026-12-24), so
* 200 us after the edge leaves the second half of the run for the settling checks below.
.param wake=20u settle=200u
.csparam wake={wake}
.csparam stop={wake + settle}
vpd1 pd1_source 0 pwl(0 {vdd} {wake} {vdd} {wake + 1n} 0)
rpd1 pd1_source pd1 1k

xarray pad1 pad2 pad3 pad4 gpad1 gpad2 gpad3 gpad4 vref out1 out2 out3 out4 g0 g1 pd1 pd2 pd3 pd4 vdd 0 phalanxpad_array

* start from the operating point with tile 1 powered down
.tran 1u {wake + settle}

.control
set num_threads=1
save v(out1) v(out2) v(out3) v(out4) v(vref)
save v(xarray.xtile1.xbias.vn) v(xarray.xtile2.xbias.vn) v(xarray.xtile3.xbias.vn) v(xarray.xtile4.xbias.vn)
run

* stop unless every bias core starts in its running state
* A failed operating point silently becomes a transient one, which can leave a core off. Each
* check is written so that a vector that is missing takes the failing branch.
foreach tile 1 2 3 4
  let core_start = v(xarray.xtile{$tile}.xbias.vn)[0]
  echo "tile $tile bias core VN at the start: $&core_start V"
  if core_start > 0.3
  else
    echo "error: the bias core of tile $tile is off at the start of the run"
    quit 1
  end
end

* stop unless tile 1 is powered down before the wake and amplifies after it
* A find at the stop time itself can fall outside the last step by rounding, so the end is read 1 us before it.
let tail_start = wake + (stop - wake) / 2
let final = stop - 1u
meas tran out1_before find v(out1) at=$&wake
meas tran out1_end find v(out1) at=$&final
meas tran out1_tail_high max v(out1) from=$&tail_start to=$&stop
meas tran out1_tail_low min v(out1) from=$&tail_start to=$&stop
let band_low = out1_end - 10m
meas tran out1_settle_s when v(out1)=$&band_low cross=last
let vref_start = v(vref)[0]
let awake_error = abs(out1_end - vref_start - 0.5)
let out1_spread = out1_tail_high - out1_tail_low
let wake_us = (out1_settle_s - wake) * 1e6
echo "OUT1 from $&out1_before V to $&out1_end V, within 10 mV of the end $&wake_us us after PD1 falls"
if out1_before < vref_start + 0.25
else
  echo "error: OUT1 is not near VREF while tile 1 is powered down"
  quit 1
end
if awake_error < 25m
else
  echo "error: OUT1 is not at VREF plus ten times 50 mV after the wake"
  quit 1
end
if out1_spread < 1m
else
  echo "error: OUT1 moves more than 1 mV over the second half of the wake"
  quit 1
end

* take each neighbour before the wake, at the end and at its extremes in between
let shift = vector(3)
let glitch = vector(3)
foreach tile 2 3 4
  meas tran out{$tile}_before find v(out$tile) at=$&wake
  meas tran out{$tile}_end find v(out$tile) at=$&final
  meas tran out{$tile}_high max v(out$tile) from=$&wake to=$&stop
  meas tran out{$tile}_low min v(out$tile) from=$&wake to=$&stop
  meas tran out{$tile}_tail_high max v(out$tile) from=$&tail_start to=$&stop
  meas tran out{$tile}_tail_low min v(out$tile) from=$&tail_start to=$&stop
  let index = $tile - 2
  let shift[index] = abs(out{$tile}_end - out{$tile}_before)
  let rise = out{$tile}_high - out{$tile}_before
  let fall = out{$tile}_before - out{$tile}_low
  if rise > fall
    let glitch[index] = rise
  else
    let glitch[index] = fall
  end

  * stop unless the neighbour has settled well inside the figure's resolution
  let spread = out{$tile}_tail_high - out{$tile}_tail_low
  if spread < 2u
  else
    echo "error: OUT$tile moves more than 2 uV over the second half of the wake"
    quit 1
  end
end

* refer the worst neighbour to its input
* meas keeps seven significant digits of each level, so the figures resolve 0.01 uV.
let array_pd_shift_uv = vecmax(shift) / 10 * 1e6
let array_pd_glitch_uv = vecmax(glitch) / 10 * 1e6
print array_pd_shift_uv array_pd_glitch_uv
.endc
