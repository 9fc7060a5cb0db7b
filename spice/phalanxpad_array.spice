* phalanxpad four-channel array

.subckt phalanxpad_array PAD1 PAD2 PAD3 PAD4 GPAD1 GPAD2 GPAD3 GPAD4 VREF OUT1 OUT2 OUT3 OUT4 G0 G1 PD1 PD2 PD3 PD4
+ VDD VSS

* channel tiles
XTile1 PAD1 GPAD1 VREF1 OUT1 G0 G1 PD1 VDD1 VSS1 phalanxpad
XTile2 PAD2 GPAD2 VREF2 OUT2 G0 G1 PD2 VDD2 VSS2 phalanxpad
XTile3 PAD3 GPAD3 VREF3 OUT3 G0 G1 PD3 VDD3 VSS3 phalanxpad
XTile4 PAD4 GPAD4 VREF4 OUT4 G0 G1 PD4 VDD4 VSS4 phalanxpad

* VREF star from its pin
* One branch a tile, so that no tile's return current flows in another tile's wire. The pin
* sits between tiles 2 and 3 of a 260 um pitch, so the outer branches are 2 um of met3 over
* about 390 um (195 squares of 0.047 ohm) and the inner ones over 130 um.
RWvref1 VREF VREF1 9.2
RWvref2 VREF VREF2 3.1
RWvref3 VREF VREF3 3.1
RWvref4 VREF VREF4 9.2
CWvref1 VREF1 VSS 40f
CWvref2 VREF2 VSS 15f
CWvref3 VREF3 VSS 15f
CWvref4 VREF4 VSS 40f

* supply rails
* 20 um of met4 along the tiles, 13 squares of 0.047 ohm a pitch, fed from the middle. The
* rails carry about 100 uA, so their drop is microvolts.
RWvdd1 VDD2 VDD1 0.6
RWvdd2 VDD VDD2 0.3
RWvdd3 VDD VDD3 0.3
RWvdd4 VDD3 VDD4 0.6
RWvss1 VSS2 VSS1 0.6
RWvss2 VSS VSS2 0.3
RWvss3 VSS VSS3 0.3
RWvss4 VSS3 VSS4 0.6
.ends phalanxpad_array
