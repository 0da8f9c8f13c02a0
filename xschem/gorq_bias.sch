v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 140 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 60 180 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 60 220 0 0 {name=p4 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1
L=2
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {reference diode, 20 uA, large for matching} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MN2
L=2
W=32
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
C {devices/lab_pin.sym} 780 170 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 780 230 0 1 {name=l10 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 740 200 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4x MN1 sets gm = 1/RS} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RS
W=2.85
L=37.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l13 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {sets the current, about 4.3 kOhm for 20 uA at tt} 1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 200 0 0 {name=MP1
L=2
W=16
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
C {devices/lab_pin.sym} 1500 170 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V, L=2 for matching} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 200 0 0 {name=MP2
L=2
W=16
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
C {devices/lab_pin.sym} 1860 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {mirror diode} 1900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=MP3
L=2
W=16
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {copy of MP1 into the line} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MN3
L=1
W=4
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
C {devices/lab_pin.sym} 420 390 0 1 {name=l28 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 450 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 420 0 1 {name=l31 sig_type=std_logic lab=vss}
T {ibias diode, W=4 L=1 at 20 uA} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 420 0 0 {name=MS1
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 450 0 1 {name=l33 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 740 420 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 420 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA (L=20 hits a bin with pclm near zero)} 820 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 420 0 0 {name=MS2
L=1
W=1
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
C {devices/lab_pin.sym} 1140 390 0 1 {name=l36 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l39 sig_type=std_logic lab=vss}
T {releases start-up once nb is up} 1180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 0 {name=MS3
L=0.5
W=1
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
C {devices/lab_pin.sym} 1500 390 0 1 {name=l40 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l42 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l43 sig_type=std_logic lab=vss}
T {pulls pb down and nb up from zero current} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 420 0 0 {name=RT1
W=2.85
L=133.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l45 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l46 sig_type=std_logic lab=vss}
T {15 kOhm, 30 uA through the string} 1900 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 420 0 0 {name=RT2
W=2.85
L=133.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 390 0 1 {name=l47 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 2200 450 0 1 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=RB1
W=2.85
L=133.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 610 0 1 {name=l50 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 670 0 1 {name=l51 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 380 640 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 640 0 0 {name=RB2
W=2.85
L=133.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 610 0 1 {name=l53 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 760 670 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 640 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 640 0 0 {name=CD1a model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l56a sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l57a sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 640 0 0 {name=CD1b model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l56b sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l57b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 640 0 0 {name=CD1c model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 610 0 1 {name=l56c sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l57c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 640 0 0 {name=CD1d model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l56d sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l57d sig_type=std_logic lab=vss}
T {decoupling, about 3 pF each, four 20 um plates} 1180 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 640 0 0 {name=CD2a model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l58a sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l59a sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 640 0 0 {name=CD2b model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 610 0 1 {name=l58b sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l59b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 640 0 0 {name=CD2c model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 610 0 1 {name=l58c sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l59c sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 640 0 0 {name=CD2d model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l58d sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1660 670 0 1 {name=l59d sig_type=std_logic lab=vss}
C {devices/capa.sym} 1840 640 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l60 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l61 sig_type=std_logic lab=vss}
T {wire load} 1900 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 640 0 0 {name=CW2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 610 0 1 {name=l62 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l63 sig_type=std_logic lab=vss}
T {wire load} 2260 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 860 0 0 {name=CW3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 830 0 1 {name=l64 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 890 0 1 {name=l65 sig_type=std_logic lab=vss}
T {wire load} 460 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 860 0 0 {name=CW4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 830 0 1 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 760 890 0 1 {name=l67 sig_type=std_logic lab=vss}
T {wire load} 820 800 0 0 0.2 0.2 {}
