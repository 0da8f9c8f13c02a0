gorq drawn resonator alone, centre frequency at both ends of the trim

* SUPPLY, BIAS AND COMMON MODE
* The block's own pins are driven as the modulator's bias block drives them: 21 uA into
* an nmos diode on ibias, and vcm from a divider at mid-supply.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 21u
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rtop vdd vcm 15k
rbottom vcm vss 15k
cvcm vcm vss 10p

* INPUT
* 50 Ohm a side at vdd/2
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* RESONATOR
* Q code 0, not parked, no quench; every trim bit follows vselect (0 or 1) times vdd
vselect select 0 dc 0
btrim trim 0 v = v(select) * v(vdd)
xdut vdd vss inp inn vgp vgn outp outn vss vss vss vss vss vss trim trim trim trim trim trim trim
+ vss vss vcm ibias gorq_resonator
cloadp outp vss 100f
cloadn outn vss 100f

.control
set num_threads=1
op
let offset = abs((v(outp) + v(outn)) / 2 - v(vcm))
if offset > 0.1
  echo alone: output common mode is off vcm, operating point failed
  quit 1
end
* The pair's centre is the geometric mean of the -3 dB edges.
alter vselect dc = 0
  ac lin 601 8e6 44e6
  let gain_db = db(v(outp,outn) / v(inp,inn))
  meas ac peak_db max gain_db
  let edge_db = peak_db - 3
  meas ac flow when gain_db=edge_db rise=1
  meas ac fhigh when gain_db=edge_db fall=1
let f0_trim0_mhz = sqrt(flow * fhigh) / 1e6
let q_trim0 = sqrt(flow * fhigh) / (fhigh - flow)
echo f0_trim0_mhz = $&f0_trim0_mhz
echo q_trim0 = $&q_trim0
destroy all
alter vselect dc = 1
  ac lin 601 8e6 44e6
  let gain_db = db(v(outp,outn) / v(inp,inn))
  meas ac peak_db max gain_db
  let edge_db = peak_db - 3
  meas ac flow when gain_db=edge_db rise=1
  meas ac fhigh when gain_db=edge_db fall=1
let f0_trim127_mhz = sqrt(flow * fhigh) / 1e6
let q_trim127 = sqrt(flow * fhigh) / (fhigh - flow)
echo f0_trim127_mhz = $&f0_trim127_mhz
echo q_trim127 = $&q_trim127
.endc
.end
