* guard OTA

.subckt guard_ota INP INN OUT IB VDD VSS

* bias diode
* One tail unit at the 1 uA that the bias block sinks. At 0.1 uA/um and L = 2 um it runs
* at gm/ID 14 (tt, 27 C), so its Vsd,sat is about 0.1 V.
XMbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, four units
* A Vsd,sat of 0.09 V keeps VDD - Vsd,sat - Vsg,p at 0.77 V with a 0.7 V input (ss, 1.62 V, 0 C).
XMtail1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, A B / B A, own N-well on TAIL
* The pair runs at gm/ID 10 in moderate inversion (1 uA a device, Vsg 0.64 V at tt), so its
* Vsg stays far enough above the mirror's Vgs to keep the diode-side device saturated at a
* 0.3 V input (fs, 1.62 V, 85 C). 192 um2 a side gives 0.79 mV of offset a device.
XMinp1 MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMinn1 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMinn2 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMinp2 MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror, interdigitated
* Weak inversion (gm/ID 19, Vgs 0.47 V at tt) holds Vgs,n - Vsg,p + Vsd,sat,p to 0.24 V at a
* 0.3 V input (fs, 1.62 V, 85 C). L = 8 um is the longest model bin, so longer gains nothing.
XMdiode1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMout1 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMout2 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMdiode2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends guard_ota
