* gorq feedforward sum and its neutralizer
*
* The summing node sits at a high impedance, so through its resistors B's outputs drive
* A's outputs. With both resonators near 20 MHz at high Q that coupling put one pair of
* the loop filter in the right half-plane at every corner (design notes, resonator). Each
* neutralizer carries the opposite current from B's same-side output: 7 units are the
* sum's 4 + 3 in series, and the third of a unit more stands for the low-frequency path's
* 66.5k on the summing node (exactly 7.36 units). It is kept a little strong, because
* what is left then splits the pairs in frequency rather than in damping. The capacitor
* cancels the quadrature rest: the summing node's own capacitance, which wants a crossed
* 17 fF, and B's virtual ground seen through B's input leg, which wants a same-side 38 fF.

.subckt gorq_sum vss oap oan obp obn sump sumn

* SUM
* A through 3 units, B crossed through 4 units: weights 1 and -0.75 of the loop design
xsap1 oap sap1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsap2 sap1 sap2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsap3 sap2 sump vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsan1 oan san1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsan2 san1 san2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsan3 san2 sumn vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbp1 obn sbp1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbp2 sbp1 sbp2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbp3 sbp2 sbp3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbp4 sbp3 sump vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbn1 obp sbn1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbn2 sbn1 sbn2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbn3 sbn2 sbn3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xsbn4 sbn3 sumn vss sky130_fd_pr__res_high_po w=2.85 l=16.3

* NEUTRALIZER, P SIDE
xnp1 obp np1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp2 np1 np2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp3 np2 np3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp4 np3 np4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp5 np4 np5 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp6 np5 np6 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp7 np6 np7 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp8 np7 oap vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp9 np7 oap vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnp10 np7 oap vss sky130_fd_pr__res_high_po w=2.85 l=16.3
* 21 fF, where 20 to 24 fF null the quadrature coupling at the three corners
xcnp obp oap sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1

* NEUTRALIZER, N SIDE
xnn1 obn nn1 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn2 nn1 nn2 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn3 nn2 nn3 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn4 nn3 nn4 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn5 nn4 nn5 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn6 nn5 nn6 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn7 nn6 nn7 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn8 nn7 oan vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn9 nn7 oan vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xnn10 nn7 oan vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xcnn obn oan sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
.ends gorq_sum
