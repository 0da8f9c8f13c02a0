gorq opamp loop gain in its resonator network, differential and common mode

* RESONATOR NETWORK
* A copy of gorq_resonator without its opamp, so that the loop can be broken at the
* opamp pins. Its body must stay equal to gorq_resonator.
.subckt network vdd vss inp inn vgp vgn outp outn q5 q4 q3 q2 q1 q0 t6 t5 t4 t3 t2 t1 t0
+ park quench vcm

* CONTROL INVERTERS
xparkp park_b park vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkn park_b park vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparktp park_t park_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparktn park_t park_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquenchp quench_b quench vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquenchn quench_b quench vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquenchtp quench_t quench_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquenchtn quench_t quench_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARK SWITCHES
* Parking opens the input and joins the outer ends of the input resistors, so the
* differential network is unchanged and no current reaches vcm. Tying them to vcm
* instead loaded the shared divider and could latch every output low.
* Low-threshold devices, because regular ones at mid-supply reach kilohms at ss and 1.62 V.
* 24/24 um input gates give about 340 Ohm at ss against the 4k input resistor.
xparkpin rinp park_b inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xparkpip rinp park_t inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xparknin rinn park_b inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xparknip rinn park_t inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 12/12 um across the pair, about 700 Ohm at ss in series with 8k
xparkjn rinp park_t rinn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xparkjp rinp park_b rinn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* INPUT RESISTORS, 2R
xrinp1 rinp rinpm vss sky130_fd_pr__res_high_po w=3 l=17.22
xrinp2 rinpm vgp vss sky130_fd_pr__res_high_po w=3 l=17.22
xrinn1 rinn rinnm vss sky130_fd_pr__res_high_po w=3 l=17.22
xrinn2 rinnm vgn vss sky130_fd_pr__res_high_po w=3 l=17.22

* R1, R/2
xr1p1 vgp outp vss sky130_fd_pr__res_high_po w=3 l=17.22
xr1p2 vgp outp vss sky130_fd_pr__res_high_po w=3 l=17.22
xr1n1 vgn outn vss sky130_fd_pr__res_high_po w=3 l=17.22
xr1n2 vgn outn vss sky130_fd_pr__res_high_po w=3 l=17.22

* DAMPING
* Rd is 18 units in series (36 R1) and adds 0.028 to 1/Q, which puts the threshold
* near code 31 at tt. The opamp, the trim switches and the ladder add the rest.
xrdp1 vgp rdp1 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp3 rdp2 rdp3 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp4 rdp3 rdp4 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp5 rdp4 rdp5 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp6 rdp5 rdp6 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp7 rdp6 rdp7 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp8 rdp7 rdp8 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp9 rdp8 rdp9 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp10 rdp9 rdp10 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp11 rdp10 rdp11 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp12 rdp11 rdp12 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp13 rdp12 rdp13 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp14 rdp13 rdp14 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp15 rdp14 rdp15 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp16 rdp15 rdp16 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp17 rdp16 rdp17 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdp18 rdp17 outp vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn1 vgn rdn1 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn2 rdn1 rdn2 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn3 rdn2 rdn3 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn4 rdn3 rdn4 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn5 rdn4 rdn5 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn6 rdn5 rdn6 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn7 rdn6 rdn7 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn8 rdn7 rdn8 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn9 rdn8 rdn9 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn10 rdn9 rdn10 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn11 rdn10 rdn11 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn12 rdn11 rdn12 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn13 rdn12 rdn13 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn14 rdn13 rdn14 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn15 rdn14 rdn15 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn16 rdn15 rdn16 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn17 rdn16 rdn17 vss sky130_fd_pr__res_high_po w=3 l=17.22
xrdn18 rdn17 outn vss sky130_fd_pr__res_high_po w=3 l=17.22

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
.ends

* NEXT-STAGE LOAD ON ONE OUTPUT
* Next resonator input (4 kOhm to its virtual ground) and the feedforward sum resistor (8 kOhm).
.subckt output_load out vground vsum vss
xn1 out n1 vss sky130_fd_pr__res_high_po w=3 l=17.22
xn2 n1 vground vss sky130_fd_pr__res_high_po w=3 l=17.22
xs1 out s1 vss sky130_fd_pr__res_high_po w=3 l=17.22
xs2 s1 s2 vss sky130_fd_pr__res_high_po w=3 l=17.22
xs3 s2 s3 vss sky130_fd_pr__res_high_po w=3 l=17.22
xs4 s3 vsum vss sky130_fd_pr__res_high_po w=3 l=17.22
cwire out vss 50f
.ends

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rmid mid vcm 50
ibias vdd ibias 20u
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* OPAMP AND NETWORK
* Probes sit between the opamp pins (opp, opn) and the network (outp, outn).
xopamp vdd vss vgn vgp opp opn vcm ibias gorq_opamp
vprobep outp opp dc 0 ac 0
vproben outn opn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* CM SENSE RESISTORS MOVED TO THE NETWORK SIDE
* The CMFB senses the opamp pins through its own R5 and R6, so a probe at the pins
* does not cut the CM loop. Each sense resistor is cancelled by a replica driven at
* its terminal voltages and redrawn from the network side of the probe. The probe
* is 0 V at DC, so the operating point does not move. The replica must match the
* sense resistors of gorq_opamp.
.subckt sense_reroute pin network sense vss sense_w=2.85 sense_l=44
epin rpin vss pin vss 1
esense rsense vss sense vss 1
vpin rpin rpinm 0
vsense rsensem rsense 0
xreplica rpinm rsensem vss sky130_fd_pr__res_high_po w={sense_w} l={sense_l} mult=1
fpin pin vss vpin -1
fsense vss sense vsense -1
xredrawn network sense vss sky130_fd_pr__res_high_po w={sense_w} l={sense_l} mult=1
.ends

xreroutep opp outp xopamp.sense vss sense_reroute
xrerouten opn outn xopamp.sense vss sense_reroute

* Q bank at code 0, capacitor trim at mid code, inputs parked on the source
xnetwork vdd vss vcm vcm vgp vgn outp outn vss vss vss vss vss vss vdd vss vss vss vss vss vss
+ vss vss vcm network
xloadp outp vcm vcm vss output_load
xloadn outn vcm vcm vss output_load

.control
set num_threads=1
save opp opn outp outn vgp vgn vcm vprobep#branch vproben#branch vdd#branch

* OPERATING POINT
op
let outcm = (v(outp) + v(outn)) / 2
let offset = abs(outcm - v(vcm))
let supply_ma = -1000 * i(vdd)
echo supply_ma = $&supply_ma
echo out_cm_v = $&outcm
if offset > 0.1
  echo loopgain: output common mode is off vcm, operating point failed
  quit 1
end

* DIFFERENTIAL, VOLTAGE THEN CURRENT INJECTION
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=180
ac dec 50 1k 10g
let tv = -(v(opp) - v(opn)) / (v(outp) - v(outn))
let beta = (v(vgn) - v(vgp)) / (v(outp) - v(outn))
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=180
ac dec 50 1k 10g
let iamp = -(i(vprobep) - i(vproben))
let ti = -iamp / (iamp + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac fc when tdb=0 cross=last
meas ac phase_fc find tph when tdb=0 cross=last
let pm = 180 + phase_fc - 360 * (phase_fc gt 0)
let loop_dc_db = tdb[0]
let crossover_mhz = fc / 1e6
echo loop_dc_db = $&loop_dc_db
echo crossover_mhz = $&crossover_mhz
echo pm_deg = $&pm

* Loaded open-loop gain is the loop gain over the network's own feedback factor.
let gain_db = db(-t / ac1.beta)
let dc_gain_db = gain_db[0]
let corner_db = dc_gain_db - 3
meas ac f3db when gain_db=corner_db
let gbw_mhz = f3db * 10^(dc_gain_db / 20) / 1e6
echo dc_gain_db = $&dc_gain_db
echo gbw_mhz = $&gbw_mhz

* Gain and phase at the resonance set the opamp's share of 1/Q and the f0 pull.
let gain = -t / ac1.beta
let gain_phase = 180 / pi * cph(gain)
meas ac gain_20mhz_db find gain_db at=20e6
meas ac phase_20mhz_deg find gain_phase at=20e6

* COMMON MODE, VOLTAGE THEN CURRENT INJECTION
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @vproben[acphase]=0
ac dec 50 1k 10g
let tv = -(v(opp) + v(opn)) / (v(outp) + v(outn))
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
alter @iproben[acphase]=0
ac dec 50 1k 10g
let iamp = -(i(vprobep) + i(vproben))
let ti = -iamp / (iamp + 2)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * ph(t)
meas ac cm_fc when tdb=0 cross=last
meas ac cm_phase_fc find tph when tdb=0 cross=last
let cm_pm = 180 + cm_phase_fc - 360 * (cm_phase_fc gt 0)
let cm_loop_dc_db = tdb[0]
echo cm_loop_dc_db = $&cm_loop_dc_db
let cm_crossover_mhz = cm_fc / 1e6
echo cm_crossover_mhz = $&cm_crossover_mhz
echo cm_pm_deg = $&cm_pm
.endc

.end
