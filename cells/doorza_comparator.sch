v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} -200 -800 0 0 0.4 0.4 {}
T {latch, fast regeneration} 389 -572 0 1 0.2 0.2 {}
T {as M5} 811 -572 0 0 0.2 0.2 {}
T {latch, fast regeneration} 389 -412 0 1 0.2 0.2 {}
T {as M3} 811 -412 0 0 0.2 0.2 {}
T {4 um2, offset} 411 -272 0 0 0.2 0.2 {}
T {4 um2, offset} 789 -272 0 1 0.2 0.2 {}
T {tail switch} 611 -132 0 0 0.2 0.2 {}
T {output reset} 131 -572 0 0 0.2 0.2 {}
T {drain reset, no memory} -169 -572 0 0 0.2 0.2 {}
T {as M7} 1069 -572 0 1 0.2 0.2 {}
T {as M9} 1369 -572 0 1 0.2 0.2 {}
T {OUTPUT INVERTERS} 1760 -800 0 0 0.4 0.4 {}
T {state-free load} 1931 -612 0 0 0.2 0.2 {}
T {as M19} 2231 -612 0 0 0.2 0.2 {}
T {state-free load} 1931 -42 0 0 0.2 0.2 {}
T {as M21} 2231 -42 0 0 0.2 0.2 {}
T {M19 to M22 give the StrongARM outputs a load that does not depend on the latch state.
Driving the NAND gates directly gave about 1 mV of hysteresis toward the last decision.} 1760 260 0 0 0.25 0.25 {}
T {SR LATCH} 2480 -800 0 0 0.4 0.4 {}
T {small, light load} 2631 -572 0 0 0.2 0.2 {}
T {mirror of set side} 2571 -122 0 0 0.2 0.2 {}
N 400 -570 400 -530 {}
N 400 -530 400 -470 {}
N 400 -410 400 -370 {}
N 400 -370 400 -330 {}
N 400 -270 400 -240 {}
N 400 -240 600 -240 {}
N 600 -240 800 -240 {}
N 800 -270 800 -240 {}
N 800 -570 800 -510 {}
N 800 -510 800 -470 {}
N 800 -410 800 -370 {}
N 800 -370 800 -330 {}
N 600 -240 600 -190 {}
N 440 -600 480 -600 {}
N 480 -600 480 -510 {}
N 480 -510 480 -440 {}
N 440 -440 480 -440 {}
N 720 -600 760 -600 {}
N 720 -600 720 -530 {}
N 720 -530 720 -440 {}
N 720 -440 760 -440 {}
N 400 -530 720 -530 {}
N 480 -510 800 -510 {}
N 120 -570 120 -530 {}
N 120 -530 400 -530 {}
N 1080 -570 1080 -510 {}
N 800 -510 1080 -510 {}
N -180 -570 -180 -370 {}
N -180 -370 400 -370 {}
N 1380 -570 1380 -370 {}
N 800 -370 1380 -370 {}
N 40 -600 80 -600 {}
N -260 -600 -220 -600 {}
N 1120 -600 1160 -600 {}
N 1420 -600 1460 -600 {}
N 300 -300 360 -300 {}
N 840 -300 900 -300 {}
N 500 -160 560 -160 {}
N -180 -700 -180 -630 {}
N 120 -700 120 -630 {}
N 400 -700 400 -630 {}
N 800 -700 800 -630 {}
N 1080 -700 1080 -630 {}
N 1380 -700 1380 -630 {}
N 340 -600 400 -600 {}
N 800 -600 860 -600 {}
N 120 -600 180 -600 {}
N -180 -600 -120 -600 {}
N 1020 -600 1080 -600 {}
N 1320 -600 1380 -600 {}
N 340 -440 400 -440 {}
N 800 -440 860 -440 {}
N 400 -300 460 -300 {}
N 740 -300 800 -300 {}
N 600 -160 660 -160 {}
N 600 -130 600 -80 {}
N 540 -80 600 -80 {}
N 1860 -640 1880 -640 {}
N 1860 -640 1860 -570 {}
N 1860 -570 1860 -500 {}
N 1860 -500 1880 -500 {}
N 1840 -570 1860 -570 {}
N 1920 -610 1920 -570 {}
N 1920 -570 1920 -530 {}
N 1920 -640 1980 -640 {}
N 1920 -500 1980 -500 {}
N 1920 -700 1920 -670 {}
N 1920 -470 1920 -440 {}
N 2160 -640 2180 -640 {}
N 2160 -640 2160 -570 {}
N 2160 -570 2160 -500 {}
N 2160 -500 2180 -500 {}
N 2140 -570 2160 -570 {}
N 2220 -610 2220 -570 {}
N 2220 -570 2220 -530 {}
N 2220 -640 2280 -640 {}
N 2220 -500 2280 -500 {}
N 2220 -700 2220 -670 {}
N 2220 -470 2220 -440 {}
N 1920 -570 2140 -570 {}
N 1920 -440 2220 -440 {}
N 2220 -440 2260 -440 {}
N 1860 -70 1880 -70 {}
N 1860 -70 1860 0 {}
N 1860 0 1860 70 {}
N 1860 70 1880 70 {}
N 1840 0 1860 0 {}
N 1920 -40 1920 0 {}
N 1920 0 1920 40 {}
N 1920 -70 1980 -70 {}
N 1920 70 1980 70 {}
N 1920 -130 1920 -100 {}
N 1920 100 1920 130 {}
N 2160 -70 2180 -70 {}
N 2160 -70 2160 0 {}
N 2160 0 2160 70 {}
N 2160 70 2180 70 {}
N 2140 0 2160 0 {}
N 2220 -40 2220 0 {}
N 2220 0 2220 40 {}
N 2220 -70 2280 -70 {}
N 2220 70 2280 70 {}
N 2220 -130 2220 -100 {}
N 2220 100 2220 130 {}
N 1920 0 2140 0 {}
N 1880 -130 1920 -130 {}
N 1920 -130 2220 -130 {}
N 1880 130 1920 130 {}
N 1920 130 2220 130 {}
N 2620 -570 2620 -540 {}
N 2620 -540 2880 -540 {}
N 2880 -570 2880 -540 {}
N 2880 -540 2880 -510 {}
N 2880 -510 2880 -480 {}
N 2880 -420 2880 -380 {}
N 2540 -600 2580 -600 {}
N 2540 -600 2540 -450 {}
N 2540 -450 2840 -450 {}
N 2920 -600 3020 -600 {}
N 3020 -600 3020 -350 {}
N 2920 -350 3020 -350 {}
N 2620 -660 2620 -630 {}
N 2620 -660 2880 -660 {}
N 2880 -660 2880 -630 {}
N 2580 -660 2620 -660 {}
N 2880 -320 2880 -290 {}
N 2620 -600 2680 -600 {}
N 2820 -600 2880 -600 {}
N 2880 -450 2940 -450 {}
N 2820 -350 2880 -350 {}
N 2560 -120 2560 -90 {}
N 2560 -90 2820 -90 {}
N 2820 -120 2820 -90 {}
N 2820 -90 2820 -60 {}
N 2820 -60 2820 -30 {}
N 2820 30 2820 70 {}
N 2480 -150 2520 -150 {}
N 2480 -150 2480 0 {}
N 2480 0 2780 0 {}
N 2860 -150 2960 -150 {}
N 2960 -150 2960 100 {}
N 2860 100 2960 100 {}
N 2560 -210 2560 -180 {}
N 2560 -210 2820 -210 {}
N 2820 -210 2820 -180 {}
N 2520 -210 2560 -210 {}
N 2820 130 2820 160 {}
N 2560 -150 2620 -150 {}
N 2760 -150 2820 -150 {}
N 2820 0 2880 0 {}
N 2760 100 2820 100 {}
N 2220 -570 2400 -570 {}
N 2400 -570 2400 -450 {}
N 2400 -450 2540 -450 {}
N 2220 0 2480 0 {}
N 2880 -510 3200 -510 {}
N 3200 -510 3200 -300 {}
N 3200 -300 3200 190 {}
N 2960 190 3200 190 {}
N 2960 100 2960 190 {}
N 2820 -60 3020 -60 {}
N 3020 -350 3020 -60 {}
N 3020 -60 3080 -60 {}
N 3200 -300 3260 -300 {}
N -260 -700 -180 -700 {}
N -180 -700 120 -700 {}
N 120 -700 400 -700 {}
N 400 -700 800 -700 {}
N 800 -700 1080 -700 {}
N 1080 -700 1380 -700 {}
N 1380 -700 1920 -700 {}
N 1920 -700 2220 -700 {}
C {ipin.sym} 300 -300 0 0 {name=p1 sim_pinnumber=1 lab=inp}
C {ipin.sym} 900 -300 0 1 {name=p2 sim_pinnumber=2 lab=inn}
C {ipin.sym} 500 -160 0 0 {name=p3 sim_pinnumber=3 lab=ck}
C {opin.sym} 3260 -300 0 0 {name=p4 sim_pinnumber=4 lab=q}
C {opin.sym} 3080 -60 0 0 {name=p5 sim_pinnumber=5 lab=qb}
C {iopin.sym} -260 -700 0 1 {name=p6 sim_pinnumber=6 lab=vdd}
C {iopin.sym} 540 -80 0 1 {name=p7 sim_pinnumber=7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 1 {name=M5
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -600 0 0 {name=M6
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -440 0 1 {name=M3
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -440 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=M1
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 1 {name=M2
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -160 0 0 {name=M0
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M7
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=M9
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 1 {name=M8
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 1 {name=M10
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -640 0 0 {name=M19p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=M19n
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -640 0 0 {name=M20p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=M20n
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -70 0 0 {name=M21p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 70 0 0 {name=M21n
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -70 0 0 {name=M22p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 70 0 0 {name=M22n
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=M11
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -600 0 1 {name=M12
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -450 0 0 {name=M13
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -350 0 1 {name=M14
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -150 0 0 {name=M15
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
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -150 0 1 {name=M16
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M17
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 100 0 1 {name=M18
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
spiceprefix=X}
C {lab_wire.sym} 500 -240 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_wire.sym} 250 -530 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 950 -510 0 0 {name=l3 sig_type=std_logic lab=out_n}
C {lab_wire.sym} 0 -370 0 0 {name=l4 sig_type=std_logic lab=first_p}
C {lab_wire.sym} 1200 -370 0 0 {name=l5 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 40 -600 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} -260 -600 0 0 {name=l7 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1160 -600 0 1 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1460 -600 0 1 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 340 -600 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -600 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -600 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -600 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -600 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -440 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -440 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -640 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -500 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -640 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -570 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 2060 -570 0 0 {name=l26 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 2260 -440 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -70 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 70 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -70 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=out_n}
C {lab_wire.sym} 2060 0 0 0 {name=l33 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 1880 -130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2880 -400 0 0 {name=l36 sig_type=std_logic lab=set_stack}
C {lab_pin.sym} 2580 -660 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 -290 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 -450 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -350 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2820 50 0 0 {name=l43 sig_type=std_logic lab=reset_stack}
C {lab_pin.sym} 2520 -210 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 160 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -150 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -150 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 100 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2300 -570 0 0 {name=l50 sig_type=std_logic lab=set_n}
C {lab_wire.sym} 2340 0 0 0 {name=l51 sig_type=std_logic lab=reset_n}
