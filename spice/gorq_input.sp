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
