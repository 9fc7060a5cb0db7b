* guard buffer

.subckt guard_ota INP INN OUT IB VDD VSS

* bias diode, one tail unit at the 1 uA that the bias block sinks
* 0.1 uA/um at L = 2 is gm/ID 14 (tt, 27 C), so Vsd,sat is about 0.1 V
XMBIAS IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, four units for 4 uA
* Vsd,sat 0.09 V keeps VDD - Vsd,sat - Vsg,p at 0.77 V with the input at 0.7 V (ss, 1.62 V, 0 C)
XMTAIL1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAIL2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAIL3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAIL4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, common centroid A B / B A, own N-well on TAIL
* 1 uA an instance at 0.083 uA/um and L = 8 is gm/ID 10, Vsg 0.64 V, gm/gds 500 (tt, 27 C)
* The pair sits in moderate inversion on purpose. Its Vsg must exceed the mirror's Vgs by enough
* that the diode-side device stays saturated at a 0.3 V input with fast PMOS, slow NMOS, 85 C.
* 192 um2 a side at 10.9 mV um gives 0.79 mV a device
XMINP1 MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMINN1 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMINN2 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMINP2 MIRROR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS mirror, interdigitated, 208 um2 a side
* 1 uA an instance at 0.077 uA/um and L = 8 is gm/ID 19, Vgs 0.47 V (tt, 27 C)
* Weak inversion holds Vgs,n - Vsg,p + Vsd,sat,p to 0.24 V at a 0.3 V input (fs, 1.62 V, 85 C).
* L = 8 is the longest bin of the model, so a longer mirror gains nothing in gm/gds.
XMDIODE1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMOUT1 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMOUT2 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMDIODE2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58

* wire load
cwire_tail TAIL VSS 5f
cwire_mirror MIRROR VSS 5f
cwire_out OUT VSS 5f

.ends guard_ota

.subckt guard_buffer IN GUARD IB VDD VSS
xota IN GUARD GUARD IB VDD VSS guard_ota
.ends guard_buffer
