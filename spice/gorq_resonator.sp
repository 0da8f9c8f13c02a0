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
* Rd is 18 units in series (36 R1) and adds 0.028 to 1/Q, which puts the threshold
* at codes 33 to 39 over the corners. The opamp, the trim switches, the ladder and
* the next stage's input add the rest.
xrdp1 vgp rdp1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp3 rdp2 rdp3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp4 rdp3 rdp4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp5 rdp4 rdp5 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp6 rdp5 rdp6 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp7 rdp6 rdp7 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp8 rdp7 rdp8 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp9 rdp8 rdp9 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp10 rdp9 rdp10 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp11 rdp10 rdp11 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp12 rdp11 rdp12 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp13 rdp12 rdp13 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp14 rdp13 rdp14 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp15 rdp14 rdp15 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp16 rdp15 rdp16 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp17 rdp16 rdp17 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdp18 rdp17 outp vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn1 vgn rdn1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn3 rdn2 rdn3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn4 rdn3 rdn4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn5 rdn4 rdn5 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn6 rdn5 rdn6 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn7 rdn6 rdn7 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn8 rdn7 rdn8 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn9 rdn8 rdn9 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn10 rdn9 rdn10 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn11 rdn10 rdn11 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn12 rdn11 rdn12 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn13 rdn12 rdn13 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn14 rdn13 rdn14 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn15 rdn14 rdn15 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn16 rdn15 rdn16 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn17 rdn16 rdn17 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xrdn18 rdn17 outn vss sky130_fd_pr__res_high_po w=2.85 l=16.3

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

* INPUT LEG
* Input switch and Rin = 2R. The full-scale trim replicates this leg, because the
* switch adds 4 to 8% to Rin and full scale is I_DAC times the whole leg.
.subckt gorq_input vdd vss in rin vg park_b park_t
* Low-threshold devices, because regular ones at mid-supply reach kilohms at ss and 1.62 V.
* 24/24 um give about 340 Ohm at ss against the 4k input resistor.
xswn rin park_b in vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xswp rin park_t in vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xr1 rin rmid vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr2 rmid vg vss sky130_fd_pr__res_high_po w=2.85 l=16.3
.ends gorq_input
