v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 180 0 0 {name=p3 lab=s}
C {devices/ipin.sym} 60 220 0 0 {name=p4 lab=r}
C {devices/opin.sym} 60 260 0 0 {name=p5 lab=q}
C {devices/opin.sym} 60 300 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPQ1
L=0.15
W=2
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l8 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 380 200 0 0 {name=l9 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 420 200 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {q = nor(r, qb), series pmos twice wide} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=MPQ2
L=0.15
W=2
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
C {devices/lab_pin.sym} 780 170 0 1 {name=l11 sig_type=std_logic lab=mq}
C {devices/lab_pin.sym} 780 230 0 1 {name=l12 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 200 0 0 {name=l13 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MNQ1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1140 170 0 1 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l17 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MNQ2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1500 170 0 1 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l21 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 200 0 0 {name=MPB1
L=0.15
W=2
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
C {devices/lab_pin.sym} 1860 170 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l24 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l25 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {qb = nor(s, q)} 1900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPB2
L=0.15
W=2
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l27 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l28 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l29 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MNB1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 420 390 0 1 {name=l31 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 450 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l33 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 420 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 420 0 0 {name=MNB2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 780 390 0 1 {name=l35 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 450 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 420 0 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 780 420 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 420 0 0 {name=CW1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l39 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wire load} 1180 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 420 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1540 360 0 0 0.2 0.2 {}
