v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -480 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 -450 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 -420 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -300 -390 0 0 {name=p8 lab=ibias}
T {FIRST STAGE} 120 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -512 0 0 {name=M1
L=0.5
W=140
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -542 0 1 {name=l1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 -512 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -482 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -512 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 0.5 mA each, lvt to fit under 0.81 V cm; L=0.5 for gain} 290 -562 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -512 0 0 {name=M2
L=0.5
W=140
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -542 0 1 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 600 -512 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 640 -482 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -512 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair} 710 -562 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -512 0 0 {name=M0
L=1
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -542 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 -512 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 -482 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -512 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, 1 mA = 50 x ibias} 1130 -562 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -512 0 0 {name=M3
L=1
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -542 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -512 0 0 {name=l14 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1480 -482 0 1 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1480 -512 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {load, lvt since the 1.8 V pfet needs about 1 V of Vsg; L=1 for gain} 1550 -562 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -292 0 0 {name=M4
L=1
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -322 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -292 0 0 {name=l18 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 220 -262 0 1 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 220 -292 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {load} 290 -342 0 0 0.2 0.2 {}
T {60 k, holds the first-stage cm and sets its dm gain; twelve units in series, below} 710 -342 0 0 0.2 0.2 {}
T {60 k} 1130 -342 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -292 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -322 0 1 {name=l27 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1460 -262 0 1 {name=l28 sig_type=std_logic lab=cmx}
T {0.5 p, keeps the load gates fast in cm} 1550 -342 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -72 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -102 0 1 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 200 -42 0 1 {name=l30 sig_type=std_logic lab=cmx}
T {0.5 p} 290 -122 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 120 108 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 236 0 0 {name=M5
L=0.5
W=230
nf=46
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 206 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 236 0 0 {name=l32 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 266 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 236 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {output, 1.5 mA; wide for gm at low Vsg, since it sets the gain at 20 MHz} 290 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 236 0 0 {name=M6
L=0.5
W=230
nf=46
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 206 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 236 0 0 {name=l36 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 640 266 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 640 236 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {output} 710 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 236 0 0 {name=M7
L=0.35
W=56
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 206 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 236 0 0 {name=l40 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1060 266 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 236 0 1 {name=l42 sig_type=std_logic lab=vss}
T {sink, all of it from the cmfb so it lets go at power-up} 1130 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 236 0 0 {name=M8
L=0.35
W=56
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 206 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1440 236 0 0 {name=l44 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1480 266 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 236 0 1 {name=l46 sig_type=std_logic lab=vss}
T {sink} 1550 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 236 0 0 {name=M16
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 206 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 236 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1900 266 0 1 {name=l114 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1900 236 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {pull-up, 40 uA, lifts the outputs when the sinks and the input pair are off at power-up} 1970 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 236 0 0 {name=M17
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 206 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 236 0 0 {name=l117 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2320 266 0 1 {name=l118 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 236 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {pull-up} 2390 186 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 456 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 426 0 1 {name=l47 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 200 486 0 1 {name=l48 sig_type=std_logic lab=outp}
T {miller, 0.55 p, sized for margin in the network; bottom plate on the output} 290 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 456 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 426 0 1 {name=l49 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 620 486 0 1 {name=l50 sig_type=std_logic lab=outn}
T {miller} 710 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 456 0 0 {name=R3
W=2.85
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 426 0 1 {name=l51 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1040 486 0 1 {name=l52 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 456 0 0 {name=l53 sig_type=std_logic lab=vss}
T {nulling, 200 Ohm, above 1/gm of M5; L=0.51 because a 0.5 um body is under the poly resistor minimum} 1130 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 456 0 0 {name=R4
W=2.85
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 426 0 1 {name=l54 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1460 486 0 1 {name=l55 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1440 456 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nulling} 1550 406 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 120 636 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 764 0 0 {name=R5
W=2.85
L=44
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 734 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 794 0 1 {name=l58 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 180 764 0 0 {name=l59 sig_type=std_logic lab=vss}
T {5 k cm sense, low to keep the sense pole high} 290 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 764 0 0 {name=R6
W=2.85
L=44
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 734 0 1 {name=l60 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 794 0 1 {name=l61 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 600 764 0 0 {name=l62 sig_type=std_logic lab=vss}
T {5 k cm sense} 710 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 764 0 0 {name=R7
W=2.85
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 734 0 1 {name=l63 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1040 794 0 1 {name=l64 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1020 764 0 0 {name=l65 sig_type=std_logic lab=vss}
T {2.4 k lag network, cuts cm loop gain near crossover} 1130 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 764 0 0 {name=C5a model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 734 0 1 {name=l66a sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1460 794 0 1 {name=l67a sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 764 0 0 {name=C5b model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 734 0 1 {name=l66b sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1520 794 0 1 {name=l67b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 764 0 0 {name=C5c model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 734 0 1 {name=l66c sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1580 794 0 1 {name=l67c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 764 0 0 {name=C5d model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 734 0 1 {name=l66d sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 1640 794 0 1 {name=l67d sig_type=std_logic lab=vss}
T {4 p lag network, four 22.5 um plates} 1550 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 984 0 0 {name=M9
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 954 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 984 0 0 {name=l69 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 1014 0 1 {name=l70 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 220 984 0 1 {name=l71 sig_type=std_logic lab=vss}
T {cmfb pair, sense side} 290 934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 984 0 0 {name=M10
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 954 0 1 {name=l72 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 600 984 0 0 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 640 1014 0 1 {name=l74 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 640 984 0 1 {name=l75 sig_type=std_logic lab=vss}
T {cmfb pair, reference side} 710 934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 984 0 0 {name=M11
L=1
W=60
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 954 0 1 {name=l76 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1020 984 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 1014 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 984 0 1 {name=l79 sig_type=std_logic lab=vss}
T {cmfb tail, 300 uA} 1130 934 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 984 0 0 {name=M12
L=0.5
W=34
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 954 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 984 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1480 1014 0 1 {name=l82 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1480 984 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {0.7 x tail, so cmg drops to 0 while the outputs sit low} 1550 934 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1203 0 0 {name=M13
L=0.35
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1173 0 1 {name=l84 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 180 1203 0 0 {name=l85 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 220 1233 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1203 0 1 {name=l87 sig_type=std_logic lab=vss}
T {cmfb diode, 1:21.5 to the sinks, sized to centre the output cm on vcm} 290 1153 0 0 0.2 0.2 {}
T {PMOS BIAS} 120 1383 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1512 0 0 {name=M14
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1482 0 1 {name=l88 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 1512 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 1542 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1512 0 1 {name=l91 sig_type=std_logic lab=vss}
T {pmos bias, 40 uA} 290 1462 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1512 0 0 {name=M15
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1482 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1512 0 0 {name=l93 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 1542 0 1 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 1512 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {pmos bias diode} 710 1462 0 0 0.2 0.2 {}
T {WIRE LOADS} 120 1692 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 1820 0 0 {name=C6
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 200 1790 0 1 {name=l96 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 1850 0 1 {name=l97 sig_type=std_logic lab=vss}
T {wire load} 290 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1820 0 0 {name=C7
m=1
value=30f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l98 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l99 sig_type=std_logic lab=vss}
T {wire load} 710 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1820 0 0 {name=C8
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1040 1790 0 1 {name=l100 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1040 1850 0 1 {name=l101 sig_type=std_logic lab=vss}
T {wire load} 1130 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 1820 0 0 {name=C9
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l102 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1460 1850 0 1 {name=l103 sig_type=std_logic lab=vss}
T {wire load} 1550 1770 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2040 0 0 {name=C10
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 200 2010 0 1 {name=l104 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l105 sig_type=std_logic lab=vss}
T {wire load} 290 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 2040 0 0 {name=C11
m=1
value=10f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 620 2010 0 1 {name=l106 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l107 sig_type=std_logic lab=vss}
T {wire load} 710 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 2040 0 0 {name=C12
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1040 2010 0 1 {name=l108 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1040 2070 0 1 {name=l109 sig_type=std_logic lab=vss}
T {wire load} 1130 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 2040 0 0 {name=C13
m=1
value=5f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1460 2010 0 1 {name=l110 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=l111 sig_type=std_logic lab=vss}
T {wire load} 1550 1990 0 0 0.2 0.2 {}
T {FIRST-STAGE LOAD RESISTORS} 120 2200 0 0 0.4 0.4 {}
T {each 60 k load is twelve 43.5 um units in series, as drawn, so that the contact heads match the layout} 120 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2340 0 0 {name=R1_1
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2310 0 1 {name=lr1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 200 2370 0 1 {name=lr2 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 180 2340 0 0 {name=lr3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 2340 0 0 {name=R1_2
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 2310 0 1 {name=lr4 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 300 2370 0 1 {name=lr5 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 280 2340 0 0 {name=lr6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2340 0 0 {name=R1_3
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 2310 0 1 {name=lr7 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 400 2370 0 1 {name=lr8 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 380 2340 0 0 {name=lr9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2340 0 0 {name=R1_4
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 2310 0 1 {name=lr10 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 500 2370 0 1 {name=lr11 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 480 2340 0 0 {name=lr12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2340 0 0 {name=R1_5
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 2310 0 1 {name=lr13 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 600 2370 0 1 {name=lr14 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 580 2340 0 0 {name=lr15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 2340 0 0 {name=R1_6
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 2310 0 1 {name=lr16 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 700 2370 0 1 {name=lr17 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 680 2340 0 0 {name=lr18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2340 0 0 {name=R1_7
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 2310 0 1 {name=lr19 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 800 2370 0 1 {name=lr20 sig_type=std_logic lab=r1_7}
C {devices/lab_pin.sym} 780 2340 0 0 {name=lr21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2340 0 0 {name=R1_8
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2310 0 1 {name=lr22 sig_type=std_logic lab=r1_7}
C {devices/lab_pin.sym} 900 2370 0 1 {name=lr23 sig_type=std_logic lab=r1_8}
C {devices/lab_pin.sym} 880 2340 0 0 {name=lr24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2340 0 0 {name=R1_9
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 2310 0 1 {name=lr25 sig_type=std_logic lab=r1_8}
C {devices/lab_pin.sym} 1000 2370 0 1 {name=lr26 sig_type=std_logic lab=r1_9}
C {devices/lab_pin.sym} 980 2340 0 0 {name=lr27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 2340 0 0 {name=R1_10
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 2310 0 1 {name=lr28 sig_type=std_logic lab=r1_9}
C {devices/lab_pin.sym} 1100 2370 0 1 {name=lr29 sig_type=std_logic lab=r1_10}
C {devices/lab_pin.sym} 1080 2340 0 0 {name=lr30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2340 0 0 {name=R1_11
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=lr31 sig_type=std_logic lab=r1_10}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=lr32 sig_type=std_logic lab=r1_11}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=lr33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 2340 0 0 {name=R1_12
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=lr34 sig_type=std_logic lab=r1_11}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=lr35 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=lr36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 2460 0 0 {name=R2_1
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2430 0 1 {name=lr37 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 200 2490 0 1 {name=lr38 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 180 2460 0 0 {name=lr39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 2460 0 0 {name=R2_2
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 2430 0 1 {name=lr40 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 300 2490 0 1 {name=lr41 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 280 2460 0 0 {name=lr42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2460 0 0 {name=R2_3
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 2430 0 1 {name=lr43 sig_type=std_logic lab=r2_2}
C {devices/lab_pin.sym} 400 2490 0 1 {name=lr44 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 380 2460 0 0 {name=lr45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2460 0 0 {name=R2_4
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 2430 0 1 {name=lr46 sig_type=std_logic lab=r2_3}
C {devices/lab_pin.sym} 500 2490 0 1 {name=lr47 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 480 2460 0 0 {name=lr48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 2460 0 0 {name=R2_5
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 2430 0 1 {name=lr49 sig_type=std_logic lab=r2_4}
C {devices/lab_pin.sym} 600 2490 0 1 {name=lr50 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 580 2460 0 0 {name=lr51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 2460 0 0 {name=R2_6
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 2430 0 1 {name=lr52 sig_type=std_logic lab=r2_5}
C {devices/lab_pin.sym} 700 2490 0 1 {name=lr53 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 680 2460 0 0 {name=lr54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2460 0 0 {name=R2_7
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 2430 0 1 {name=lr55 sig_type=std_logic lab=r2_6}
C {devices/lab_pin.sym} 800 2490 0 1 {name=lr56 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 780 2460 0 0 {name=lr57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 2460 0 0 {name=R2_8
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 2430 0 1 {name=lr58 sig_type=std_logic lab=r2_7}
C {devices/lab_pin.sym} 900 2490 0 1 {name=lr59 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 880 2460 0 0 {name=lr60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2460 0 0 {name=R2_9
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 2430 0 1 {name=lr61 sig_type=std_logic lab=r2_8}
C {devices/lab_pin.sym} 1000 2490 0 1 {name=lr62 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 980 2460 0 0 {name=lr63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 2460 0 0 {name=R2_10
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=lr64 sig_type=std_logic lab=r2_9}
C {devices/lab_pin.sym} 1100 2490 0 1 {name=lr65 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 1080 2460 0 0 {name=lr66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2460 0 0 {name=R2_11
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 2430 0 1 {name=lr67 sig_type=std_logic lab=r2_10}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=lr68 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 1180 2460 0 0 {name=lr69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 2460 0 0 {name=R2_12
W=2.85
L=43.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 2430 0 1 {name=lr70 sig_type=std_logic lab=r2_11}
C {devices/lab_pin.sym} 1300 2490 0 1 {name=lr71 sig_type=std_logic lab=cmx}
C {devices/lab_pin.sym} 1280 2460 0 0 {name=lr72 sig_type=std_logic lab=vss}
