v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -700 0 0 0.4 0.4 {}
T {5 uA bias diode} 69 -132 0 1 0.2 0.2 {}
T {1 uA to load bias} 271 -132 0 0 0.2 0.2 {}
T {load bias, 0.32 of M3} 271 -492 0 0 0.2 0.2 {}
T {CMFB} 520 -700 0 0 0.4 0.4 {}
T {low gm, slows CM loop} 631 -272 0 0 0.2 0.2 {}
T {low gm, slows CM loop} 929 -272 0 1 0.2 0.2 {}
T {1.6 uA CMFB tail} 791 -132 0 0 0.2 0.2 {}
T {CMFB diode, drives cmc} 631 -492 0 0 0.2 0.2 {}
T {balances MM1} 929 -492 0 1 0.2 0.2 {}
T {FIRST STAGE} 1200 -700 0 0 0.4 0.4 {}
T {0.8 uA CMFB share, low gm} 1231 -492 0 0 0.2 0.2 {}
T {240 um2, 3.3 uA, low gm/ID} 1531 -492 0 0 0.2 0.2 {}
T {180 um2, offset and flicker} 1531 -272 0 0 0.2 0.2 {}
T {180 um2, offset and flicker} 1869 -272 0 1 0.2 0.2 {}
T {240 um2, 3.3 uA, low gm/ID} 1869 -492 0 1 0.2 0.2 {}
T {0.8 uA CMFB share, low gm} 2169 -492 0 1 0.2 0.2 {}
T {8 uA tail} 1711 -132 0 0 0.2 0.2 {}
T {SECOND STAGE AND COMMON-MODE SENSE} 2400 -700 0 0 0.4 0.4 {}
T {Miller, 1.27 pF} 2488 -378 0 1 0.2 0.2 {}
T {25 kOhm, LHP zero near crossover} 2488 -238 0 1 0.2 0.2 {}
T {10 uA, wide for swing} 2731 -372 0 0 0.2 0.2 {}
T {10 uA sink} 2731 -132 0 0 0.2 0.2 {}
T {1 MOhm CM sense, light load} 2965 -165 0 0 0.2 0.2 {}
T {100 fF, cancels sense pole} 3165 -165 0 0 0.2 0.2 {}
T {1 MOhm CM sense, light load} 3405 -165 0 0 0.2 0.2 {}
T {100 fF, cancels sense pole} 3605 -165 0 0 0.2 0.2 {}
T {Miller, 1.27 pF} 3788 -418 0 1 0.2 0.2 {}
T {25 kOhm, LHP zero near crossover} 3788 -332 0 1 0.2 0.2 {}
T {10 uA, wide for swing} 4031 -422 0 0 0.2 0.2 {}
T {10 uA sink} 4031 -132 0 0 0.2 0.2 {}
N 120 -160 170 -160 {}
N 170 -160 220 -160 {}
N 80 -220 80 -190 {}
N 20 -220 80 -220 {}
N 80 -220 170 -220 {}
N 170 -220 170 -160 {}
N 80 -130 80 -80 {}
N 260 -130 260 -80 {}
N 20 -160 80 -160 {}
N 260 -160 320 -160 {}
N 260 -460 260 -190 {}
N 260 -490 260 -460 {}
N 200 -520 220 -520 {}
N 160 -520 200 -520 {}
N 200 -520 200 -460 {}
N 200 -460 260 -460 {}
N 260 -600 260 -550 {}
N 260 -520 320 -520 {}
N 540 -300 580 -300 {}
N 980 -300 1020 -300 {}
N 620 -270 620 -240 {}
N 620 -240 780 -240 {}
N 780 -240 940 -240 {}
N 940 -270 940 -240 {}
N 780 -240 780 -190 {}
N 700 -160 740 -160 {}
N 780 -130 780 -80 {}
N 620 -300 680 -300 {}
N 880 -300 940 -300 {}
N 780 -160 840 -160 {}
N 620 -490 620 -460 {}
N 620 -460 620 -330 {}
N 560 -520 580 -520 {}
N 520 -520 560 -520 {}
N 560 -520 560 -460 {}
N 560 -460 620 -460 {}
N 940 -490 940 -460 {}
N 940 -460 940 -330 {}
N 980 -520 1000 -520 {}
N 1000 -520 1000 -460 {}
N 940 -460 1000 -460 {}
N 620 -600 620 -550 {}
N 940 -600 940 -550 {}
N 620 -520 680 -520 {}
N 880 -520 940 -520 {}
N 1420 -300 1480 -300 {}
N 1920 -300 1980 -300 {}
N 1520 -270 1520 -240 {}
N 1520 -240 1700 -240 {}
N 1700 -240 1880 -240 {}
N 1880 -270 1880 -240 {}
N 1700 -240 1700 -190 {}
N 1620 -160 1660 -160 {}
N 1700 -130 1700 -80 {}
N 1700 -160 1760 -160 {}
N 1520 -300 1580 -300 {}
N 1820 -300 1880 -300 {}
N 1140 -520 1180 -520 {}
N 2220 -520 2260 -520 {}
N 1440 -520 1480 -520 {}
N 1920 -520 1960 -520 {}
N 1220 -600 1220 -550 {}
N 1220 -520 1280 -520 {}
N 1520 -600 1520 -550 {}
N 1520 -520 1580 -520 {}
N 1880 -600 1880 -550 {}
N 1820 -520 1880 -520 {}
N 2180 -600 2180 -550 {}
N 2120 -520 2180 -520 {}
N 1520 -490 1520 -400 {}
N 1520 -400 1520 -330 {}
N 1220 -490 1220 -400 {}
N 1220 -400 1520 -400 {}
N 1520 -400 2500 -400 {}
N 2500 -400 2680 -400 {}
N 1880 -490 1880 -450 {}
N 1880 -450 1880 -330 {}
N 2180 -490 2180 -450 {}
N 1880 -450 2180 -450 {}
N 2180 -450 3800 -450 {}
N 3800 -450 3980 -450 {}
N 2500 -400 2500 -380 {}
N 2500 -320 2500 -290 {}
N 2420 -260 2480 -260 {}
N 2500 -230 2720 -230 {}
N 2720 -370 2720 -330 {}
N 2720 -330 2720 -270 {}
N 2720 -270 2720 -230 {}
N 2720 -230 2720 -190 {}
N 2720 -330 2800 -330 {}
N 2720 -600 2720 -430 {}
N 2720 -400 2780 -400 {}
N 2640 -160 2680 -160 {}
N 2720 -130 2720 -80 {}
N 2720 -160 2780 -160 {}
N 2720 -270 2960 -270 {}
N 2960 -270 3160 -270 {}
N 3400 -270 3600 -270 {}
N 3600 -270 3800 -270 {}
N 3800 -270 4020 -270 {}
N 2960 -210 2960 -180 {}
N 3160 -210 3160 -180 {}
N 3400 -210 3400 -180 {}
N 3600 -210 3600 -180 {}
N 2960 -180 3160 -180 {}
N 3160 -180 3400 -180 {}
N 3400 -180 3600 -180 {}
N 3600 -180 3660 -180 {}
N 2900 -240 2940 -240 {}
N 3340 -240 3380 -240 {}
N 3800 -450 3800 -420 {}
N 3800 -360 3800 -330 {}
N 3720 -300 3780 -300 {}
N 4020 -420 4020 -330 {}
N 4020 -330 4020 -270 {}
N 4020 -270 4020 -190 {}
N 4020 -330 4100 -330 {}
N 4020 -600 4020 -480 {}
N 4020 -450 4080 -450 {}
N 3940 -160 3980 -160 {}
N 4020 -130 4020 -80 {}
N 4020 -160 4080 -160 {}
N 200 -600 260 -600 {}
N 260 -600 620 -600 {}
N 620 -600 940 -600 {}
N 940 -600 1220 -600 {}
N 1220 -600 1520 -600 {}
N 1520 -600 1880 -600 {}
N 1880 -600 2180 -600 {}
N 2180 -600 2720 -600 {}
N 2720 -600 4020 -600 {}
N 20 -80 80 -80 {}
N 80 -80 260 -80 {}
N 260 -80 780 -80 {}
N 780 -80 1700 -80 {}
N 1700 -80 2720 -80 {}
N 2720 -80 4020 -80 {}
C {ipin.sym} 1420 -300 0 0 {name=p1 sim_pinnumber=1 lab=inp}
C {ipin.sym} 1980 -300 0 1 {name=p2 sim_pinnumber=2 lab=inn}
C {opin.sym} 2800 -330 0 0 {name=p3 sim_pinnumber=3 lab=outp}
C {opin.sym} 4100 -330 0 0 {name=p4 sim_pinnumber=4 lab=outn}
C {ipin.sym} 1020 -300 0 1 {name=p5 sim_pinnumber=5 lab=vcm}
C {opin.sym} 3660 -180 0 0 {name=p6 sim_pinnumber=6 lab=cms}
C {ipin.sym} 540 -300 0 0 {name=p7 sim_pinnumber=7 lab=cmg}
C {ipin.sym} 20 -220 0 0 {name=p8 sim_pinnumber=8 lab=ibias}
C {iopin.sym} 200 -600 0 1 {name=p9 sim_pinnumber=9 lab=vdd}
C {iopin.sym} 20 -80 0 1 {name=p10 sim_pinnumber=10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 1 {name=MB
L=2
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MBP
L=4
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -520 0 0 {name=MPB
L=8
W=9.6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=ME1
L=4
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -300 0 1 {name=ME2
L=4
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=ME3
L=2.5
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -520 0 0 {name=MM1
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -520 0 1 {name=MM2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -520 0 0 {name=M3C
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -520 0 0 {name=M3
L=8
W=30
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=M1
L=5
W=36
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 1 {name=M2
L=5
W=36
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -520 0 1 {name=M4
L=8
W=30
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -520 0 1 {name=M4C
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 0 {name=MT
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
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -350 0 0 {name=CC1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -260 0 0 {name=RZ1
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=M5
L=1.5
W=24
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -160 0 0 {name=M7
L=2
W=10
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
C {sky130_fd_pr/res_high_po_0p35.sym} 2960 -240 0 0 {name=RS1
L=1103
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -240 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 -240 0 0 {name=RS2
L=1103
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -240 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -390 0 0 {name=CC2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3800 -300 0 0 {name=RZ2
L=52
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -450 0 0 {name=M6
L=1.5
W=24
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 -160 0 0 {name=M8
L=2
W=10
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
C {lab_pin.sym} 20 -160 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -520 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -520 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 680 -240 0 0 {name=l5 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 700 -160 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -160 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -520 0 0 {name=l10 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 940 -400 0 0 {name=l11 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 680 -520 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -520 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1600 -240 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 -160 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1760 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -520 0 0 {name=l19 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2260 -520 0 1 {name=l20 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1440 -520 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1960 -520 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -520 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -520 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -520 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -520 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1300 -400 0 0 {name=l27 sig_type=std_logic lab=firstn}
C {lab_wire.sym} 2280 -450 0 0 {name=l28 sig_type=std_logic lab=firstp}
C {lab_wire.sym} 2500 -295 0 0 {name=l29 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 2420 -260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -400 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2640 -160 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2780 -160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -240 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 -240 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3800 -345 0 0 {name=l36 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 3720 -300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 -450 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -160 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4080 -160 0 1 {name=l40 sig_type=std_logic lab=vss}
