v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P SIDE} 80 -560 0 0 0.4 0.4 {}
T {N SIDE} 400 -560 0 0 0.4 0.4 {}
T {lvt; on the 0.9 V common mode 1.8 kOhm at tt, 0.83 kOhm at ff hot and 190 kOhm at ss cold (body effect)} 80 -600 0 0 0.2 0.2 {}
T {nfet only: no well that a live input or reference could forward-bias with vdd off} 80 -620 0 0 0.2 0.2 {}
T {minimum diffusion keeps the summing-node leakage at picoamps} 80 -640 0 0 0.2 0.2 {}
N 220 -330 220 -400 {}
N 220 -270 220 -200 {}
N 180 -300 140 -300 {}
N 220 -300 260 -300 {}
N 540 -330 540 -400 {}
N 540 -270 540 -200 {}
N 500 -300 460 -300 {}
N 540 -300 580 -300 {}
C {iopin.sym} 800 -560 0 0 {name=p1 sim_pinnumber=1 lab=sump}
C {iopin.sym} 800 -520 0 0 {name=p2 sim_pinnumber=2 lab=outp}
C {iopin.sym} 800 -480 0 0 {name=p3 sim_pinnumber=3 lab=sumn}
C {iopin.sym} 800 -440 0 0 {name=p4 sim_pinnumber=4 lab=outn}
C {ipin.sym} 800 -400 0 0 {name=p5 sim_pinnumber=5 lab=rst}
C {iopin.sym} 800 -360 0 0 {name=p6 sim_pinnumber=6 lab=vss}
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

C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 0 {name=MNRN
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

C {lab_pin.sym} 220 -400 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -200 0 0 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 140 -300 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 260 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -400 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 460 -300 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
