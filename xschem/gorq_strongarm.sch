v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 180 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 60 220 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 60 260 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 60 300 0 0 {name=p6 lab=outp}
C {devices/opin.sym} 60 340 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MT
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 230 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {tail, sized for the 3 ns decision at ss} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MIP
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 170 0 1 {name=l12 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 780 230 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {input pair, WL=4 for offset} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MIN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l16 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MLP
L=0.3
W=2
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
C {devices/lab_pin.sym} 1500 170 0 1 {name=l20 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l22 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {cross-coupled nmos, L=0.3 for offset} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 200 0 0 {name=MLN
L=0.3
W=2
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
C {devices/lab_pin.sym} 1860 170 0 1 {name=l24 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l26 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MKP
L=0.3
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l29 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l30 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {cross-coupled pmos, L=0.3 for offset} 2260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=MKN
L=0.3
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
C {devices/lab_pin.sym} 420 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 450 0 1 {name=l33 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 380 420 0 0 {name=l34 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 420 420 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 420 0 0 {name=MRP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 390 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 450 0 1 {name=l37 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 740 420 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 780 420 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {reset to vdd while clk is low} 820 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=MRN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 390 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l41 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1100 420 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=MRXP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {reset of the pair drains, clears memory} 1540 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 420 0 0 {name=MRXN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 390 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 450 0 1 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1860 420 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MBNP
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
C {devices/lab_pin.sym} 2220 390 0 1 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l54 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l55 sig_type=std_logic lab=vss}
T {equal buffers keep the latch load symmetric} 2260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MBPP
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 610 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 670 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 640 0 0 {name=l58 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 420 640 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 640 0 0 {name=MBNN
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
C {devices/lab_pin.sym} 780 610 0 1 {name=l60 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 670 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 640 0 0 {name=l62 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 780 640 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 640 0 0 {name=MBPN
L=0.15
W=1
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
C {devices/lab_pin.sym} 1140 610 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l65 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l66 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1140 640 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1480 640 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l69 sig_type=std_logic lab=vss}
T {wire load} 1540 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 640 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 610 0 1 {name=l70 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l71 sig_type=std_logic lab=vss}
T {wire load} 1900 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 640 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 610 0 1 {name=l72 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l73 sig_type=std_logic lab=vss}
T {wire load} 2260 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 860 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 830 0 1 {name=l74 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 400 890 0 1 {name=l75 sig_type=std_logic lab=vss}
T {wire load} 460 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 860 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 830 0 1 {name=l76 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 890 0 1 {name=l77 sig_type=std_logic lab=vss}
T {wire load} 820 800 0 0 0.2 0.2 {}
