phalanxpad power-up
.include electrode.inc
.include blocks.inc
.include levels.inc

* tile rails at a thousandth of their estimate
* The rails inside a tile carry about 25 uA in operation and drop about 15 uV, so they matter
* under a zap alone, and the stress decks take them at the estimate. At the estimate, ngspice
* crawled at about 1e-13 s a step in transients from the operating point and in the fallback of
* a dc point that failed its operating point (design notes).
.param rail_scale=1e-3

* supply ramp through its source resistance
.param ramp=1m
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* buffered 0.5 V reference
vref_source ref_source 0 dc 0.5
rref ref_source vref 100

xelectrode el pad electrode
cgpad gpad 0 20p
cout out 0 10p
* gain select low through its 1 kohm, and PD low unless pd_release is set
* With pd_release set, PD rises with the supply and falls at that time, so that the channel
* powers up with its preamplifier powered down and wakes afterwards.
rg0 g0 0 1k
rg1 g1 0 1k
.param pd_release=0
.param pd_level={pd_release > 0 ? vdd : 0} pd_fall={pd_release > 0 ? pd_release : ramp + 1}
vpd pd_source 0 pwl(0 0 {ramp} {pd_level} {pd_fall} {pd_level} {pd_fall + 1n} 0)
rpd pd_source pd 1k
.csparam pd_release={pd_release}

xchip pad gpad vref out g0 g1 pd vdd 0 phalanxpad

* hold the core in its zero-current state until the supply passes 90 %
* Under uic the rising supply alone turns the PMOS mirror on and starts the core. VN is held
* at VSS and VP at VDD until then, so that only the start-up branch can start it.
.param hold=1
vhold hold 0 pwl(0 {hold} {0.9 * ramp} {hold} {0.9 * ramp + 1u} 0)
shold_vn xchip.xbias.vn 0 hold 0 hold_switch
shold_vp vdd xchip.xbias.vp hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* start the electrode charged and every circuit node at zero
* Both ends of the electrode get an initial value, because uic takes a capacitor's
* initial voltage from its nodes and a source node counts as zero without one.
.ic v(el)={vpad} v(pad)={vpad}

* observe 13 ms after the ramp
* The step limit is 10 us. At 1 us a run at tt took 15,017 points and 133 s, at 10 us it takes
* 2,205 points and about 7 s with the same figures (signoff sim startup --corner tt
* --at vpad=0.5,0.7, both limits, 2026-12-23). The corners of vsupply and vhold are
* breakpoints, so the end of the ramp and the release of the core are still taken in small steps.
.tran 1u {ramp + 13m} 0 10u uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) v(pad) v(xchip.guard) i(vsupply) v(el) v(out) v(xchip.ib_guard) v(xchip.ib_pre)

* wake after PD falls: the last time OUT leaves 10 mV of its final value
if pd_release > 0
  let out = v(out)
  let final = out[length(out) - 1]
  let error = abs(out - final)
  meas tran settled_at when error=10m cross=last
  let wake_ms = (settled_at - pd_release) * 1e3
  print wake_ms
end
.endc
