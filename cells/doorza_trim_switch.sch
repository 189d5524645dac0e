v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING SIDE} 80 -560 0 0 0.4 0.4 {}
T {OUTPUT SIDE} 620 -560 0 0 0.4 0.4 {}
T {nfet only: no well that a live input could forward-bias with vdd off} 80 -640 0 0 0.2 0.2 {}
T {body effect leaves the summing-side switch about 0.2 V of drive at ss cold} 80 -620 0 0 0.2 0.2 {}
T {lvt, 3.5 kOhm at ss cold; sum on the two inner drains} 290 -330 0 0 0.2 0.2 {}
T {only parks the plate; minimum, long against leakage} 790 -330 0 0 0.2 0.2 {}
N 220 -330 220 -380 {}
N 220 -270 220 -220 {}
N 180 -300 140 -300 {}
N 220 -300 260 -300 {}
N 720 -330 720 -380 {}
N 720 -270 720 -220 {}
N 680 -300 640 -300 {}
N 720 -300 760 -300 {}
C {iopin.sym} 1200 -860 0 0 {name=p1 sim_pinnumber=1 lab=sum}
C {iopin.sym} 1200 -820 0 0 {name=p2 sim_pinnumber=2 lab=out}
C {iopin.sym} 1200 -780 0 0 {name=p3 sim_pinnumber=3 lab=a}
C {ipin.sym} 1200 -740 0 0 {name=p4 sim_pinnumber=4 lab=t}
C {ipin.sym} 1200 -700 0 0 {name=p5 sim_pinnumber=5 lab=tb}
C {iopin.sym} 1200 -660 0 0 {name=p6 sim_pinnumber=6 lab=vdd}
C {iopin.sym} 1200 -620 0 0 {name=p7 sim_pinnumber=7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MS
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MP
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

C {lab_pin.sym} 220 -380 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 220 -220 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 140 -300 0 0 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 260 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -380 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -220 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -300 0 0 {name=l7 sig_type=std_logic lab=tb}
C {lab_pin.sym} 760 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
