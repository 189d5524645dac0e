v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER CORE} 200 -720 0 0 0.4 0.4 {}
T {lvt for 1.5 V headroom} 289 -492 0 1 0.2 0.2 {}
T {64 um2, matches MP3} 711 -492 0 0 0.2 0.2 {}
T {lvt like OTA pair} 289 -272 0 1 0.2 0.2 {}
T {K = 4 units} 711 -272 0 0 0.2 0.2 {}
T {unit of MN1} 991 -272 0 0 0.2 0.2 {}
T {unit of MN1} 1271 -272 0 0 0.2 0.2 {}
T {unit of MN1} 1551 -272 0 0 0.2 0.2 {}
T {sets 5 uA, tracks 1/R^2} 1135 -128 0 0 0.2 0.2 {}
T {START-UP} 1700 -720 0 0 0.4 0.4 {}
T {weak pull-up, 0.3 uA idle} 1831 -512 0 0 0.2 0.2 {}
T {second half of pull-up} 1831 -412 0 0 0.2 0.2 {}
T {core copy holds kick low} 1831 -272 0 0 0.2 0.2 {}
T {small, off once core runs} 2131 -332 0 0 0.2 0.2 {}
T {BIAS OUTPUTS} 2300 -720 0 0 0.4 0.4 {}
T {1:1 copy of MP4} 2389 -492 0 1 0.2 0.2 {}
T {1:1 copy of MP4} 2651 -492 0 0 0.2 0.2 {}
T {COMMON-MODE DIVIDER} 200 40 0 0 0.4 0.4 {}
T {8 matched 300 kOhm units, 0.33 uA from vrefp} 200 280 0 0 0.25 0.25 {}
T {1.5 pF, vcm noise} 915 312 0 0 0.2 0.2 {}
T {lvt, W/L 40, moves vcm 0.15 mV} 1651 268 0 0 0.2 0.2 {}
T {ENABLE} 2900 -720 0 0 0.4 0.4 {}
T {L 0.5, low leakage} 3031 -272 0 0 0.2 0.2 {}
T {L 0.5, low leakage} 3331 -272 0 0 0.2 0.2 {}
T {SLEEP CLAMPS} 3600 -720 0 0 0.4 0.4 {}
T {small, beats the core} 3731 -492 0 0 0.2 0.2 {}
T {small, beats the core} 3731 -272 0 0 0.2 0.2 {}
T {clears the kick} 3981 -272 0 0 0.2 0.2 {}
T {holds OTA mirrors off} 4231 -272 0 0 0.2 0.2 {}
T {holds OTA mirrors off} 4481 -272 0 0 0.2 0.2 {}
T {The kick pull-up is switched by enb and the kick is grounded in sleep, so the start-up draws
nothing asleep and fires whenever en rises with the core at zero current, not only on a supply ramp.
MCUT is driven from the vdd buffer so that it is also off while vdd is down and vrefp is live.} 2900 -160 0 0 0.25 0.25 {}
N 340 -520 600 -520 {}
N 600 -520 660 -520 {}
N 600 -520 600 -450 {}
N 600 -450 700 -450 {}
N 340 -300 400 -300 {}
N 400 -300 660 -300 {}
N 400 -380 400 -300 {}
N 300 -380 400 -380 {}
N 300 -490 300 -380 {}
N 300 -380 300 -330 {}
N 700 -490 700 -450 {}
N 700 -450 700 -400 {}
N 700 -400 700 -330 {}
N 700 -400 980 -400 {}
N 980 -400 1260 -400 {}
N 1260 -400 1540 -400 {}
N 980 -400 980 -330 {}
N 900 -300 940 -300 {}
N 1260 -400 1260 -330 {}
N 1180 -300 1220 -300 {}
N 1540 -400 1540 -330 {}
N 1460 -300 1500 -300 {}
N 700 -270 700 -230 {}
N 700 -300 760 -300 {}
N 980 -270 980 -230 {}
N 980 -300 1040 -300 {}
N 1260 -270 1260 -230 {}
N 1260 -300 1320 -300 {}
N 1540 -270 1540 -230 {}
N 1540 -300 1600 -300 {}
N 700 -230 980 -230 {}
N 980 -230 1120 -230 {}
N 1120 -230 1260 -230 {}
N 1260 -230 1540 -230 {}
N 1120 -230 1120 -200 {}
N 1120 -140 1120 -80 {}
N 1060 -170 1100 -170 {}
N 300 -270 300 -80 {}
N 240 -520 300 -520 {}
N 700 -520 760 -520 {}
N 240 -300 300 -300 {}
N 300 -620 300 -550 {}
N 700 -620 700 -550 {}
N 1820 -620 1820 -570 {}
N 1820 -510 1820 -470 {}
N 1820 -410 1820 -360 {}
N 1820 -360 1820 -330 {}
N 1820 -360 2080 -360 {}
N 1740 -540 1780 -540 {}
N 1740 -540 1740 -490 {}
N 1740 -490 1740 -440 {}
N 1740 -440 1780 -440 {}
N 1700 -490 1740 -490 {}
N 1740 -300 1780 -300 {}
N 1820 -270 1820 -80 {}
N 2120 -420 2120 -390 {}
N 2120 -330 2120 -300 {}
N 1820 -540 1880 -540 {}
N 1820 -440 1880 -440 {}
N 1820 -300 1880 -300 {}
N 2120 -360 2180 -360 {}
N 2440 -520 2520 -520 {}
N 2520 -520 2600 -520 {}
N 2520 -520 2520 -460 {}
N 2400 -490 2400 -420 {}
N 2340 -420 2400 -420 {}
N 2640 -490 2640 -420 {}
N 2640 -420 2700 -420 {}
N 2400 -620 2400 -550 {}
N 2640 -620 2640 -550 {}
N 2340 -520 2400 -520 {}
N 2640 -520 2700 -520 {}
N 330 200 330 240 {}
N 480 200 480 240 {}
N 630 200 630 240 {}
N 780 200 780 240 {}
N 1020 200 1020 240 {}
N 1170 200 1170 240 {}
N 1320 200 1320 240 {}
N 1470 200 1470 240 {}
N 220 180 300 180 {}
N 360 180 450 180 {}
N 510 180 600 180 {}
N 660 180 750 180 {}
N 810 180 990 180 {}
N 1050 180 1140 180 {}
N 1200 180 1290 180 {}
N 1350 180 1440 180 {}
N 1500 180 1640 180 {}
N 900 180 900 240 {}
N 900 300 900 330 {}
N 900 40 900 180 {}
N 900 40 960 40 {}
N 200 -620 300 -620 {}
N 300 -620 700 -620 {}
N 700 -620 1820 -620 {}
N 1820 -620 2400 -620 {}
N 2400 -620 2640 -620 {}
N 200 -80 300 -80 {}
N 300 -80 1120 -80 {}
N 1120 -80 1820 -80 {}
N 1640 180 1640 210 {}
N 1640 270 1640 300 {}
N 1640 300 1700 300 {}
N 1640 240 1700 240 {}
N 1600 240 1560 240 {}
N 3020 -550 3020 -580 {}
N 3020 -490 3020 -410 {}
N 3020 -410 3020 -330 {}
N 3020 -410 3100 -410 {}
N 2980 -520 2940 -520 {}
N 2940 -520 2940 -410 {}
N 2940 -410 2940 -300 {}
N 2940 -300 2980 -300 {}
N 2900 -410 2940 -410 {}
N 3020 -520 3080 -520 {}
N 3020 -300 3080 -300 {}
N 3020 -270 3020 -240 {}
N 3320 -550 3320 -580 {}
N 3320 -490 3320 -410 {}
N 3320 -410 3320 -330 {}
N 3320 -410 3400 -410 {}
N 3280 -520 3240 -520 {}
N 3240 -520 3240 -410 {}
N 3240 -410 3240 -300 {}
N 3240 -300 3280 -300 {}
N 3200 -410 3240 -410 {}
N 3320 -520 3380 -520 {}
N 3320 -300 3380 -300 {}
N 3320 -270 3320 -240 {}
N 3720 -550 3720 -580 {}
N 3720 -490 3720 -460 {}
N 3680 -520 3640 -520 {}
N 3720 -520 3780 -520 {}
N 3720 -330 3720 -360 {}
N 3680 -300 3640 -300 {}
N 3720 -270 3720 -240 {}
N 3720 -300 3800 -300 {}
N 3970 -330 3970 -360 {}
N 3930 -300 3890 -300 {}
N 3970 -270 3970 -240 {}
N 3970 -300 4050 -300 {}
N 4220 -330 4220 -360 {}
N 4180 -300 4140 -300 {}
N 4220 -270 4220 -240 {}
N 4220 -300 4300 -300 {}
N 4470 -330 4470 -360 {}
N 4430 -300 4390 -300 {}
N 4470 -270 4470 -240 {}
N 4470 -300 4550 -300 {}
C {iopin.sym} 220 180 0 1 {name=p1 sim_pinnumber=2 lab=vrefp}
C {iopin.sym} 1700 300 0 0 {name=p2 sim_pinnumber=3 lab=vrefn}
C {opin.sym} 960 40 0 0 {name=p3 sim_pinnumber=4 lab=vcm}
C {opin.sym} 2340 -420 0 1 {name=p4 sim_pinnumber=5 lab=ibias1}
C {opin.sym} 2700 -420 0 0 {name=p5 sim_pinnumber=6 lab=ibias2}
C {iopin.sym} 200 -620 0 1 {name=p6 sim_pinnumber=7 lab=vdd}
C {iopin.sym} 200 -80 0 1 {name=p7 sim_pinnumber=8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -520 0 1 {name=MP3
L=4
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -520 0 0 {name=MP4
L=4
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -300 0 1 {name=MN1
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -300 0 0 {name=MN2A
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -300 0 0 {name=MN2B
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -300 0 0 {name=MN2C
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -300 0 0 {name=MN2D
L=2
W=4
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
C {sky130_fd_pr/res_high_po.sym} 1120 -170 0 0 {name=R1
W=1
L=47.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=MS1A
L=20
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -440 0 0 {name=MS1B
L=20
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=MS2
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -360 0 0 {name=MS3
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -520 0 1 {name=MP5
L=4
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -520 0 0 {name=MP6
L=4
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
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 330 180 3 0 {name=RD1
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 480 180 3 0 {name=RD2
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 630 180 3 0 {name=RD3
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 780 180 3 0 {name=RD4
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1020 180 3 0 {name=RD5
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 180 3 0 {name=RD6
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1320 180 3 0 {name=RD7
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1470 180 3 0 {name=RD8
W=1
L=918
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 270 0 0 {name=CF model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_wire.sym} 470 -520 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 520 -300 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 -300 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 -300 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1460 -300 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 760 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 820 -230 0 0 {name=l10 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1060 -170 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -520 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -520 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1820 -490 0 0 {name=l15 sig_type=std_logic lab=pullup}
C {lab_wire.sym} 1940 -360 0 0 {name=l16 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1700 -490 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1740 -300 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 -420 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2120 -300 0 1 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1880 -540 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -440 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -460 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 -520 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 -520 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 240 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 240 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 240 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 405 180 0 0 {name=l36 sig_type=std_logic lab=dtop1}
C {lab_wire.sym} 555 180 0 0 {name=l37 sig_type=std_logic lab=dtop2}
C {lab_wire.sym} 705 180 0 0 {name=l38 sig_type=std_logic lab=dtop3}
C {lab_wire.sym} 1095 180 0 0 {name=l39 sig_type=std_logic lab=dbot1}
C {lab_wire.sym} 1245 180 0 0 {name=l40 sig_type=std_logic lab=dbot2}
C {lab_wire.sym} 1395 180 0 0 {name=l41 sig_type=std_logic lab=dbot3}
C {lab_pin.sym} 900 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 240 0 0 {name=MCUT
L=0.5
W=20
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
C {sky130_fd_pr/pfet_01v8.sym} 3000 -520 0 0 {name=MPE1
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=MNE1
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -520 0 0 {name=MPE2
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -300 0 0 {name=MNE2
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -520 0 0 {name=MPC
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
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=MNC1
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -300 0 0 {name=MNC2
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -300 0 0 {name=MNC3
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4450 -300 0 0 {name=MNC4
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
spiceprefix=X}
C {lab_pin.sym} 1700 240 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 240 0 0 {name=l44 sig_type=std_logic lab=enbuf}
C {lab_wire.sym} 1570 180 0 0 {name=l45 sig_type=std_logic lab=dbot4}
C {lab_pin.sym} 3020 -580 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -240 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 -410 0 1 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3320 -580 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -240 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 -410 0 1 {name=l55 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 3200 -410 0 0 {name=l56 sig_type=std_logic lab=enb}
C {ipin.sym} 2900 -410 0 0 {name=p8 sim_pinnumber=1 lab=en}
C {lab_pin.sym} 3720 -580 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -460 0 1 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3640 -520 0 0 {name=l59 sig_type=std_logic lab=enbuf}
C {lab_pin.sym} 3780 -520 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -360 0 1 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3640 -300 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720 -240 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 -300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3970 -360 0 1 {name=l65 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3890 -300 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3970 -240 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4050 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -360 0 1 {name=l69 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 4140 -300 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 -240 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4300 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4470 -360 0 1 {name=l73 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 4390 -300 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4470 -240 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4550 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
