* gorq bias start-up from a supply ramp

* SUPPLY
* The ramp starts every node at zero (uic), which is the state a start-up circuit must leave.
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
vground vss 0 0

* BIAS
xbias vdd vss ibias vcm gorq_bias

* IBIAS LOAD
* Four mirrors are measured and a lumped device stands for the gates of about 250 units.
vsense vdd sense 0
xmirror1 sense ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror2 vdd ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror3 vdd ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror4 vdd ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgates vss ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=250
cline ibias vss 200f

.control
set num_threads=1
save i(vsense) v(vcm) v(vdd)
tran 2n 6u uic

* FINAL CURRENT
meas tran ifinal avg i(vsense) from=5.5u to=6u
meas tran vcm_final avg v(vcm) from=5.5u to=6u
let ibias_ua = ifinal * 1e6
echo "ibias_ua = $&ibias_ua"
let vcm_v = vcm_final
echo "vcm_v = $&vcm_v"

* SETTLING
* A bias left at zero current must fail the row, so it prints a settling time past the run.
if ifinal < 2u
  echo "error: the bias stayed off (final current below 2 uA)"
  echo "settle_us = 999"
else
  let error = abs(i(vsense) - ifinal) / ifinal
  meas tran tsettle when error=0.02 cross=last
  let settle_us = tsettle * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
