* gorq feedforward sum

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
.ends gorq_sum
