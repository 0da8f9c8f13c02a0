* gorq whole modulator in calibration with no ring: the bit must hold still
.include spice/gorq_comparator.sp
.include spice/gorq_lfdac.sp
.include spice/gorq_sum.sp
.include spice/gorq_resonator_b.sp
.include spice/gorq_core.sp
.options klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 50 Ohm a side at vdd/2; the input is parked in calibration
vip ips 0 dc {vdd/2}
vin ins 0 dc {vdd/2}
rip ips inp 50
rin ins inn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 6.25 ns + k Ts
vclk cks 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk cks clk 50

* CONTROL PINS
* Resonator A searched at Q code 0 (B quenched), trims at mid-range, vdet high. Kick A
* fires for one cycle at cycle 40, so the run shows the idle bit first and then the
* decay of a kicked ring that is far from oscillation.
vhigh high 0 {vdd}
rcal high cal 100
rvdet high vdet 100
rquenchb high quenchb 100
rt6 high t6 100
rf4 high f4 100
vkick kicks 0 pwl(0 0 506.25n 0 506.35n {vdd} 518.75n {vdd} 518.85n 0)
rkick kicks kicka 100

* OPERATING POINT GUESS
.nodeset v(xcore.oap)={vdd/2} v(xcore.oan)={vdd/2} v(xcore.vgap)={vdd/2} v(xcore.vgan)={vdd/2}
.nodeset v(xcore.obp)={vdd/2} v(xcore.obn)={vdd/2} v(xcore.vgbp)={vdd/2} v(xcore.vgbn)={vdd/2} v(vcm)={vdd/2}

* MODULATOR
xcore vdd vss inp inn clk cal vdet vss quenchb kicka vss vss vss vss vss vss vss vss vss vss vss vss vss
+ t6 vss vss vss vss vss vss f4 vss vss vss vss out vcm gorq_core

.control
set num_threads=1
save v(out) v(vdd) v(xcore.oap) v(xcore.oan)
tran 12.5n 1.25u 0 250p

* BIT TRANSITIONS
* One sample a cycle at k Ts, between the flop's edges. Cycles 16 to 40 are idle; cycles
* 72 to 100 follow the kick at code 0, whose ring (Q near 20) has died away by then.
* RING AFTER THE KICK
let ring = v(xcore.oap) - v(xcore.oan)
meas tran ring_high max ring from=506n to=700n
meas tran ring_low min ring from=506n to=700n
let ring_mv = (ring_high - ring_low) * 500
echo "ring_mv = $&ring_mv"
linearize v(out) v(vdd)
let bit = v(out) gt (mean(v(vdd)) / 2)
let idle = 0
let settled = 0
let k = 17
while k le 40
  let idle = idle + abs(bit[k] - bit[k - 1])
  let k = k + 1
end
let k = 73
while k le 100
  let settled = settled + abs(bit[k] - bit[k - 1])
  let k = k + 1
end
echo "idle_toggles = $&idle"
echo "kicked_toggles = $&settled"
.endc
.end
