* Flat extracted netlist with known fingers: three fingers of one pair device, the middle
* one turned, two of another with a scaled perimeter, a lone switch and a wiring capacitor.
.subckt cell vdd vss a b g
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=2.5 pd=6 as=1.5 ps=4.5 w=2 l=0.5
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X3 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=1.5k ps=2 w=1 l=0.35
X4 b g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=500 ps=2 w=1 l=0.35
X5 b a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X6 a b vss sky130_fd_pr__res_high_po_2p85 l=16.3
Cw0 a b 1.5e-16
.ends cell
