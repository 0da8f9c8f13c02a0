* gorq bias and modulator start-up from a supply ramp
.include spice/gorq_comparator.sp
.include spice/gorq_lfdac.sp
.include spice/gorq_sum.sp
.include spice/gorq_resonator_b.sp
.include spice/gorq_core.sp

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

* WHOLE MODULATOR
* Start-up calibration is the first mode after power-up: cal follows the supply,
* the clock is stopped, neither resonator is quenched, the Q codes are 0 and the
* trims near mid-scale.
rcsupply supply cvdd 1
xcore cvdd vss cvcm cvcm vss cvdd vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ cvdd vss vss vss vss vss vss cvdd vss vss vss vss cout cvcm gorq_core

.control
set num_threads=1
save i(vsense) v(vcm) v(vdd) v(cvcm) v(xcore.oap) v(xcore.oan) v(xcore.obp) v(xcore.obn)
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
  echo "bias_off = 1"
  echo "settle_us = 999"
else
  let error = abs(i(vsense) - ifinal) / ifinal
  meas tran tsettle when error=0.02 cross=last
  let settle_us = tsettle * 1e6
  echo "settle_us = $&settle_us"
end

* RESONATOR OUTPUTS
* The four opamp outputs must reach the common mode and stay within 20 mV of it.
meas tran cvcm_final avg v(cvcm) from=5.5u to=6u
let outputs_error_final = 0
foreach node oap oan obp obn
  let error_$node = abs(v(xcore.$node) - cvcm_final)
  meas tran final_$node max error_$node from=5.5u to=6u
  if final_$node > outputs_error_final
    let outputs_error_final = final_$node
  end
end
if outputs_error_final > 0.02
  echo "outputs_settle_us = 999"
else
  let outputs_settle_us = 0
  foreach node oap oan obp obn
    meas tran last_$node when error_$node=0.02 cross=last
    if last_$node * 1e6 > outputs_settle_us
      let outputs_settle_us = last_$node * 1e6
    end
  end
  echo "outputs_settle_us = $&outputs_settle_us"
end
.endc
.end
