v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P SIDE} 80 -560 0 0 0.4 0.4 {}
T {N SIDE} 560 -560 0 0 0.4 0.4 {}
T {lvt pair, a few kOhm at mid-rail and ss cold, tau well under 1 us on C} 80 -600 0 0 0.2 0.2 {}
T {minimum area keeps the summing-node leakage at picoamps} 80 -620 0 0 0.2 0.2 {}
N 220 -330 220 -400 {}
N 220 -400 340 -400 {}
N 340 -400 340 -330 {}
N 220 -270 220 -200 {}
N 220 -200 340 -200 {}
N 340 -200 340 -270 {}
N 220 -400 220 -440 {}
N 220 -200 220 -160 {}
N 180 -300 140 -300 {}
N 380 -300 420 -300 {}
N 220 -300 260 -300 {}
N 340 -300 300 -300 {}
N 700 -330 700 -400 {}
N 700 -400 820 -400 {}
N 820 -400 820 -330 {}
N 700 -270 700 -200 {}
N 700 -200 820 -200 {}
N 820 -200 820 -270 {}
N 700 -400 700 -440 {}
N 700 -200 700 -160 {}
N 660 -300 620 -300 {}
N 860 -300 900 -300 {}
N 700 -300 740 -300 {}
N 820 -300 780 -300 {}
C {iopin.sym} 1000 -560 0 0 {name=p1 sim_pinnumber=1 lab=sump}
C {iopin.sym} 1000 -520 0 0 {name=p2 sim_pinnumber=2 lab=outp}
C {iopin.sym} 1000 -480 0 0 {name=p3 sim_pinnumber=3 lab=sumn}
C {iopin.sym} 1000 -440 0 0 {name=p4 sim_pinnumber=4 lab=outn}
C {ipin.sym} 1000 -400 0 0 {name=p5 sim_pinnumber=5 lab=rst}
C {ipin.sym} 1000 -360 0 0 {name=p6 sim_pinnumber=6 lab=rstb}
C {iopin.sym} 1000 -320 0 0 {name=p7 sim_pinnumber=7 lab=vdd}
C {iopin.sym} 1000 -280 0 0 {name=p8 sim_pinnumber=8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MNRP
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
model=nfet_01v8_lvt
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -300 0 1 {name=MPRP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -300 0 0 {name=MNRN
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
model=nfet_01v8_lvt
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -300 0 1 {name=MPRN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}

C {lab_pin.sym} 220 -440 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 140 -300 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 -300 0 1 {name=l4 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 260 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -300 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -440 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 -160 0 0 {name=l8 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 620 -300 0 0 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 900 -300 0 1 {name=l10 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 740 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
