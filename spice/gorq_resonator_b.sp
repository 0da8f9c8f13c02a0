* gorq resonator B as the core loads it

.subckt gorq_resonator_b vdd vss inp inn vgp vgn outp outn q5 q4 q3 q2 q1 q0 t6 t5 t4 t3 t2 t1 t0
+ park quench vcm ibias

* INPUT LEG
* One more unit in series makes B's input 3R, which keeps B's peak swing near A's
xlegp inp legp vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xlegn inn legn vss sky130_fd_pr__res_high_po w=2.85 l=16.3

xres vdd vss legp legn vgp vgn outp outn q5 q4 q3 q2 q1 q0 t6 t5 t4 t3 t2 t1 t0
+ park quench vcm ibias gorq_resonator

* EXTRA C1
* On the shared trim B rang 90 to 170 kHz above A (doc/records.md), which moves one
* noise-transfer zero toward the band edge. About 0.7 trim LSB more of C1 on each side
* lowers B directly, and the first-order term it leaves raises B's threshold, whose Q bank
* pulls B down further. A whole LSB put B 28 kHz below A at ss, and with the two pairs
* fitted together no trim code held both within 100 kHz of 20 MHz there.
xc1p vgp outp sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
xc1n vgn outn sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
.ends gorq_resonator_b
