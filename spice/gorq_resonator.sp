.subckt gorq_resonator vdd vss inp inn vgp vgn outp outn q5 q4 q3 q2 q1 q0 t6 t5 t4 t3 t2 t1 t0
+ park quench vcm ibias

* OPAMP
* vgp drives the inverting input, so outp is the same-side output of vgp
xopamp vdd vss vgn vgp outp outn vcm ibias gorq_opamp

* CONTROL INVERTERS
xparkp park_b park vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkn park_b park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparktp park_t park_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparktn park_t park_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquenchp quench_b quench vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquenchn quench_b quench vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquenchtp quench_t quench_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquenchtn quench_t quench_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS AND PARK SWITCHES
* Parking opens the input and joins the outer ends of the input resistors, so the
* differential network is unchanged and no current reaches vcm. Tied to vcm, the
* four resonator sides loaded the shared divider enough to latch every output low.
xinp vdd vss inp rinp vgp park_b park_t gorq_input
xinn vdd vss inn rinn vgn park_b park_t gorq_input
* 12/12 um across the pair, about 700 Ohm at ss in series with 8k
xparkjn rinp park_t rinn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xparkjp rinp park_b rinn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* R1, R/2
xr1p1 vgp outp vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1p2 vgp outp vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1n1 vgn outn vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr1n2 vgn outn vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* DAMPING
* No fixed damping resistor. The drawn resonator's parasitics add about 0.04 to 1/Q, which
* put the threshold at codes 51 to 63 with the 36 R1 damping unit of the schematic design.
* Without it the thresholds sit mid-range again.

* CAPACITORS AND Q BANK
xctrim vdd vss vgp vgn outp outn t6 t5 t4 t3 t2 t1 t0 gorq_ctrim
xqbank vdd vss vgp vgn outp outn q5 q4 q3 q2 q1 q0 gorq_qbank

* QUENCH SWITCHES
xquenchpn vgp quench_t outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquenchpp vgp quench_b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquenchnn vgn quench_t outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xquenchnp vgn quench_b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* WIRE LOADS
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwoutp outp vss 40f
cwoutn outn vss 40f
cwrinp rinp vss 10f
cwrinn rinn vss 10f

.ends gorq_resonator
