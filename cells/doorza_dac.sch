v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HEAD P SWITCHES} 60 -640 0 0 0.4 0.4 {}
T {lvt, 224 Ohm at ss cold, long against leakage with vdd down} 211 -392 0 0 0.2 0.2 {}
T {226 Ohm at ss, 1.5 V} 211 -92 0 0 0.2 0.2 {}
T {HEAD N SWITCHES} 880 -640 0 0 0.4 0.4 {}
T {copy of MPP} 989 -392 0 1 0.2 0.2 {}
T {copy of MNP} 989 -92 0 1 0.2 0.2 {}
T {JOINING GATE} 420 -640 0 0 0.4 0.4 {}
T {every pfet well on vrefp, the highest level it passes, so no well diode conducts with vdd off} 60 -700 0 0 0.25 0.25 {}
T {lvt pair, 8 kOhm at ss} 491 -242 0 0 0.2 0.2 {}
T {small gate charge} 709 -242 0 1 0.2 0.2 {}
N 100 -420 160 -420 {}
N 100 -120 160 -120 {}
N 200 -390 200 -330 {}
N 200 -330 200 -270 {}
N 200 -270 200 -190 {}
N 200 -190 200 -150 {}
N 80 -270 200 -270 {}
N 200 -420 280 -420 {}
N 200 -120 280 -120 {}
N 1040 -420 1100 -420 {}
N 1040 -120 1100 -120 {}
N 1000 -390 1000 -330 {}
N 1000 -330 1000 -270 {}
N 1000 -270 1000 -210 {}
N 1000 -210 1000 -150 {}
N 1000 -270 1120 -270 {}
N 940 -420 1000 -420 {}
N 940 -120 1000 -120 {}
N 200 -520 200 -450 {}
N 200 -520 1000 -520 {}
N 1000 -520 1000 -450 {}
N 120 -520 200 -520 {}
N 200 -90 200 -40 {}
N 200 -40 1000 -40 {}
N 1000 -90 1000 -40 {}
N 120 -40 200 -40 {}
N 400 -270 440 -270 {}
N 760 -270 800 -270 {}
N 200 -330 480 -330 {}
N 480 -330 480 -300 {}
N 720 -330 1000 -330 {}
N 720 -330 720 -300 {}
N 480 -240 480 -210 {}
N 480 -210 1000 -210 {}
N 720 -240 720 -190 {}
N 200 -190 720 -190 {}
N 480 -270 540 -270 {}
N 660 -270 720 -270 {}
C {iopin.sym} 80 -270 0 1 {name=p1 sim_pinnumber=1 lab=headp}
C {iopin.sym} 1120 -270 0 0 {name=p2 sim_pinnumber=2 lab=headn}
C {iopin.sym} 120 -520 0 1 {name=p3 sim_pinnumber=3 lab=vrefp}
C {iopin.sym} 120 -40 0 1 {name=p4 sim_pinnumber=4 lab=vrefn}
C {ipin.sym} 1100 -120 0 1 {name=p5 sim_pinnumber=5 lab=up}
C {ipin.sym} 100 -420 0 0 {name=p6 sim_pinnumber=6 lab=upb}
C {ipin.sym} 100 -120 0 0 {name=p7 sim_pinnumber=7 lab=dn}
C {ipin.sym} 1100 -420 0 1 {name=p8 sim_pinnumber=8 lab=dnb}
C {ipin.sym} 400 -270 0 0 {name=p9 sim_pinnumber=9 lab=join}
C {ipin.sym} 800 -270 0 1 {name=p10 sim_pinnumber=10 lab=joinb}
C {lab_pin.sym} 280 -420 0 1 {name=l5 sig_type=std_logic lab=vrefp}
C {iopin.sym} 280 -120 0 0 {name=p12 sim_pinnumber=11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -420 0 0 {name=MPP
L=0.75
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 0 0 {name=MNP
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -420 0 1 {name=MPN
L=0.75
W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -120 0 1 {name=MNN
L=0.15
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -270 0 0 {name=MNJ
L=0.15
W=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -270 0 1 {name=MPJ
L=0.35
W=3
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
C {lab_pin.sym} 940 -420 0 0 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 940 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -270 0 0 {name=l4 sig_type=std_logic lab=vrefp}
