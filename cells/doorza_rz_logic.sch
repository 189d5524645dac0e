v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFER AND FIRST Td STAGE} 60 -260 0 0 0.4 0.4 {}
T {small clock input} 231 -42 0 0 0.2 0.2 {}
T {drives comparator} 531 -42 0 0 0.2 0.2 {}
T {drives R1} 931 -42 0 0 0.2 0.2 {}
T {41 kOhm, Td stage} 1040 150 0 0 0.2 0.2 {}
T {54 fF, Td stage} 1215 150 0 0 0.2 0.2 {}
T {long L, low crowbar} 1451 -42 0 0 0.2 0.2 {}
T {sharpens edge} 1751 -42 0 0 0.2 0.2 {}
T {SECOND Td STAGE AND WINDOW TAPS} 60 300 0 0 0.4 0.4 {}
T {same as M3} 331 518 0 0 0.2 0.2 {}
T {equal to R1} 440 710 0 0 0.2 0.2 {}
T {equal to C1} 615 710 0 0 0.2 0.2 {}
T {same as M4} 851 518 0 0 0.2 0.2 {}
T {same as M5} 1151 518 0 0 0.2 0.2 {}
T {long L, waits for join} 1551 518 0 0 0.2 0.2 {}
T {as M22} 1851 518 0 0 0.2 0.2 {}
T {skewed, slow open} 2151 518 0 0 0.2 0.2 {}
T {skewed, fast close} 2451 518 0 0 0.2 0.2 {}
T {opens join first} 2851 518 0 0 0.2 0.2 {}
T {GATING} 60 960 0 0 0.4 0.4 {}
T {small gate} 331 1128 0 0 0.2 0.2 {}
T {small gate} 1431 1128 0 0 0.2 0.2 {}
T {small gate} 2531 1128 0 0 0.2 0.2 {}
T {LINE DRIVERS} 60 1640 0 0 0.4 0.4 {}
T {nfet gates, 90 fF} 331 1858 0 0 0.2 0.2 {}
T {lvt pfet gates, 270 fF} 731 1858 0 0 0.2 0.2 {}
T {nfet gates, 90 fF} 1231 1858 0 0 0.2 0.2 {}
T {lvt pfet gates, 270 fF} 1631 1858 0 0 0.2 0.2 {}
T {lvt nfet gates, 50 fF} 2131 1858 0 0 0.2 0.2 {}
T {lvt pfet gates, 50 fF} 2531 1858 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 60 2240 0 0 0.4 0.4 {}
T {light load on q} 331 2458 0 0 0.2 0.2 {}
T {50 fF off block} 631 2458 0 0 0.2 0.2 {}
T {balances q load} 1131 2458 0 0 0.2 0.2 {}
T {Each RC stage inverts, so either clock edge meets one rising and one falling ramp
and Td is the same for both edges.} 2200 -200 0 0 0.25 0.25 {}
T {M24 and M25 are skewed to close the heads about 0.35 ns early. This cancels the
head charge that still flows through Rd in the gap before join closes.} 2200 -100 0 0 0.25 0.25 {}
T {Each enable waits for the other side's complement line (joinb, upb, dnb), so the
head switches and the joining gate never overlap.} 2200 0 0 0 0.25 0.25 {}
N 160 -70 180 -70 {}
N 160 -70 160 0 {}
N 160 0 160 70 {}
N 160 70 180 70 {}
N 140 0 160 0 {}
N 220 -40 220 0 {}
N 220 0 220 40 {}
N 220 -70 280 -70 {}
N 220 70 280 70 {}
N 220 -130 220 -100 {}
N 220 100 220 130 {}
N 460 -70 480 -70 {}
N 460 -70 460 0 {}
N 460 0 460 70 {}
N 460 70 480 70 {}
N 440 0 460 0 {}
N 520 -40 520 0 {}
N 520 0 520 40 {}
N 520 -70 580 -70 {}
N 520 70 580 70 {}
N 520 -130 520 -100 {}
N 520 100 520 130 {}
N 860 -70 880 -70 {}
N 860 -70 860 0 {}
N 860 0 860 70 {}
N 860 70 880 70 {}
N 840 0 860 0 {}
N 920 -40 920 0 {}
N 920 0 920 40 {}
N 920 -70 980 -70 {}
N 920 70 980 70 {}
N 920 -130 920 -100 {}
N 920 100 920 130 {}
N 1100 20 1100 130 {}
N 1130 0 1200 0 {}
N 1200 0 1200 30 {}
N 1200 90 1200 130 {}
N 1380 -70 1400 -70 {}
N 1380 -70 1380 0 {}
N 1380 0 1380 70 {}
N 1380 70 1400 70 {}
N 1360 0 1380 0 {}
N 1440 -40 1440 0 {}
N 1440 0 1440 40 {}
N 1440 -70 1500 -70 {}
N 1440 70 1500 70 {}
N 1440 -130 1440 -100 {}
N 1440 100 1440 130 {}
N 1680 -70 1700 -70 {}
N 1680 -70 1680 0 {}
N 1680 0 1680 70 {}
N 1680 70 1700 70 {}
N 1660 0 1680 0 {}
N 1740 -40 1740 0 {}
N 1740 0 1740 40 {}
N 1740 -70 1800 -70 {}
N 1740 70 1800 70 {}
N 1740 -130 1740 -100 {}
N 1740 100 1740 130 {}
N 120 0 140 0 {}
N 220 0 440 0 {}
N 520 0 620 0 {}
N 620 0 620 40 {}
N 620 0 620 40 {}
N 620 0 840 0 {}
N 920 0 1070 0 {}
N 1200 0 1360 0 {}
N 1440 0 1660 0 {}
N 1740 0 1840 0 {}
N 60 -130 220 -130 {}
N 220 -130 520 -130 {}
N 520 -130 920 -130 {}
N 920 -130 1100 -130 {}
N 1100 -130 1200 -130 {}
N 1200 -130 1440 -130 {}
N 1440 -130 1740 -130 {}
N 60 130 220 130 {}
N 220 130 520 130 {}
N 520 130 920 130 {}
N 920 130 1100 130 {}
N 1100 130 1200 130 {}
N 1200 130 1440 130 {}
N 1440 130 1740 130 {}
N 260 490 280 490 {}
N 260 490 260 560 {}
N 260 560 260 630 {}
N 260 630 280 630 {}
N 240 560 260 560 {}
N 320 520 320 560 {}
N 320 560 320 600 {}
N 320 490 380 490 {}
N 320 630 380 630 {}
N 320 430 320 460 {}
N 320 660 320 690 {}
N 500 580 500 690 {}
N 530 560 600 560 {}
N 600 560 600 590 {}
N 600 650 600 690 {}
N 780 490 800 490 {}
N 780 490 780 560 {}
N 780 560 780 630 {}
N 780 630 800 630 {}
N 760 560 780 560 {}
N 840 520 840 560 {}
N 840 560 840 600 {}
N 840 490 900 490 {}
N 840 630 900 630 {}
N 840 430 840 460 {}
N 840 660 840 690 {}
N 1080 490 1100 490 {}
N 1080 490 1080 560 {}
N 1080 560 1080 630 {}
N 1080 630 1100 630 {}
N 1060 560 1080 560 {}
N 1140 520 1140 560 {}
N 1140 560 1140 600 {}
N 1140 490 1200 490 {}
N 1140 630 1200 630 {}
N 1140 430 1140 460 {}
N 1140 660 1140 690 {}
N 1480 490 1500 490 {}
N 1480 490 1480 560 {}
N 1480 560 1480 630 {}
N 1480 630 1500 630 {}
N 1460 560 1480 560 {}
N 1540 520 1540 560 {}
N 1540 560 1540 600 {}
N 1540 490 1600 490 {}
N 1540 630 1600 630 {}
N 1540 430 1540 460 {}
N 1540 660 1540 690 {}
N 1780 490 1800 490 {}
N 1780 490 1780 560 {}
N 1780 560 1780 630 {}
N 1780 630 1800 630 {}
N 1760 560 1780 560 {}
N 1840 520 1840 560 {}
N 1840 560 1840 600 {}
N 1840 490 1900 490 {}
N 1840 630 1900 630 {}
N 1840 430 1840 460 {}
N 1840 660 1840 690 {}
N 2080 490 2100 490 {}
N 2080 490 2080 560 {}
N 2080 560 2080 630 {}
N 2080 630 2100 630 {}
N 2060 560 2080 560 {}
N 2140 520 2140 560 {}
N 2140 560 2140 600 {}
N 2140 490 2200 490 {}
N 2140 630 2200 630 {}
N 2140 430 2140 460 {}
N 2140 660 2140 690 {}
N 2380 490 2400 490 {}
N 2380 490 2380 560 {}
N 2380 560 2380 630 {}
N 2380 630 2400 630 {}
N 2360 560 2380 560 {}
N 2440 520 2440 560 {}
N 2440 560 2440 600 {}
N 2440 490 2500 490 {}
N 2440 630 2500 630 {}
N 2440 430 2440 460 {}
N 2440 660 2440 690 {}
N 2780 490 2800 490 {}
N 2780 490 2780 560 {}
N 2780 560 2780 630 {}
N 2780 630 2800 630 {}
N 2760 560 2780 560 {}
N 2840 520 2840 560 {}
N 2840 560 2840 600 {}
N 2840 490 2900 490 {}
N 2840 630 2900 630 {}
N 2840 430 2840 460 {}
N 2840 660 2840 690 {}
N 320 560 470 560 {}
N 600 560 760 560 {}
N 840 560 1060 560 {}
N 1140 560 1460 560 {}
N 1540 560 1760 560 {}
N 1840 560 2060 560 {}
N 2140 560 2360 560 {}
N 2440 560 2540 560 {}
N 2840 560 2940 560 {}
N 60 430 320 430 {}
N 320 430 500 430 {}
N 500 430 600 430 {}
N 600 430 840 430 {}
N 840 430 1140 430 {}
N 1140 430 1540 430 {}
N 1540 430 1840 430 {}
N 1840 430 2140 430 {}
N 2140 430 2440 430 {}
N 2440 430 2840 430 {}
N 60 690 320 690 {}
N 320 690 500 690 {}
N 500 690 600 690 {}
N 600 690 840 690 {}
N 840 690 1140 690 {}
N 1140 690 1540 690 {}
N 1540 690 1840 690 {}
N 1840 690 2140 690 {}
N 2140 690 2440 690 {}
N 2440 690 2840 690 {}
N 320 1160 660 1160 {}
N 660 1160 1000 1160 {}
N 320 1130 320 1160 {}
N 320 1040 320 1070 {}
N 320 1100 380 1100 {}
N 660 1130 660 1160 {}
N 660 1040 660 1070 {}
N 660 1100 720 1100 {}
N 1000 1130 1000 1160 {}
N 1000 1040 1000 1070 {}
N 1000 1100 1060 1100 {}
N 1000 1160 1000 1190 {}
N 1000 1190 1000 1220 {}
N 1000 1280 1000 1320 {}
N 1000 1380 1000 1420 {}
N 1000 1480 1000 1510 {}
N 240 1100 280 1100 {}
N 580 1100 620 1100 {}
N 920 1100 960 1100 {}
N 920 1250 960 1250 {}
N 1000 1250 1060 1250 {}
N 920 1350 960 1350 {}
N 1000 1350 1060 1350 {}
N 920 1450 960 1450 {}
N 1000 1450 1060 1450 {}
N 1000 1190 1160 1190 {}
N 1420 1160 1760 1160 {}
N 1760 1160 2100 1160 {}
N 1420 1130 1420 1160 {}
N 1420 1040 1420 1070 {}
N 1420 1100 1480 1100 {}
N 1760 1130 1760 1160 {}
N 1760 1040 1760 1070 {}
N 1760 1100 1820 1100 {}
N 2100 1130 2100 1160 {}
N 2100 1040 2100 1070 {}
N 2100 1100 2160 1100 {}
N 2100 1160 2100 1190 {}
N 2100 1190 2100 1220 {}
N 2100 1280 2100 1320 {}
N 2100 1380 2100 1420 {}
N 2100 1480 2100 1510 {}
N 1340 1100 1380 1100 {}
N 1680 1100 1720 1100 {}
N 2020 1100 2060 1100 {}
N 2020 1250 2060 1250 {}
N 2100 1250 2160 1250 {}
N 2020 1350 2060 1350 {}
N 2100 1350 2160 1350 {}
N 2020 1450 2060 1450 {}
N 2100 1450 2160 1450 {}
N 2100 1190 2260 1190 {}
N 2520 1160 2860 1160 {}
N 2860 1160 3200 1160 {}
N 2520 1130 2520 1160 {}
N 2520 1040 2520 1070 {}
N 2520 1100 2580 1100 {}
N 2860 1130 2860 1160 {}
N 2860 1040 2860 1070 {}
N 2860 1100 2920 1100 {}
N 3200 1130 3200 1160 {}
N 3200 1040 3200 1070 {}
N 3200 1100 3260 1100 {}
N 3200 1160 3200 1190 {}
N 3200 1190 3200 1220 {}
N 3200 1280 3200 1320 {}
N 3200 1380 3200 1420 {}
N 3200 1480 3200 1510 {}
N 2440 1100 2480 1100 {}
N 2780 1100 2820 1100 {}
N 3120 1100 3160 1100 {}
N 3120 1250 3160 1250 {}
N 3200 1250 3260 1250 {}
N 3120 1350 3160 1350 {}
N 3200 1350 3260 1350 {}
N 3120 1450 3160 1450 {}
N 3200 1450 3260 1450 {}
N 3200 1190 3360 1190 {}
N 60 1040 320 1040 {}
N 320 1040 660 1040 {}
N 660 1040 1000 1040 {}
N 1000 1040 1420 1040 {}
N 1420 1040 1760 1040 {}
N 1760 1040 2100 1040 {}
N 2100 1040 2520 1040 {}
N 2520 1040 2860 1040 {}
N 2860 1040 3200 1040 {}
N 60 1510 1000 1510 {}
N 1000 1510 2100 1510 {}
N 2100 1510 3200 1510 {}
N 260 1830 280 1830 {}
N 260 1830 260 1900 {}
N 260 1900 260 1970 {}
N 260 1970 280 1970 {}
N 240 1900 260 1900 {}
N 320 1860 320 1900 {}
N 320 1900 320 1940 {}
N 320 1830 380 1830 {}
N 320 1970 380 1970 {}
N 320 1770 320 1800 {}
N 320 2000 320 2030 {}
N 660 1830 680 1830 {}
N 660 1830 660 1900 {}
N 660 1900 660 1970 {}
N 660 1970 680 1970 {}
N 640 1900 660 1900 {}
N 720 1860 720 1900 {}
N 720 1900 720 1940 {}
N 720 1830 780 1830 {}
N 720 1970 780 1970 {}
N 720 1770 720 1800 {}
N 720 2000 720 2030 {}
N 320 1900 520 1900 {}
N 520 1900 520 1940 {}
N 520 1900 520 1940 {}
N 520 1900 640 1900 {}
N 720 1900 820 1900 {}
N 1160 1830 1180 1830 {}
N 1160 1830 1160 1900 {}
N 1160 1900 1160 1970 {}
N 1160 1970 1180 1970 {}
N 1140 1900 1160 1900 {}
N 1220 1860 1220 1900 {}
N 1220 1900 1220 1940 {}
N 1220 1830 1280 1830 {}
N 1220 1970 1280 1970 {}
N 1220 1770 1220 1800 {}
N 1220 2000 1220 2030 {}
N 1560 1830 1580 1830 {}
N 1560 1830 1560 1900 {}
N 1560 1900 1560 1970 {}
N 1560 1970 1580 1970 {}
N 1540 1900 1560 1900 {}
N 1620 1860 1620 1900 {}
N 1620 1900 1620 1940 {}
N 1620 1830 1680 1830 {}
N 1620 1970 1680 1970 {}
N 1620 1770 1620 1800 {}
N 1620 2000 1620 2030 {}
N 1220 1900 1420 1900 {}
N 1420 1900 1420 1940 {}
N 1420 1900 1420 1940 {}
N 1420 1900 1540 1900 {}
N 1620 1900 1720 1900 {}
N 2060 1830 2080 1830 {}
N 2060 1830 2060 1900 {}
N 2060 1900 2060 1970 {}
N 2060 1970 2080 1970 {}
N 2040 1900 2060 1900 {}
N 2120 1860 2120 1900 {}
N 2120 1900 2120 1940 {}
N 2120 1830 2180 1830 {}
N 2120 1970 2180 1970 {}
N 2120 1770 2120 1800 {}
N 2120 2000 2120 2030 {}
N 2460 1830 2480 1830 {}
N 2460 1830 2460 1900 {}
N 2460 1900 2460 1970 {}
N 2460 1970 2480 1970 {}
N 2440 1900 2460 1900 {}
N 2520 1860 2520 1900 {}
N 2520 1900 2520 1940 {}
N 2520 1830 2580 1830 {}
N 2520 1970 2580 1970 {}
N 2520 1770 2520 1800 {}
N 2520 2000 2520 2030 {}
N 2120 1900 2320 1900 {}
N 2320 1900 2320 1940 {}
N 2320 1900 2320 1940 {}
N 2320 1900 2440 1900 {}
N 2520 1900 2620 1900 {}
N 60 1770 320 1770 {}
N 320 1770 720 1770 {}
N 720 1770 1220 1770 {}
N 1220 1770 1620 1770 {}
N 1620 1770 2120 1770 {}
N 2120 1770 2520 1770 {}
N 60 2030 320 2030 {}
N 320 2030 720 2030 {}
N 720 2030 1220 2030 {}
N 1220 2030 1620 2030 {}
N 1620 2030 2120 2030 {}
N 2120 2030 2520 2030 {}
N 260 2430 280 2430 {}
N 260 2430 260 2500 {}
N 260 2500 260 2570 {}
N 260 2570 280 2570 {}
N 240 2500 260 2500 {}
N 320 2460 320 2500 {}
N 320 2500 320 2540 {}
N 320 2430 380 2430 {}
N 320 2570 380 2570 {}
N 320 2370 320 2400 {}
N 320 2600 320 2630 {}
N 560 2430 580 2430 {}
N 560 2430 560 2500 {}
N 560 2500 560 2570 {}
N 560 2570 580 2570 {}
N 540 2500 560 2500 {}
N 620 2460 620 2500 {}
N 620 2500 620 2540 {}
N 620 2430 680 2430 {}
N 620 2570 680 2570 {}
N 620 2370 620 2400 {}
N 620 2600 620 2630 {}
N 1060 2430 1080 2430 {}
N 1060 2430 1060 2500 {}
N 1060 2500 1060 2570 {}
N 1060 2570 1080 2570 {}
N 1040 2500 1060 2500 {}
N 1120 2460 1120 2500 {}
N 1120 2500 1120 2540 {}
N 1120 2430 1180 2430 {}
N 1120 2570 1180 2570 {}
N 1120 2370 1120 2400 {}
N 1120 2600 1120 2630 {}
N 200 2500 240 2500 {}
N 320 2500 540 2500 {}
N 620 2500 720 2500 {}
N 1000 2500 1040 2500 {}
N 1120 2500 1200 2500 {}
N 60 2370 320 2370 {}
N 320 2370 620 2370 {}
N 620 2370 1120 2370 {}
N 60 2630 320 2630 {}
N 320 2630 620 2630 {}
N 620 2630 1120 2630 {}
C {ipin.sym} 120 0 0 0 {name=p1 sim_pinnumber=1 lab=clk}
C {ipin.sym} 200 2500 0 0 {name=p2 sim_pinnumber=2 lab=q}
C {ipin.sym} 1000 2500 0 0 {name=p3 sim_pinnumber=3 lab=qb}
C {opin.sym} 620 40 0 0 {name=p4 sim_pinnumber=4 lab=ck}
C {opin.sym} 520 1940 0 0 {name=p5 sim_pinnumber=5 lab=up}
C {opin.sym} 820 1900 0 0 {name=p6 sim_pinnumber=6 lab=upb}
C {opin.sym} 1420 1940 0 0 {name=p7 sim_pinnumber=7 lab=dn}
C {opin.sym} 1720 1900 0 0 {name=p8 sim_pinnumber=8 lab=dnb}
C {opin.sym} 2320 1940 0 0 {name=p9 sim_pinnumber=9 lab=join}
C {opin.sym} 2620 1900 0 0 {name=p10 sim_pinnumber=10 lab=joinb}
C {opin.sym} 720 2500 0 0 {name=p11 sim_pinnumber=11 lab=dout}
C {iopin.sym} 60 -130 0 1 {name=p12 sim_pinnumber=12 lab=vdd}
C {iopin.sym} 60 130 0 1 {name=p13 sim_pinnumber=13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -70 0 0 {name=M1p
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
C {sky130_fd_pr/nfet_01v8.sym} 200 70 0 0 {name=M1n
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -70 0 0 {name=M2p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=M2n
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -70 0 0 {name=M3p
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
C {sky130_fd_pr/nfet_01v8.sym} 900 70 0 0 {name=M3n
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
C {sky130_fd_pr/res_high_po.sym} 1100 0 3 0 {name=R1
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -70 0 0 {name=M4p
L=0.5
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 70 0 0 {name=M4n
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1720 -70 0 0 {name=M5p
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
C {sky130_fd_pr/nfet_01v8.sym} 1720 70 0 0 {name=M5n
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
C {sky130_fd_pr/pfet_01v8.sym} 300 490 0 0 {name=M6p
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
C {sky130_fd_pr/nfet_01v8.sym} 300 630 0 0 {name=M6n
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
C {sky130_fd_pr/res_high_po.sym} 500 560 3 0 {name=R2
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 620 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 490 0 0 {name=M7p
L=0.5
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 820 630 0 0 {name=M7n
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1120 490 0 0 {name=M8p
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 630 0 0 {name=M8n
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 490 0 0 {name=M22p
L=0.4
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 630 0 0 {name=M22n
L=0.4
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
C {sky130_fd_pr/pfet_01v8.sym} 1820 490 0 0 {name=M23p
L=0.4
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 630 0 0 {name=M23n
L=0.4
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
C {sky130_fd_pr/pfet_01v8.sym} 2120 490 0 0 {name=M24p
L=0.6
W=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 630 0 0 {name=M24n
L=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 490 0 0 {name=M25p
L=0.6
W=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 630 0 0 {name=M25n
L=0.6
W=1.2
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
C {sky130_fd_pr/pfet_01v8.sym} 2820 490 0 0 {name=M21p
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
C {sky130_fd_pr/nfet_01v8.sym} 2820 630 0 0 {name=M21n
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
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=M9pa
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
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=M9pb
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
C {sky130_fd_pr/pfet_01v8.sym} 980 1100 0 0 {name=M9pc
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
C {sky130_fd_pr/nfet_01v8.sym} 980 1250 0 0 {name=M9na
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
C {sky130_fd_pr/nfet_01v8.sym} 980 1350 0 0 {name=M9nb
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
C {sky130_fd_pr/nfet_01v8.sym} 980 1450 0 0 {name=M9nc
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
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M10pa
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 1100 0 0 {name=M10pb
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
C {sky130_fd_pr/pfet_01v8.sym} 2080 1100 0 0 {name=M10pc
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 1250 0 0 {name=M10na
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 1350 0 0 {name=M10nb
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 1450 0 0 {name=M10nc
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 1100 0 0 {name=M11pa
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
C {sky130_fd_pr/pfet_01v8.sym} 2840 1100 0 0 {name=M11pb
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
C {sky130_fd_pr/pfet_01v8.sym} 3180 1100 0 0 {name=M11pc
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
C {sky130_fd_pr/nfet_01v8.sym} 3180 1250 0 0 {name=M11na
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
C {sky130_fd_pr/nfet_01v8.sym} 3180 1350 0 0 {name=M11nb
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
C {sky130_fd_pr/nfet_01v8.sym} 3180 1450 0 0 {name=M11nc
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
C {sky130_fd_pr/pfet_01v8.sym} 300 1830 0 0 {name=M12p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 1970 0 0 {name=M12n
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
C {sky130_fd_pr/pfet_01v8.sym} 700 1830 0 0 {name=M13p
L=0.15
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1970 0 0 {name=M13n
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 1830 0 0 {name=M14p
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 1970 0 0 {name=M14n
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 1830 0 0 {name=M15p
L=0.15
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 1970 0 0 {name=M15n
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 1830 0 0 {name=M16p
L=0.15
W=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 1970 0 0 {name=M16n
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 1830 0 0 {name=M17p
L=0.15
W=2.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 1970 0 0 {name=M17n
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
C {sky130_fd_pr/pfet_01v8.sym} 300 2430 0 0 {name=M18p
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
C {sky130_fd_pr/nfet_01v8.sym} 300 2570 0 0 {name=M18n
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
C {sky130_fd_pr/pfet_01v8.sym} 600 2430 0 0 {name=M19p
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
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 2570 0 0 {name=M19n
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 2430 0 0 {name=M20p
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 2570 0 0 {name=M20n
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
C {lab_pin.sym} 280 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 70 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 70 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=delay0}
C {lab_wire.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=ramp1}
C {lab_wire.sym} 1560 0 0 0 {name=l14 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1840 0 0 1 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 380 490 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 630 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 490 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 490 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 490 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 490 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 630 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 490 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 490 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 630 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 490 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 560 0 0 {name=l32 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 380 560 0 0 {name=l33 sig_type=std_logic lab=delay1}
C {lab_wire.sym} 680 560 0 0 {name=l34 sig_type=std_logic lab=ramp2}
C {lab_wire.sym} 960 560 0 0 {name=l35 sig_type=std_logic lab=sense2}
C {lab_wire.sym} 1220 560 0 0 {name=l36 sig_type=std_logic lab=window}
C {lab_wire.sym} 1660 560 0 0 {name=l37 sig_type=std_logic lab=window_d1}
C {lab_wire.sym} 1960 560 0 0 {name=l38 sig_type=std_logic lab=window_d2}
C {lab_wire.sym} 2260 560 0 0 {name=l39 sig_type=std_logic lab=window_d3}
C {lab_pin.sym} 2540 560 0 1 {name=l40 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 2760 560 0 0 {name=l41 sig_type=std_logic lab=window}
C {lab_pin.sym} 2940 560 0 1 {name=l42 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 60 430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 690 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1100 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1000 1300 0 0 {name=l48 sig_type=std_logic lab=m9_stack1}
C {lab_wire.sym} 1000 1400 0 0 {name=l49 sig_type=std_logic lab=m9_stack2}
C {lab_pin.sym} 240 1100 0 0 {name=l50 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 580 1100 0 0 {name=l51 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 1100 0 0 {name=l52 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 920 1250 0 0 {name=l53 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 1060 1250 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1350 0 0 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 1350 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1450 0 0 {name=l57 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 1060 1450 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1190 0 1 {name=l59 sig_type=std_logic lab=up_enb}
C {lab_pin.sym} 1480 1100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1100 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 1100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2100 1300 0 0 {name=l63 sig_type=std_logic lab=m10_stack1}
C {lab_wire.sym} 2100 1400 0 0 {name=l64 sig_type=std_logic lab=m10_stack2}
C {lab_pin.sym} 1340 1100 0 0 {name=l65 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 1680 1100 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 1100 0 0 {name=l67 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 2020 1250 0 0 {name=l68 sig_type=std_logic lab=window_delay}
C {lab_pin.sym} 2160 1250 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1350 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2160 1350 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1450 0 0 {name=l72 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 2160 1450 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1190 0 1 {name=l74 sig_type=std_logic lab=dn_enb}
C {lab_pin.sym} 2580 1100 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1100 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3260 1100 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3200 1300 0 0 {name=l78 sig_type=std_logic lab=m11_stack1}
C {lab_wire.sym} 3200 1400 0 0 {name=l79 sig_type=std_logic lab=m11_stack2}
C {lab_pin.sym} 2440 1100 0 0 {name=l80 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 2780 1100 0 0 {name=l81 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3120 1100 0 0 {name=l82 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3120 1250 0 0 {name=l83 sig_type=std_logic lab=windowb}
C {lab_pin.sym} 3260 1250 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1350 0 0 {name=l85 sig_type=std_logic lab=upb}
C {lab_pin.sym} 3260 1350 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1450 0 0 {name=l87 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3260 1450 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3360 1190 0 1 {name=l89 sig_type=std_logic lab=join_enb}
C {lab_pin.sym} 60 1040 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1510 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1830 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1970 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1830 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1970 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1900 0 0 {name=l96 sig_type=std_logic lab=up_enb}
C {lab_pin.sym} 1280 1830 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1970 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1830 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1970 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1900 0 0 {name=l101 sig_type=std_logic lab=dn_enb}
C {lab_pin.sym} 2180 1830 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1970 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1830 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1970 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1900 0 0 {name=l106 sig_type=std_logic lab=join_enb}
C {lab_pin.sym} 60 1770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2030 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2430 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2570 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2430 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2570 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2430 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2570 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_wire.sym} 440 2500 0 0 {name=l115 sig_type=std_logic lab=doutb}
C {lab_wire.sym} 1160 2500 0 0 {name=l116 sig_type=std_logic lab=spare}
C {lab_pin.sym} 60 2370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 2630 0 0 {name=l118 sig_type=std_logic lab=vss}
