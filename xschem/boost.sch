v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock booster} -600 -560 0 0 0.5 0.5 {}
T {Wire loads and bottom plates are not drawn here: simulations take them from the extracted layout.} -600 -520 0 0 0.25 0.25 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=b1}
C {ipin.sym} -600 -390 0 0 {name=p4 lab=b2}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=na}
C {ipin.sym} -600 -330 0 0 {name=p6 lab=nb}
C {opin.sym} -600 -300 0 0 {name=p7 lab=c1}
C {opin.sym} -600 -270 0 0 {name=p8 lab=c2}
T {The doubler flying nodes d1, d2 swing VIN to 2 VIN and refill the rail r2 through MPD1, MPD2.} -600 -200 0 0 0.25 0.25 {}
T {Rail switch gates: k1 follows d2 through MPF1 (off at 2 VIN, on at VIN as a cross-coupled pair) and is pulled to 0 while na and q2 are high;} -600 -240 0 0 0.25 0.25 {}
T {with Vsg = 2 VIN when on, 30 um replace 180 um at Vsg = VIN, and the off current r2 into d (45 nA/um at ff, 70 C) falls about 20 times.} -600 -280 0 0 0.25 0.25 {}
T {Refill: PMOS from VIN, gate g1 low only while nb and q1 are both high, inside the b1-low window.} -600 -160 0 0 0.25 0.25 {}
T {g1 is pulled up from d1 itself, so it tracks d1 above VIN and MPR1 never conducts backward.} -600 -120 0 0 0.25 0.25 {}
T {A cross-coupled NMOS refill would see only VIN less the droop of d2, and stalls under load at ss, 0 C.} -600 -80 0 0 0.25 0.25 {}
T {A level shifter on r2 turns the VIN-level pulses na, nb into q1, q2 (0 to r2); it latches while both are low.} -600 -40 0 0 0.25 0.25 {}
T {Both drivers follow q1 alone: c2 through one inverter and an always-on pass gate, c1 through two inverters,} -600 0 0 0 0.25 0.25 {}
T {so the two paths differ by about 0.2 ns at tt and c1, c2 cross near mid-swing on both edges (q2 lags q1 by the latch, a} -600 40 0 0 0.25 0.25 {}
T {skew the pump turns into backward charge). Pump edges about 2 ns at tt.} -600 80 0 0 0.25 0.25 {}
T {Parked, c1 and c2 are both low: MPE2 (gate pk = na AND nb) cuts both pull-ups and MNP1 holds c1 at 0, so the first edge after EN lifts a flying node.} -600 120 0 0 0.25 0.25 {}
T {Parked (na, nb, b1, b2 at VIN): q1 = q2 = 0 opens the g stacks; r2, d1, d2 settle near VIN; only NMOS and the two 0.42/1 um NAND PMOS stand off VIN.} -600 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CB1 model=cap_mim_m3_1 W=29.7 L=29.7 MF=30 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 300 -370 0 1 {name=l2 lab=b1}
T {30 units of 29.7 um, 53 pF (47 pF low): booster and pump 35 kOhm at 0.6 MHz} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -400 0 0 {name=CB2 model=cap_mim_m3_1 W=29.7 L=29.7 MF=30 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l3 lab=d2}
C {lab_pin.sym} 860 -370 0 1 {name=l4 lab=b2}
T {6 x 5 array as CB1; bottom plate (met3) on the driven node} 920 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -140 0 0 {name=MPR1 L=0.35 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 280 -140 0 0 {name=l10 lab=g1}
C {lab_pin.sym} 320 -110 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 320 -140 0 1 {name=l12 lab=d1}
T {80 um: refill at Vsg = VIN, 16 uA within the window at ss, 0 C; n-well on d1, the higher terminal; off (g1 = d1) it leaks 0.1 uA/um into VIN at ff, 70 C} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -140 0 0 {name=MPR2 L=0.35 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -170 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 840 -140 0 0 {name=l14 lab=g2}
C {lab_pin.sym} 880 -110 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 880 -140 0 1 {name=l16 lab=d2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -140 0 0 {name=MPD1 L=0.5 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -170 0 1 {name=l17 lab=r2}
C {lab_pin.sym} 1400 -140 0 0 {name=l18 lab=k1}
C {lab_pin.sym} 1440 -110 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 1440 -140 0 1 {name=l20 lab=r2}
T {30/0.5 um: rail switch; gate k1 at 0 in the na window, so Vsg = 2 VIN (21 kOhm um at ss, 0 C); off, k1 = d2 = 2 VIN, above r2} 1480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -140 0 0 {name=MPD2 L=0.5 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l21 lab=r2}
C {lab_pin.sym} 1960 -140 0 0 {name=l22 lab=k2}
C {lab_pin.sym} 2000 -110 0 1 {name=l23 lab=d2}
C {lab_pin.sym} 2000 -140 0 1 {name=l24 lab=r2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MPU1 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l25 lab=d1}
C {lab_pin.sym} 280 120 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 320 150 0 1 {name=l27 lab=g1}
C {lab_pin.sym} 320 120 0 1 {name=l28 lab=d1}
T {g1 pull-up from d1: off while nb is high and d1 is at VIN} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 120 0 0 {name=MNU1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 90 0 1 {name=l29 lab=g1}
C {lab_pin.sym} 840 120 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 880 150 0 1 {name=l31 lab=h1}
C {lab_pin.sym} 880 120 0 1 {name=l32 lab=VSS}
T {g1 pull-down, stacked with q1 so that it is open when parked} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 120 0 0 {name=MNV1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 90 0 1 {name=l33 lab=h1}
C {lab_pin.sym} 1400 120 0 0 {name=l34 lab=q1}
C {lab_pin.sym} 1440 150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1440 120 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 380 0 0 {name=MPU2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 280 380 0 0 {name=l40 lab=na}
C {lab_pin.sym} 320 410 0 1 {name=l41 lab=g2}
C {lab_pin.sym} 320 380 0 1 {name=l42 lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 380 0 0 {name=MNU2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 350 0 1 {name=l43 lab=g2}
C {lab_pin.sym} 840 380 0 0 {name=l44 lab=na}
C {lab_pin.sym} 880 410 0 1 {name=l45 lab=h2}
C {lab_pin.sym} 880 380 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 380 0 0 {name=MNV2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 350 0 1 {name=l47 lab=h2}
C {lab_pin.sym} 1400 380 0 0 {name=l48 lab=q2}
C {lab_pin.sym} 1440 410 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1440 380 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 640 0 0 {name=MNG1 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l53 lab=q1}
C {lab_pin.sym} 280 640 0 0 {name=l54 lab=na}
C {lab_pin.sym} 320 670 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l56 lab=VSS}
T {20 um: at VIN drive beats the cut MPS about 3 to 1 at ss, 0 C} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 640 0 0 {name=MPS1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 610 0 1 {name=l57 lab=x1}
C {lab_pin.sym} 840 640 0 0 {name=l58 lab=na}
C {lab_pin.sym} 880 670 0 1 {name=l59 lab=q1}
C {lab_pin.sym} 880 640 0 1 {name=l60 lab=r2}
T {4/1 um: cut while na is high; L = 1 since it stands off r2 near VIN when parked (110 nA/um at L = 0.35, ff, 70 C)} 920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 640 0 0 {name=MPL1 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 610 0 1 {name=l61 lab=r2}
C {lab_pin.sym} 1400 640 0 0 {name=l62 lab=q2}
C {lab_pin.sym} 1440 670 0 1 {name=l63 lab=x1}
C {lab_pin.sym} 1440 640 0 1 {name=l64 lab=r2}
T {4 um: latch pull-up, holds q1 between pulses and keeps the q edges, so c1, c2 cross near mid-swing} 1480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=MNG2 L=0.35 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l67 lab=q2}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 320 930 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 900 0 0 {name=MPS2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 870 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 840 900 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 880 930 0 1 {name=l73 lab=q2}
C {lab_pin.sym} 880 900 0 1 {name=l74 lab=r2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 900 0 0 {name=MPL2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 870 0 1 {name=l75 lab=r2}
C {lab_pin.sym} 1400 900 0 0 {name=l76 lab=q1}
C {lab_pin.sym} 1440 930 0 1 {name=l77 lab=x2}
C {lab_pin.sym} 1440 900 0 1 {name=l78 lab=r2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1160 0 0 {name=MNC1 L=0.35 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l81 lab=c1}
C {lab_pin.sym} 280 1160 0 0 {name=l82 lab=q1bb}
C {lab_pin.sym} 320 1190 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 320 1160 0 1 {name=l84 lab=VSS}
T {30 um: fall as fast as the rise, Vgs = 2 VIN} 360 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1160 0 0 {name=MPC1 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1130 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 840 1160 0 0 {name=l86 lab=q1bb}
C {lab_pin.sym} 880 1190 0 1 {name=l87 lab=c1}
C {lab_pin.sym} 880 1160 0 1 {name=l88 lab=r2}
T {60/0.5 um: pump clock edges about 2 ns at tt; L = 0.5 since it stands off r2 half of each cycle (45 nA/um at L = 0.35, ff, 70 C)} 920 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1160 0 0 {name=MNC2 L=0.35 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1130 0 1 {name=l89 lab=c2}
C {lab_pin.sym} 1400 1160 0 0 {name=l90 lab=q1bd}
C {lab_pin.sym} 1440 1190 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1440 1160 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1160 0 0 {name=MPC2 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1130 0 1 {name=l93 lab=s2}
C {lab_pin.sym} 1960 1160 0 0 {name=l94 lab=q1bd}
C {lab_pin.sym} 2000 1190 0 1 {name=l95 lab=c2}
C {lab_pin.sym} 2000 1160 0 1 {name=l96 lab=r2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1420 0 0 {name=MPE2 L=1 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1390 0 1 {name=l97 lab=r2}
C {lab_pin.sym} 280 1420 0 0 {name=l98 lab=pk}
C {lab_pin.sym} 320 1450 0 1 {name=l99 lab=s2}
C {lab_pin.sym} 320 1420 0 1 {name=l100 lab=r2}
T {200/1 um: feeds both pull-ups while running (pk = 0); parked, it cuts them (pk = VIN = r2)} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1420 0 0 {name=MPQ1 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1390 0 1 {name=l101 lab=r2}
C {lab_pin.sym} 840 1420 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 880 1450 0 1 {name=l103 lab=q1b}
C {lab_pin.sym} 880 1420 0 1 {name=l104 lab=r2}
T {first inverter, drives MPC2/MNC2 and the second inverter} 920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1420 0 0 {name=MNQ1 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1390 0 1 {name=l105 lab=q1b}
C {lab_pin.sym} 1400 1420 0 0 {name=l106 lab=q1}
C {lab_pin.sym} 1440 1450 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1440 1420 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1420 0 0 {name=MPQ2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1390 0 1 {name=l109 lab=r2}
C {lab_pin.sym} 1960 1420 0 0 {name=l110 lab=q1b}
C {lab_pin.sym} 2000 1450 0 1 {name=l111 lab=q1bb}
C {lab_pin.sym} 2000 1420 0 1 {name=l112 lab=r2}
T {second inverter, fast rise: c1 falls with c2 rising} 2040 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1680 0 0 {name=MNQ2 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l113 lab=q1bb}
C {lab_pin.sym} 280 1680 0 0 {name=l114 lab=q1b}
C {lab_pin.sym} 320 1710 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 1680 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1680 0 0 {name=MNT L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1650 0 1 {name=l117 lab=q1b}
C {lab_pin.sym} 840 1680 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 880 1710 0 1 {name=l119 lab=q1bd}
C {lab_pin.sym} 880 1680 0 1 {name=l120 lab=VSS}
T {pass gate, always on: its delay matches the second inverter at tt} 920 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1680 0 0 {name=MPT L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1650 0 1 {name=l121 lab=q1bd}
C {lab_pin.sym} 1400 1680 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1440 1710 0 1 {name=l123 lab=q1b}
C {lab_pin.sym} 1440 1680 0 1 {name=l124 lab=r2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1680 0 0 {name=MNA1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1650 0 1 {name=l125 lab=pkb}
C {lab_pin.sym} 1960 1680 0 0 {name=l126 lab=na}
C {lab_pin.sym} 2000 1710 0 1 {name=l127 lab=xa}
C {lab_pin.sym} 2000 1680 0 1 {name=l128 lab=VSS}
T {pk = na AND nb: high only when parked, since na and nb never overlap} 2040 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1940 0 0 {name=MNA2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l129 lab=xa}
C {lab_pin.sym} 280 1940 0 0 {name=l130 lab=nb}
C {lab_pin.sym} 320 1970 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 320 1940 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1940 0 0 {name=MPA1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1910 0 1 {name=l133 lab=VIN}
C {lab_pin.sym} 840 1940 0 0 {name=l134 lab=na}
C {lab_pin.sym} 880 1970 0 1 {name=l135 lab=pkb}
C {lab_pin.sym} 880 1940 0 1 {name=l136 lab=VIN}
T {0.42/1 um: parked, these two stand off VIN, 1 nA at ff, 70 C} 920 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1940 0 0 {name=MPA2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1910 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 1400 1940 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 1440 1970 0 1 {name=l139 lab=pkb}
C {lab_pin.sym} 1440 1940 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1940 0 0 {name=MPB L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1910 0 1 {name=l141 lab=VIN}
C {lab_pin.sym} 1960 1940 0 0 {name=l142 lab=pkb}
C {lab_pin.sym} 2000 1970 0 1 {name=l143 lab=pk}
C {lab_pin.sym} 2000 1940 0 1 {name=l144 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2200 0 0 {name=MNB L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l145 lab=pk}
C {lab_pin.sym} 280 2200 0 0 {name=l146 lab=pkb}
C {lab_pin.sym} 320 2230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 2460 0 0 {name=CR2 model=cap_mim_m3_1 W=28.9 L=28.9 MF=12 spiceprefix=X}
C {lab_pin.sym} 860 2430 0 1 {name=l157 lab=r2}
C {lab_pin.sym} 860 2490 0 1 {name=l158 lab=VSS}
T {12 units of 28.9 um, 20 pF rail reservoir; bottom plate on VSS} 920 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 2460 0 0 {name=MNP1 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2430 0 1 {name=l189 lab=c1}
C {lab_pin.sym} 1400 2460 0 0 {name=l190 lab=pk}
C {lab_pin.sym} 1440 2490 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1440 2460 0 1 {name=l192 lab=VSS}
T {2 um: parked, holds c1 at 0, so a flying node starts at VSS with its plate low (f1 fell to -0.55 V at the first edge with c1 parked high)} 1480 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2720 0 0 {name=MPF1 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2690 0 1 {name=l165 lab=d2}
C {lab_pin.sym} 840 2720 0 0 {name=l166 lab=na}
C {lab_pin.sym} 880 2750 0 1 {name=l167 lab=k1}
C {lab_pin.sym} 880 2720 0 1 {name=l168 lab=d2}
T {3/0.5 um: k1 to d2 outside the na window, 30 ns at ss, 0 C; n-well on d2, which k1 never exceeds for long} 920 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 2720 0 0 {name=MNK1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2690 0 1 {name=l169 lab=k1}
C {lab_pin.sym} 1400 2720 0 0 {name=l170 lab=na}
C {lab_pin.sym} 1440 2750 0 1 {name=l171 lab=hk1}
C {lab_pin.sym} 1440 2720 0 1 {name=l172 lab=VSS}
T {k1 pull-down, released at once when na falls, before the plates move} 1480 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 2720 0 0 {name=MNJ1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 2690 0 1 {name=l173 lab=hk1}
C {lab_pin.sym} 1960 2720 0 0 {name=l174 lab=q2}
C {lab_pin.sym} 2000 2750 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2000 2720 0 1 {name=l176 lab=VSS}
T {stacked with q2 so that it is open when parked} 2040 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2980 0 0 {name=MPF2 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2950 0 1 {name=l177 lab=d1}
C {lab_pin.sym} 280 2980 0 0 {name=l178 lab=nb}
C {lab_pin.sym} 320 3010 0 1 {name=l179 lab=k2}
C {lab_pin.sym} 320 2980 0 1 {name=l180 lab=d1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 2980 0 0 {name=MNK2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2950 0 1 {name=l181 lab=k2}
C {lab_pin.sym} 840 2980 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 880 3010 0 1 {name=l183 lab=hk2}
C {lab_pin.sym} 880 2980 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 2980 0 0 {name=MNJ2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2950 0 1 {name=l185 lab=hk2}
C {lab_pin.sym} 1400 2980 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 1440 3010 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1440 2980 0 1 {name=l188 lab=VSS}
