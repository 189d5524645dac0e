v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static lines: standard threshold, 0.5 um long against leakage while the macro sleeps} 80 -900 0 0 0.2 0.2 {}
T {BIT 0} 100 -820 0 0 0.4 0.4 {}
T {minimum, one small gate on the pin} 190 -630 0 0 0.2 0.2 {}
T {minimum, one small gate on the pin} 190 -380 0 0 0.2 0.2 {}
T {minimum, static line} 490 -630 0 0 0.2 0.2 {}
T {minimum, static line} 490 -380 0 0 0.2 0.2 {}
T {BIT 1} 700 -820 0 0 0.4 0.4 {}
T {minimum, one small gate on the pin} 790 -630 0 0 0.2 0.2 {}
T {minimum, one small gate on the pin} 790 -380 0 0 0.2 0.2 {}
T {minimum, static line} 1090 -630 0 0 0.2 0.2 {}
T {minimum, static line} 1090 -380 0 0 0.2 0.2 {}
T {BIT 2} 1300 -820 0 0 0.4 0.4 {}
T {minimum, one small gate on the pin} 1390 -630 0 0 0.2 0.2 {}
T {minimum, one small gate on the pin} 1390 -380 0 0 0.2 0.2 {}
T {minimum, static line} 1690 -630 0 0 0.2 0.2 {}
T {minimum, static line} 1690 -380 0 0 0.2 0.2 {}
T {BIT 3} 1900 -820 0 0 0.4 0.4 {}
T {minimum, one small gate on the pin} 1990 -630 0 0 0.2 0.2 {}
T {minimum, one small gate on the pin} 1990 -380 0 0 0.2 0.2 {}
T {minimum, static line} 2290 -630 0 0 0.2 0.2 {}
T {minimum, static line} 2290 -380 0 0 0.2 0.2 {}
N 120 -630 120 -680 {}
N 120 -570 120 -520 {}
N 80 -600 40 -600 {}
N 120 -600 160 -600 {}
N 120 -380 120 -430 {}
N 120 -320 120 -270 {}
N 80 -350 40 -350 {}
N 120 -350 160 -350 {}
N 420 -630 420 -680 {}
N 420 -570 420 -520 {}
N 380 -600 340 -600 {}
N 420 -600 460 -600 {}
N 420 -380 420 -430 {}
N 420 -320 420 -270 {}
N 380 -350 340 -350 {}
N 420 -350 460 -350 {}
N 720 -630 720 -680 {}
N 720 -570 720 -520 {}
N 680 -600 640 -600 {}
N 720 -600 760 -600 {}
N 720 -380 720 -430 {}
N 720 -320 720 -270 {}
N 680 -350 640 -350 {}
N 720 -350 760 -350 {}
N 1020 -630 1020 -680 {}
N 1020 -570 1020 -520 {}
N 980 -600 940 -600 {}
N 1020 -600 1060 -600 {}
N 1020 -380 1020 -430 {}
N 1020 -320 1020 -270 {}
N 980 -350 940 -350 {}
N 1020 -350 1060 -350 {}
N 1320 -630 1320 -680 {}
N 1320 -570 1320 -520 {}
N 1280 -600 1240 -600 {}
N 1320 -600 1360 -600 {}
N 1320 -380 1320 -430 {}
N 1320 -320 1320 -270 {}
N 1280 -350 1240 -350 {}
N 1320 -350 1360 -350 {}
N 1620 -630 1620 -680 {}
N 1620 -570 1620 -520 {}
N 1580 -600 1540 -600 {}
N 1620 -600 1660 -600 {}
N 1620 -380 1620 -430 {}
N 1620 -320 1620 -270 {}
N 1580 -350 1540 -350 {}
N 1620 -350 1660 -350 {}
N 1920 -630 1920 -680 {}
N 1920 -570 1920 -520 {}
N 1880 -600 1840 -600 {}
N 1920 -600 1960 -600 {}
N 1920 -380 1920 -430 {}
N 1920 -320 1920 -270 {}
N 1880 -350 1840 -350 {}
N 1920 -350 1960 -350 {}
N 2220 -630 2220 -680 {}
N 2220 -570 2220 -520 {}
N 2180 -600 2140 -600 {}
N 2220 -600 2260 -600 {}
N 2220 -380 2220 -430 {}
N 2220 -320 2220 -270 {}
N 2180 -350 2140 -350 {}
N 2220 -350 2260 -350 {}
C {ipin.sym} 2700 -860 0 0 {name=p1 sim_pinnumber=1 lab=trim0}
C {ipin.sym} 2700 -820 0 0 {name=p2 sim_pinnumber=2 lab=trim1}
C {ipin.sym} 2700 -780 0 0 {name=p3 sim_pinnumber=3 lab=trim2}
C {ipin.sym} 2700 -740 0 0 {name=p4 sim_pinnumber=4 lab=trim3}
C {opin.sym} 2700 -700 0 0 {name=p5 sim_pinnumber=5 lab=t0}
C {opin.sym} 2700 -660 0 0 {name=p6 sim_pinnumber=6 lab=t1}
C {opin.sym} 2700 -620 0 0 {name=p7 sim_pinnumber=7 lab=t2}
C {opin.sym} 2700 -580 0 0 {name=p8 sim_pinnumber=8 lab=t3}
C {opin.sym} 2700 -540 0 0 {name=p9 sim_pinnumber=9 lab=tb0}
C {opin.sym} 2700 -500 0 0 {name=p10 sim_pinnumber=10 lab=tb1}
C {opin.sym} 2700 -460 0 0 {name=p11 sim_pinnumber=11 lab=tb2}
C {opin.sym} 2700 -420 0 0 {name=p12 sim_pinnumber=12 lab=tb3}
C {iopin.sym} 2700 -380 0 0 {name=p13 sim_pinnumber=13 lab=vdd}
C {iopin.sym} 2700 -340 0 0 {name=p14 sim_pinnumber=14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MPB0
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 100 -350 0 0 {name=MNB0
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPT0
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MNT0
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MPB1
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MNB1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPT1
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MNT1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MPB2
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=MNB2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPT2
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1600 -350 0 0 {name=MNT2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=MPB3
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -350 0 0 {name=MNB3
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MPT3
L=0.5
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
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -350 0 0 {name=MNT3
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {lab_pin.sym} 120 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -520 0 0 {name=l2 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 40 -600 0 0 {name=l3 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 160 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -430 0 0 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 120 -270 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -350 0 0 {name=l7 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 160 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -680 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -520 0 0 {name=l10 sig_type=std_logic lab=t0}
C {lab_pin.sym} 340 -600 0 0 {name=l11 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 460 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -430 0 0 {name=l13 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 -270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -350 0 0 {name=l15 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 460 -350 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -680 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -520 0 0 {name=l18 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 640 -600 0 0 {name=l19 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 760 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -430 0 0 {name=l21 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 720 -270 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -350 0 0 {name=l23 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 760 -350 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -680 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -520 0 0 {name=l26 sig_type=std_logic lab=t1}
C {lab_pin.sym} 940 -600 0 0 {name=l27 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1060 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -430 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -350 0 0 {name=l31 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1060 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -680 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -520 0 0 {name=l34 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1240 -600 0 0 {name=l35 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1360 -600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -430 0 0 {name=l37 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1320 -270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -350 0 0 {name=l39 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1360 -350 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -680 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -520 0 0 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1540 -600 0 0 {name=l43 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1660 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -430 0 0 {name=l45 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -350 0 0 {name=l47 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1660 -350 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -680 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -520 0 0 {name=l50 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1840 -600 0 0 {name=l51 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1960 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -430 0 0 {name=l53 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1920 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -350 0 0 {name=l55 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1960 -350 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -680 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -520 0 0 {name=l58 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2140 -600 0 0 {name=l59 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2260 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -430 0 0 {name=l61 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2220 -270 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -350 0 0 {name=l63 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2260 -350 0 1 {name=l64 sig_type=std_logic lab=vss}
