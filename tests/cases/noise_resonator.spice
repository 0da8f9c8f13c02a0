* Flat resonator in the form of a drawn one's extraction: opamp, R1, an input resistor in
* two pieces, a Q-bank resistor, an input switch, a trim switch, a quench switch, a
* control inverter and a dummy, and three instances as a schematic resonator has them,
* beside a subcircuit that must be ignored.
.subckt gorq_resonator vdd vss inp inn vgp vgn outp outn q0 t0 park quench vcm ibias
X1 outp xopamp_xp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X2 vgp outp vss sky130_fd_pr__res_high_po_2p85 l=16.3
X3 rinp net_a7 vss sky130_fd_pr__res_high_po_2p85 l=16.3
X4 xqbank_np0 vgp vss sky130_fd_pr__res_high_po_2p85 l=16.3
X5 net_a7 vgp vss sky130_fd_pr__res_high_po_2p85 l=16.3
X6 inp park_b rinp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=6 l=0.15
X7 xctrim_c2p0 xctrim_t0_t vgp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=8 l=0.15
X8 vgp quench_t outp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=8 l=0.15
X9 park_b park vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X10 vss vss vss sky130_fd_pr__res_high_po_2p85 l=16.3
C1 outp vss 1e-15
xopamp vdd vss vgn vgp outp outn vcm ibias gorq_opamp
xqbank vdd vss vgp vgn outp outn q0 gorq_qbank
xinp vdd vss inp rinp vgp park_b park_t gorq_input
.ends
.subckt other a b
X1 a xopamp_xp vss sky130_fd_pr__res_high_po_2p85 l=16.3
.ends
