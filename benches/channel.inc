* channel testbench fixture
.include electrode.inc
.include supply.inc

* electrode and the pad's leakage ammeter
xelectrode el eln electrode
vleak eln pad dc 0

* guard pad trace and preamp load
cgpad gpad 0 20p
cout out 0 10p

xchip pad gpad vref out vdd 0 phalanxpad
