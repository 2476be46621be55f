v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshck: clock level shifter for ctrl, VIN to VPUMP} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VPUMP}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=ck}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=enb}
C {ipin.sym} -400 -165 0 0 {name=p7 lab=pg}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ckh}
T {ck sees MPI1, MNI1, MPL1 and MNF1: about 7 fF of gate and the 2 fF wire estimate, next to about 16 fF of gate in nov's input.} -400 -120 0 0 0.2 0.2 {}
T {The two NOR gates make phases a and b that are never high together. The latch arms s and r in turn: each pull-down path} -400 -90 0 0 0.2 0.2 {}
T {is enabled only in the state that it ends, and its pull-up is off while it is armed, so the 0.50 V input never fights a} -400 -60 0 0 0.2 0.2 {}
T {VPUMP-driven device. s and r are released only after the latch has flipped (ab after ckh, qd after q), so a slow input} -400 -30 0 0 0.2 0.2 {}
T {cannot leave the latch half-way. No path draws static current, and with ck parked low ckh settles low.} -400 0 0 0 0.2 0.2 {}
T {The VIN-side gates run from a local rail vinl behind the header MPH, which enb turns off while EN is low.} -400 30 0 0 0.2 0.2 {}
T {Clock stop: while pg is high the clock stops at the input. run is NOT pg, sampled by a latch that is transparent while ck is low,} -400 60 0 0 0.2 0.2 {}
T {and ckd is ck AND run, so a rise of pg (just after a rising ckh edge) lets that high phase end with ck, and a fall of pg (the clear)} -400 90 0 0 0.2 0.2 {}
T {lets the clock restart at the next whole rising edge of ck: no shortened pulse reaches ctrl. While stopped, nothing past ckd switches,} -400 120 0 0 0.2 0.2 {}
T {and every node that sets a level is held by a conducting device: s, whose pull-downs and pull-ups are all off, by the keeper MPKS.} -400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MPH L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vinl}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VIN}
T {header of the VIN-side gates, off with EN low: parked with ck low, an LVT PMOS of theirs stands off VIN (about 110 nA per um at ff, 70 C at L 0.35); at L 1 the header's 4 um leak about 8 nA, and CR carries the edges' charge} 60 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=MPI1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l5 lab=vinl}
C {lab_pin.sym} 1380 120 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 1420 150 0 1 {name=l7 lab=ckn}
C {lab_pin.sym} 1420 120 0 1 {name=l8 lab=vinl}
T {input inverter; minimum, the LVT PMOS is about seven times the LVT NMOS per um at 0.50 V, ss, 0 C} 1460 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MNI1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=ckn}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {1 um, the widest that keeps ck near 5 fF; the minimum PMOS is still the stronger, so the trip sits a little above VIN/2} 60 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 280 0 0 {name=MPI2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 250 0 1 {name=l13 lab=pi2}
C {lab_pin.sym} 1380 280 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 1420 310 0 1 {name=l15 lab=ckd}
C {lab_pin.sym} 1420 280 0 1 {name=l16 lab=vinl}
T {NOR of ckn and stop: ckd is ck while the clock runs and low while it is stopped; minimum, as MPI1} 1460 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MNI2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=ckd}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=VSS}
T {as MNI1, with MNG2 beside it} 60 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 440 0 0 {name=MPA1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l21 lab=vinl}
C {lab_pin.sym} 1380 440 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1420 470 0 1 {name=l23 lab=pa}
C {lab_pin.sym} 1420 440 0 1 {name=l24 lab=vinl}
T {NOR of the set phase a; the two NOR gates keep a and b from being high together, or the latch would toggle while both are} 1460 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPA2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=pa}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=a}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vinl}
T {as MPA1} 60 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNA1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l29 lab=a}
C {lab_pin.sym} 1380 600 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1420 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l32 lab=VSS}
T {as MNI1; a falls before b can rise} 1460 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 760 0 0 {name=MNA2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=a}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=VSS}
T {as MNA1} 60 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 760 0 0 {name=MPB1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l37 lab=vinl}
C {lab_pin.sym} 1380 760 0 0 {name=l38 lab=ckd}
C {lab_pin.sym} 1420 790 0 1 {name=l39 lab=pb}
C {lab_pin.sym} 1420 760 0 1 {name=l40 lab=vinl}
T {NOR of the reset phase b, as MPA1} 1460 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=MPB2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l41 lab=pb}
C {lab_pin.sym} -20 920 0 0 {name=l42 lab=a}
C {lab_pin.sym} 20 950 0 1 {name=l43 lab=b}
C {lab_pin.sym} 20 920 0 1 {name=l44 lab=vinl}
T {as MPA1} 60 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 920 0 0 {name=MNB1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l45 lab=b}
C {lab_pin.sym} 1380 920 0 0 {name=l46 lab=ckd}
C {lab_pin.sym} 1420 950 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 920 0 1 {name=l48 lab=VSS}
T {as MNA1} 1460 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MNB2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l49 lab=b}
C {lab_pin.sym} -20 1080 0 0 {name=l50 lab=a}
C {lab_pin.sym} 20 1110 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=l52 lab=VSS}
T {as MNA1} 60 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1080 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l53 lab=s}
C {lab_pin.sym} 1380 1080 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1420 1110 0 1 {name=l55 lab=ns}
C {lab_pin.sym} 1420 1080 0 1 {name=l56 lab=VSS}
T {set pull-down; LVT at 0.5 um, the strongest length from a 0.50 V gate at ss, 0 C; fights nothing, so it sets delay only} 1460 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MN1C L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l57 lab=ns}
C {lab_pin.sym} -20 1240 0 0 {name=l58 lab=ab}
C {lab_pin.sym} 20 1270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l60 lab=VSS}
T {arms the set side only while ckh is low; below MN1, so arming shares no charge with s} 60 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1240 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 1210 0 1 {name=l61 lab=VPUMP}
C {lab_pin.sym} 1380 1240 0 0 {name=l62 lab=ab}
C {lab_pin.sym} 1420 1270 0 1 {name=l63 lab=s}
C {lab_pin.sym} 1420 1240 0 1 {name=l64 lab=VPUMP}
T {recharges s only once ckh has risen and ab has fallen; off while s is armed, so MN1 never fights a pull-up; HVT as every VPUMP PMOS here: 8 pA off at ff, 70 C against 1.6 nA} 1460 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1400 0 0 {name=MP1X L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l65 lab=VPUMP}
C {lab_pin.sym} -20 1400 0 0 {name=l66 lab=r}
C {lab_pin.sym} 20 1430 0 1 {name=l67 lab=s}
C {lab_pin.sym} 20 1400 0 1 {name=l68 lab=VPUMP}
T {lifts s if s and r are both low at power-up; r is high whenever s is armed} 60 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l69 lab=r}
C {lab_pin.sym} 1380 1400 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1420 1430 0 1 {name=l71 lab=nr}
C {lab_pin.sym} 1420 1400 0 1 {name=l72 lab=VSS}
T {reset pull-down, as MN1} 1460 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MN2C L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l73 lab=nr}
C {lab_pin.sym} -20 1560 0 0 {name=l74 lab=qd}
C {lab_pin.sym} 20 1590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l76 lab=VSS}
T {as MN1C, armed while ckh is high} 60 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1560 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l77 lab=VPUMP}
C {lab_pin.sym} 1380 1560 0 0 {name=l78 lab=qd}
C {lab_pin.sym} 1420 1590 0 1 {name=l79 lab=r}
C {lab_pin.sym} 1420 1560 0 1 {name=l80 lab=VPUMP}
T {as MP1, once q has fallen} 1460 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1720 0 0 {name=MP2X L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l81 lab=VPUMP}
C {lab_pin.sym} -20 1720 0 0 {name=l82 lab=s}
C {lab_pin.sym} 20 1750 0 1 {name=l83 lab=r}
C {lab_pin.sym} 20 1720 0 1 {name=l84 lab=VPUMP}
T {as MP1X} 60 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 1720 0 0 {name=MPQS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 1690 0 1 {name=l85 lab=VPUMP}
C {lab_pin.sym} 1380 1720 0 0 {name=l86 lab=s}
C {lab_pin.sym} 1420 1750 0 1 {name=l87 lab=q}
C {lab_pin.sym} 1420 1720 0 1 {name=l88 lab=VPUMP}
T {set-reset latch of two NAND gates; minimum, gate load only} 1460 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1880 0 0 {name=MPQB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l89 lab=VPUMP}
C {lab_pin.sym} -20 1880 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 20 1910 0 1 {name=l91 lab=q}
C {lab_pin.sym} 20 1880 0 1 {name=l92 lab=VPUMP}
T {as MPQS} 60 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1880 0 0 {name=MNQS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 1 {name=l93 lab=q}
C {lab_pin.sym} 1380 1880 0 0 {name=l94 lab=s}
C {lab_pin.sym} 1420 1910 0 1 {name=l95 lab=nq}
C {lab_pin.sym} 1420 1880 0 1 {name=l96 lab=VSS}
T {as MPQS} 1460 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=MNQB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l97 lab=nq}
C {lab_pin.sym} -20 2040 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 2070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 2040 0 1 {name=l100 lab=VSS}
T {as MPQS} 60 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 2040 0 0 {name=MPBR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 2010 0 1 {name=l101 lab=VPUMP}
C {lab_pin.sym} 1380 2040 0 0 {name=l102 lab=r}
C {lab_pin.sym} 1420 2070 0 1 {name=l103 lab=qb}
C {lab_pin.sym} 1420 2040 0 1 {name=l104 lab=VPUMP}
T {as MPQS} 1460 2030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2200 0 0 {name=MPBQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l105 lab=VPUMP}
C {lab_pin.sym} -20 2200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 20 2230 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 20 2200 0 1 {name=l108 lab=VPUMP}
T {as MPQS} 60 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=MNBR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 1380 2200 0 0 {name=l110 lab=r}
C {lab_pin.sym} 1420 2230 0 1 {name=l111 lab=nb}
C {lab_pin.sym} 1420 2200 0 1 {name=l112 lab=VSS}
T {as MPQS} 1460 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MNBQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l113 lab=nb}
C {lab_pin.sym} -20 2360 0 0 {name=l114 lab=q}
C {lab_pin.sym} 20 2390 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 2360 0 1 {name=l116 lab=VSS}
T {as MPQS} 60 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 2360 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 2330 0 1 {name=l117 lab=VPUMP}
C {lab_pin.sym} 1380 2360 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1420 2390 0 1 {name=l119 lab=ckh}
C {lab_pin.sym} 1420 2360 0 1 {name=l120 lab=VPUMP}
T {output driver: 0.84 um gives about 2 ns edges into ctrl's clock buffer and 10 fF of wire, VPUMP 1.15 V, ss, 0 C} 1460 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l121 lab=ckh}
C {lab_pin.sym} -20 2520 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 2550 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l124 lab=VSS}
T {minimum, as strong as MPO at VPUMP 1.15 V, ss, 0 C} 60 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 2520 0 0 {name=MPAB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 1 {name=l125 lab=VPUMP}
C {lab_pin.sym} 1380 2520 0 0 {name=l126 lab=ckh}
C {lab_pin.sym} 1420 2550 0 1 {name=l127 lab=ab}
C {lab_pin.sym} 1420 2520 0 1 {name=l128 lab=VPUMP}
T {ab: qb regenerated after ckh, so s is released only once the latch has flipped} 1460 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2680 0 0 {name=MNAB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l129 lab=ab}
C {lab_pin.sym} -20 2680 0 0 {name=l130 lab=ckh}
C {lab_pin.sym} 20 2710 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2680 0 1 {name=l132 lab=VSS}
T {as MPAB} 60 2670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 2680 0 0 {name=MPQN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 2650 0 1 {name=l133 lab=VPUMP}
C {lab_pin.sym} 1380 2680 0 0 {name=l134 lab=q}
C {lab_pin.sym} 1420 2710 0 1 {name=l135 lab=qn}
C {lab_pin.sym} 1420 2680 0 1 {name=l136 lab=VPUMP}
T {qd: q regenerated by two inverters, so r is released only once the latch has flipped} 1460 2670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=MNQN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2810 0 1 {name=l137 lab=qn}
C {lab_pin.sym} -20 2840 0 0 {name=l138 lab=q}
C {lab_pin.sym} 20 2870 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 2840 0 1 {name=l140 lab=VSS}
T {as MPQN} 60 2830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 2840 0 0 {name=MPQD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 2810 0 1 {name=l141 lab=VPUMP}
C {lab_pin.sym} 1380 2840 0 0 {name=l142 lab=qn}
C {lab_pin.sym} 1420 2870 0 1 {name=l143 lab=qd}
C {lab_pin.sym} 1420 2840 0 1 {name=l144 lab=VPUMP}
T {as MPQN} 1460 2830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MNQD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l145 lab=qd}
C {lab_pin.sym} -20 3000 0 0 {name=l146 lab=qn}
C {lab_pin.sym} 20 3030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l148 lab=VSS}
T {as MPQN} 60 2990 0 0 0.15 0.15 {}
C {capa.sym} 0 3320 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 0 3290 0 1 {name=l149 lab=ck}
C {lab_pin.sym} 0 3350 0 1 {name=l150 lab=VSS}
T {wire load estimate, the branch from osc} 20 3320 0 0 0.15 0.15 {}
C {capa.sym} 1400 3320 0 0 {name=Cw2 value=1f}
C {lab_pin.sym} 1400 3290 0 1 {name=l151 lab=ckb}
C {lab_pin.sym} 1400 3350 0 1 {name=l152 lab=VSS}
T {wire load estimate} 1420 3320 0 0 0.15 0.15 {}
C {capa.sym} 0 3480 0 0 {name=Cw3 value=1f}
C {lab_pin.sym} 0 3450 0 1 {name=l153 lab=ckd}
C {lab_pin.sym} 0 3510 0 1 {name=l154 lab=VSS}
T {wire load estimate} 20 3480 0 0 0.15 0.15 {}
C {capa.sym} 1400 3480 0 0 {name=Cw4 value=1f}
C {lab_pin.sym} 1400 3450 0 1 {name=l155 lab=a}
C {lab_pin.sym} 1400 3510 0 1 {name=l156 lab=VSS}
T {wire load estimate} 1420 3480 0 0 0.15 0.15 {}
C {capa.sym} 0 3640 0 0 {name=Cw5 value=1f}
C {lab_pin.sym} 0 3610 0 1 {name=l157 lab=b}
C {lab_pin.sym} 0 3670 0 1 {name=l158 lab=VSS}
T {wire load estimate} 20 3640 0 0 0.15 0.15 {}
C {capa.sym} 1400 3640 0 0 {name=Cw6 value=1f}
C {lab_pin.sym} 1400 3610 0 1 {name=l159 lab=s}
C {lab_pin.sym} 1400 3670 0 1 {name=l160 lab=VSS}
T {wire load estimate} 1420 3640 0 0 0.15 0.15 {}
C {capa.sym} 0 3800 0 0 {name=Cw7 value=1f}
C {lab_pin.sym} 0 3770 0 1 {name=l161 lab=r}
C {lab_pin.sym} 0 3830 0 1 {name=l162 lab=VSS}
T {wire load estimate} 20 3800 0 0 0.15 0.15 {}
C {capa.sym} 1400 3800 0 0 {name=Cw8 value=1f}
C {lab_pin.sym} 1400 3770 0 1 {name=l163 lab=q}
C {lab_pin.sym} 1400 3830 0 1 {name=l164 lab=VSS}
T {wire load estimate} 1420 3800 0 0 0.15 0.15 {}
C {capa.sym} 0 3960 0 0 {name=Cw9 value=1f}
C {lab_pin.sym} 0 3930 0 1 {name=l165 lab=qb}
C {lab_pin.sym} 0 3990 0 1 {name=l166 lab=VSS}
T {wire load estimate} 20 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CR W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=lr1 lab=vinl}
C {lab_pin.sym} 700 -270 0 1 {name=lr2 lab=VSS}
T {0.5 pF on the local rail: the VIN-side gates switch about 15 fC a cycle, a 30 mV dip, which the header refills between edges} 740 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 120 0 0 {name=MPG2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l167 lab=vinl}
C {lab_pin.sym} 2780 120 0 0 {name=l168 lab=stop}
C {lab_pin.sym} 2820 150 0 1 {name=l169 lab=pi2}
C {lab_pin.sym} 2820 120 0 1 {name=l170 lab=vinl}
T {NOR's stop input, above MPI2; minimum} 2860 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 120 0 0 {name=MNG2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l171 lab=ckd}
C {lab_pin.sym} 4180 120 0 0 {name=l172 lab=stop}
C {lab_pin.sym} 4220 150 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 4220 120 0 1 {name=l174 lab=VSS}
T {holds ckd low while the clock is stopped; as MNI1} 4260 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 280 0 0 {name=MPI3 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 250 0 1 {name=l175 lab=vinl}
C {lab_pin.sym} 2780 280 0 0 {name=l176 lab=ckd}
C {lab_pin.sym} 2820 310 0 1 {name=l177 lab=ckb}
C {lab_pin.sym} 2820 280 0 1 {name=l178 lab=vinl}
T {ckb, the set phase's input: ckd inverted; as MPI1} 2860 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 280 0 0 {name=MNI3 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 250 0 1 {name=l179 lab=ckb}
C {lab_pin.sym} 4180 280 0 0 {name=l180 lab=ckd}
C {lab_pin.sym} 4220 310 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 4220 280 0 1 {name=l182 lab=VSS}
T {as MNI1} 4260 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 440 0 0 {name=MPL1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 410 0 1 {name=l183 lab=vinl}
C {lab_pin.sym} 2780 440 0 0 {name=l184 lab=ck}
C {lab_pin.sym} 2820 470 0 1 {name=l185 lab=pl1}
C {lab_pin.sym} 2820 440 0 1 {name=l186 lab=vinl}
T {latch input, on while ck is low; minimum, it charges only run's few fF in half a period} 2860 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 440 0 0 {name=MPL2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l187 lab=pl1}
C {lab_pin.sym} 4180 440 0 0 {name=l188 lab=pg}
C {lab_pin.sym} 4220 470 0 1 {name=l189 lab=run}
C {lab_pin.sym} 4220 440 0 1 {name=l190 lab=vinl}
T {pg at VPUMP level turns it hard off, so it draws nothing from the VPUMP-level gate} 4260 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MNL2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l191 lab=run}
C {lab_pin.sym} 2780 600 0 0 {name=l192 lab=pg}
C {lab_pin.sym} 2820 630 0 1 {name=l193 lab=nl1}
C {lab_pin.sym} 2820 600 0 1 {name=l194 lab=VSS}
T {pulls run low from pg; minimum, pg drives its gate at VPUMP level} 2860 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 600 0 0 {name=MNL1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l195 lab=nl1}
C {lab_pin.sym} 4180 600 0 0 {name=l196 lab=ckn}
C {lab_pin.sym} 4220 630 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 4220 600 0 1 {name=l198 lab=VSS}
T {latch input, on while ck is low; minimum, ck's load grows by its PMOS partner only} 4260 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 760 0 0 {name=MPS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l199 lab=vinl}
C {lab_pin.sym} 2780 760 0 0 {name=l200 lab=run}
C {lab_pin.sym} 2820 790 0 1 {name=l201 lab=stop}
C {lab_pin.sym} 2820 760 0 1 {name=l202 lab=vinl}
T {stop = NOT run; minimum} 2860 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 760 0 0 {name=MNS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 730 0 1 {name=l203 lab=stop}
C {lab_pin.sym} 4180 760 0 0 {name=l204 lab=run}
C {lab_pin.sym} 4220 790 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 4220 760 0 1 {name=l206 lab=VSS}
T {minimum} 4260 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 920 0 0 {name=MPF1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 890 0 1 {name=l207 lab=vinl}
C {lab_pin.sym} 2780 920 0 0 {name=l208 lab=ckn}
C {lab_pin.sym} 2820 950 0 1 {name=l209 lab=pf1}
C {lab_pin.sym} 2820 920 0 1 {name=l210 lab=vinl}
T {latch feedback, on while ck is high, so run is held by a conducting path in both phases} 2860 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 920 0 0 {name=MPF2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 890 0 1 {name=l211 lab=pf1}
C {lab_pin.sym} 4180 920 0 0 {name=l212 lab=stop}
C {lab_pin.sym} 4220 950 0 1 {name=l213 lab=run}
C {lab_pin.sym} 4220 920 0 1 {name=l214 lab=vinl}
T {minimum} 4260 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1080 0 0 {name=MNF2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1050 0 1 {name=l215 lab=run}
C {lab_pin.sym} 2780 1080 0 0 {name=l216 lab=stop}
C {lab_pin.sym} 2820 1110 0 1 {name=l217 lab=nf1}
C {lab_pin.sym} 2820 1080 0 1 {name=l218 lab=VSS}
T {minimum} 2860 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 1080 0 0 {name=MNF1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 1050 0 1 {name=l219 lab=nf1}
C {lab_pin.sym} 4180 1080 0 0 {name=l220 lab=ck}
C {lab_pin.sym} 4220 1110 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 4220 1080 0 1 {name=l222 lab=VSS}
T {latch feedback, on while ck is high; minimum} 4260 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1240 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 1210 0 1 {name=l223 lab=VPUMP}
C {lab_pin.sym} 2780 1240 0 0 {name=l224 lab=pg}
C {lab_pin.sym} 2820 1270 0 1 {name=l225 lab=pgb}
C {lab_pin.sym} 2820 1240 0 1 {name=l226 lab=VPUMP}
T {pgb = NOT pg at VPUMP for the keeper; HVT and minimum, as every VPUMP PMOS here} 2860 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1240 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1210 0 1 {name=l227 lab=pgb}
C {lab_pin.sym} 4180 1240 0 0 {name=l228 lab=pg}
C {lab_pin.sym} 4220 1270 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 4220 1240 0 1 {name=l230 lab=VSS}
T {minimum} 4260 1230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 1400 0 0 {name=MPKS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l231 lab=VPUMP}
C {lab_pin.sym} 2780 1400 0 0 {name=l232 lab=pgb}
C {lab_pin.sym} 2820 1430 0 1 {name=l233 lab=s}
C {lab_pin.sym} 2820 1400 0 1 {name=l234 lab=VPUMP}
T {keeper: holds s at VPUMP while the clock is stopped, where MN1's leakage would trip the latch in 25 to 250 us at ff, 70 C; off whenever the clock runs, so MN1 never fights it} 2860 1390 0 0 0.15 0.15 {}
C {capa.sym} 2800 1560 0 0 {name=Cw10 value=1f}
C {lab_pin.sym} 2800 1530 0 1 {name=l235 lab=ckn}
C {lab_pin.sym} 2800 1590 0 1 {name=l236 lab=VSS}
T {wire load estimate} 2820 1560 0 0 0.15 0.15 {}
C {capa.sym} 4200 1560 0 0 {name=Cw11 value=1f}
C {lab_pin.sym} 4200 1530 0 1 {name=l237 lab=run}
C {lab_pin.sym} 4200 1590 0 1 {name=l238 lab=VSS}
T {wire load estimate} 4220 1560 0 0 0.15 0.15 {}
C {capa.sym} 2800 1720 0 0 {name=Cw12 value=1f}
C {lab_pin.sym} 2800 1690 0 1 {name=l239 lab=stop}
C {lab_pin.sym} 2800 1750 0 1 {name=l240 lab=VSS}
T {wire load estimate} 2820 1720 0 0 0.15 0.15 {}
C {capa.sym} 4200 1720 0 0 {name=Cw13 value=1f}
C {lab_pin.sym} 4200 1690 0 1 {name=l241 lab=pgb}
C {lab_pin.sym} 4200 1750 0 1 {name=l242 lab=VSS}
T {wire load estimate} 4220 1720 0 0 0.15 0.15 {}
C {capa.sym} 2800 1880 0 0 {name=Cw14 value=2f}
C {lab_pin.sym} 2800 1850 0 1 {name=l243 lab=pg}
C {lab_pin.sym} 2800 1910 0 1 {name=l244 lab=VSS}
T {wire load estimate} 2820 1880 0 0 0.15 0.15 {}
