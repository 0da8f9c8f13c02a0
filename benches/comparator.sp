* gorq comparator decision time and offset

.include spice/gorq_comparator.sp

* SUPPLY AND CLOCK
* The comparator and the retiming flop have their own supply so that their current can be read.
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clock 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclock clock clk 50

* INPUT
* The summing node is modelled by 2 kOhm on each side. The ramp finds the offset, then the
* input steps by +-1 mV around it, half a cycle before each rising clock edge.
vcommon common 0 0.8
vramp ramp 0 pwl(0 -30m 1.5u 30m)
vstep step 0 pulse(-1m 1m 0 100p 100p 12.4n 25n)
voffset offset 0 0
vrampgain rampgain 0 1
vstepgain stepgain 0 0
bdiff diff 0 v = v(offset) + v(ramp)*v(rampgain) + v(step)*v(stepgain)
bplus plusin 0 v = v(common) + 0.5*v(diff)
bminus minusin 0 v = v(common) - 0.5*v(diff)
rplus plusin inp 2k
rminus minusin inn 2k

* COMPARATOR AND FLOP
xdut vdd vss clk inp inn q qb gorq_comparator
xflop clk q vss vss vdd vdd retimed sky130_fd_sc_hd__dfxtp_1
cretimed retimed 0 5f

.control
set num_threads=1
save v(q) v(clk) v(ramp) v(vdd) v(inp) v(inn) v(plusin) v(minusin) i(vsupply)

* OFFSET
* The ramp rises by 0.5 mV a cycle. The first cycle that decides 1 gives the offset, read
* half a cycle before q rises, between that clock edge and the one before it.
tran 50p 1.5u uic
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
set half = "$&half"
set high = "$&high"
set low = "$&low"
meas tran tflip when v(q)=$half rise=1 from=20n
let tread = tflip - 6.25e-9
meas tran threshold find v(ramp) at=$&tread
let offset_mv = threshold * 1e3
echo "offset_mv = $&offset_mv"

* DECISION TIME
* Worst of four edges, from clk at half supply to q within 10% of its new level.
set threshold = "$&threshold"
alter voffset dc = $threshold
alter vrampgain dc = 0
alter vstepgain dc = 1
tran 10p 110n uic
meas tran rise1 trig v(clk) val=$half rise=5 targ v(q) val=$high rise=1 td=56n
meas tran fall1 trig v(clk) val=$half rise=6 targ v(q) val=$low fall=1 td=68n
meas tran rise2 trig v(clk) val=$half rise=7 targ v(q) val=$high rise=1 td=81n
meas tran fall2 trig v(clk) val=$half rise=8 targ v(q) val=$low fall=1 td=93n
let decision_ns = 1e9 * rise1
if fall1 * 1e9 > decision_ns
  let decision_ns = 1e9 * fall1
end
if rise2 * 1e9 > decision_ns
  let decision_ns = 1e9 * rise2
end
if fall2 * 1e9 > decision_ns
  let decision_ns = 1e9 * fall2
end
echo "decision_ns = $&decision_ns"
* KICKBACK AND SUPPLY CURRENT
* The kickback is the differential drop across the 2 kOhm source resistors.
let kick = abs(v(inp) - v(plusin) - v(inn) + v(minusin))
meas tran kickpeak max kick from=37.5n to=100n
let kickback_mv = kickpeak * 1e3
echo "kickback_mv = $&kickback_mv"
meas tran current avg i(vsupply) from=37.5n to=100n
let supply_ua = -1e6 * current
echo "supply_ua = $&supply_ua"
.endc
.end
