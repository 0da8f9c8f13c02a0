* gorq low-frequency path: the bit and its three delayed copies into the summing node
*
* d0 is the flop's output and d1 to d3 are it delayed one to three cycles. Each tap drives
* one resistor into sump and one into sumn, in opposite senses, so the differential current
* is the FIR (1 + z^-1)(1 + z^-2)/4 of the bit, with nulls at fs/4 and fs/2 where the loop
* works. A tap at 1 pulls sump down and sumn up, against the resonators' DC path (out = 1
* raises the sum through A and B by about 76 mV a unit of bit average): the loop's gain at
* DC falls below zero, and the loop no longer has a latch at DC to fall into from rest
* (design notes, model and dynamic range). In calibration every driver is low, so the path
* puts no differential current into the sum while the Q search reads the rings.
*
* The currents are set by poly resistors, as the sum's own resistance is, so their effect
* at the sum is a ratio of resistors and moves only with vdd: -13.4, -11.1 and -16.2 uA a
* side in the model's terms at tt, ss and ff (block runs), each against its corner's sum
* resistance. The model placed the end of the latch between 10 and 12 uA and a falling DR
* above 14 uA at the three corners. The resistors' noise enters at the quantizer and is
* shaped like its error.

.subckt gorq_lfdac vdd vss cal d0 d0b d1 d2 d3 sump sumn
* TAP COMPLEMENTS
xi1p d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n d1b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n d2b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n d3b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* DRIVERS
* NOR of the tap (or its complement) and cal: the sump side's driver is low for a tap at 1,
* the sumn side's high; both are low in calibration. The series PMOS are twice as wide.
xdp0pa mp0 d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp0pb dp0 cal mp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp0na dp0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp0nb dp0 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn0pa mn0 d0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn0pb dn0 cal mn0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn0na dn0 d0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn0nb dn0 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1pa mp1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp1pb dp1 cal mp1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp1na dp1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1nb dp1 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1pa mn1 d1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn1pb dn1 cal mn1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn1na dn1 d1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1nb dn1 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2pa mp2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp2pb dp2 cal mp2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp2na dp2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2nb dp2 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2pa mn2 d2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn2pb dn2 cal mn2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn2na dn2 d2b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2nb dn2 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp3pa mp3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp3pb dp3 cal mp3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdp3na dp3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp3nb dp3 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3pa mn3 d3b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn3pb dn3 cal mn3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn3na dn3 d3b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3nb dn3 cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RESISTORS
* 266 kOhm each (res_high_po 0.35 um wide, 265 um long, as a meander): 2 vdd / 266 kOhm is
* the 13.5 uA a side at 1.8 V. The four on each side load it by 66.5 kOhm against its
* 3.43 kOhm, which scales A, B, DAC0 and the path alike by 0.95.
xrp0 dp0 sump vss sky130_fd_pr__res_high_po w=0.35 l=265
xrn0 dn0 sumn vss sky130_fd_pr__res_high_po w=0.35 l=265
xrp1 dp1 sump vss sky130_fd_pr__res_high_po w=0.35 l=265
xrn1 dn1 sumn vss sky130_fd_pr__res_high_po w=0.35 l=265
xrp2 dp2 sump vss sky130_fd_pr__res_high_po w=0.35 l=265
xrn2 dn2 sumn vss sky130_fd_pr__res_high_po w=0.35 l=265
xrp3 dp3 sump vss sky130_fd_pr__res_high_po w=0.35 l=265
xrn3 dn3 sumn vss sky130_fd_pr__res_high_po w=0.35 l=265
.ends gorq_lfdac
