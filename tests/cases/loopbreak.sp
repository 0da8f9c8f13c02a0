* Two-level netlist with a known loop break: an amplifier with two output devices, a
* Miller capacitor and a sense resistor on out, inside a network subcircuit.
.subckt amp vdd vss inn out
xm1 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2
xm2 out bias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1
+ ad=1 as=1
xm3 mid inn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
xc1 mid out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xr1 sense out vss sky130_fd_pr__res_high_po W=2.85 L=16.3
c1 out vss 10f
.ends
.subckt network vdd vss in out
xamp vdd vss vg out amp
xrin in vg vss sky130_fd_pr__res_high_po W=2.85 L=16.3
xrf vg out vss sky130_fd_pr__res_high_po W=2.85 L=16.3
.ends
