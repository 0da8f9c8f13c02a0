* gorq modulator core

.subckt gorq_core vdd vss inp inn clk cal vdet quencha quenchb kicka kickb
+ qa5 qa4 qa3 qa2 qa1 qa0 qb5 qb4 qb3 qb2 qb1 qb0 t6 t5 t4 t3 t2 t1 t0 f4 f3 f2 f1 f0 out vcm

* BIAS
xbias vdd vss ibias vcm gorq_bias

* RESONATOR A
* cal parks A's input (opens it and joins the pair), so A rings alone during the
* Q search
xra vdd vss inp inn vgap vgan oap oan qa5 qa4 qa3 qa2 qa1 qa0 t6 t5 t4 t3 t2 t1 t0
+ cal quencha vcm ibias gorq_resonator

* RESONATOR B
* B's input is never parked. While A is searched, B is quenched instead, which holds
* its virtual grounds and leaves A loaded as in conversion. Parked, B unloaded A and
* put A's calibration threshold 3 to 5 codes below its conversion threshold. A is
* quenched in turn while B is searched.
xrb vdd vss oap oan vgbp vgbn obp obn qb5 qb4 qb3 qb2 qb1 qb0 t6 t5 t4 t3 t2 t1 t0
+ vss quenchb vcm ibias gorq_resonator_b

* FEEDFORWARD SUM
* A through 3 units and B crossed through 4, with a neutralizer that keeps B's outputs
* from driving A's through the summing node
xsum vss oap oan obp obn sump sumn gorq_sum

* QUANTIZER AND RETIMING
xck1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xck2 clkb vss vss vdd vdd clkc sky130_fd_sc_hd__inv_4
xcmp vdd vss clkc sump sumn cq cqb gorq_comparator
xflop clkc cq vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_1
xdinv out vss vss vdd vdd outb sky130_fd_sc_hd__inv_2

* LOW-FREQUENCY PATH
* out delayed one to three cycles by flops on a clock buffer of their own, so that the
* comparator's clock keeps its load; with out they drive the four taps of gorq_lfdac.
xck3 clkb vss vss vdd vdd clkt sky130_fd_sc_hd__inv_2
xtap1 clkt out vss vss vdd vdd tap1 sky130_fd_sc_hd__dfxtp_1
xtap2 clkt tap1 vss vss vdd vdd tap2 sky130_fd_sc_hd__dfxtp_1
xtap3 clkt tap2 vss vss vdd vdd tap3 sky130_fd_sc_hd__dfxtp_1
xlf vdd vss cal out outb tap1 tap2 tap3 sump sumn gorq_lfdac

* FEEDBACK DAC
* out = 1 pulls current from A's vgp side, so a positive input gives ones. In calibration
* DAC0 is held at the level of vdet instead of following out: fed back, it would meet its
* own output two decisions later and settle into 1,1,0,0, the fs/4 toggling that the
* calibration logic looks for.
xdac vdd vss out outb cal vdet kicka kickb f4 f3 f2 f1 f0 ibias vgan vgap sumn sump
+ vgap vgan vgbp vgbn gorq_dac

* WIRE LOADS
cwsump sump vss 30f
cwsumn sumn vss 30f
cwoap oap vss 60f
cwoan oan vss 60f
cwobp obp vss 40f
cwobn obn vss 40f
cwclkc clkc vss 20f
cwout out vss 10f
cwclkt clkt vss 10f
.ends gorq_core
