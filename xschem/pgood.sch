v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pgood: VOUT comparator on the fixed rising tap pg, hysteresis by positive feedback; pgl is not used} -400 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=pg}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=rdy}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ib_pg}
C {opin.sym} -400 -420 0 0 {name=p7 lab=cmp}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=pgl}
T {bias} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MB L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=ib_pg}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib_pg}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VPUMP}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VPUMP}
T {50 nA reference} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -600 0 0 {name=MBN L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 400 -600 0 0 {name=l6 lab=ib_pg}
C {lab_pin.sym} 440 -630 0 1 {name=l7 lab=VPUMP}
C {lab_pin.sym} 440 -600 0 1 {name=l8 lab=VPUMP}
T {half the reference: 25 nA} 480 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -600 0 0 {name=MNB L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 820 -600 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 860 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -600 0 1 {name=l12 lab=VSS}
T {25 nA unit} 900 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -600 0 0 {name=MT L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1240 -600 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1280 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 -600 0 1 {name=l16 lab=VSS}
T {one unit: 25 nA tail} 1320 -620 0 0 0.2 0.2 {}
T {first stage} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=d}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=VSS}
T {10/4: weak inversion for tail headroom at ss, 0 C; 40 um2 for 1.8 mV offset sigma with the mirror} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -400 0 0 {name=M2 L=4 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 400 -400 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 440 -370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 440 -400 0 1 {name=l24 lab=VSS}
T {matches M1; its gate on the rising tap at all times, so no switch or held node lies between VOUT and the pair} 480 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -400 0 0 {name=M3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -370 0 1 {name=l25 lab=d}
C {lab_pin.sym} 820 -400 0 0 {name=l26 lab=d}
C {lab_pin.sym} 860 -430 0 1 {name=l27 lab=VPUMP}
C {lab_pin.sym} 860 -400 0 1 {name=l28 lab=VPUMP}
T {12.5 nA mirror; 4/8, 32 um2, as its offset counts like the pair's} 900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=M4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 1240 -400 0 0 {name=l30 lab=d}
C {lab_pin.sym} 1280 -430 0 1 {name=l31 lab=VPUMP}
C {lab_pin.sym} 1280 -400 0 1 {name=l32 lab=VPUMP}
T {matches M3} 1320 -420 0 0 0.2 0.2 {}
T {second stage and output} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l33 lab=o2}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 20 -230 0 1 {name=l35 lab=VPUMP}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=VPUMP}
T {standard Vt, 1/0.5: outdoes M6 only with o1 about 0.8 V below VPUMP, so o2 trips just above o1's low level and cmp falls as VPUMP falls below about 0.96 V (ss, 0 C), 0.94 V (tt), 0.90 V (ff, 70 C); 4 fF of gate on o1} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=M6 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l37 lab=o2}
C {lab_pin.sym} 400 -200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 440 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 -200 0 1 {name=l40 lab=VSS}
T {one unit: 25 nA} 480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -200 0 0 {name=MNA L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l41 lab=cmpb}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 860 -230 0 1 {name=l43 lab=VPUMP}
C {lab_pin.sym} 860 -200 0 1 {name=l44 lab=VPUMP}
T {minimum: the gate sees only the inverter} 900 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -200 0 0 {name=MNB2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l45 lab=cmpb}
C {lab_pin.sym} 1240 -200 0 0 {name=l46 lab=rdy}
C {lab_pin.sym} 1280 -230 0 1 {name=l47 lab=VPUMP}
C {lab_pin.sym} 1280 -200 0 1 {name=l48 lab=VPUMP}
T {rdy low forces cmp low} 1320 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l49 lab=cmpb}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 20 30 0 1 {name=l51 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=VSS}
T {L 1 limits crowbar current} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MND L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l53 lab=x}
C {lab_pin.sym} 400 0 0 0 {name=l54 lab=rdy}
C {lab_pin.sym} 440 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l56 lab=VSS}
T {matches MNC} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MOP L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l57 lab=cmp}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=cmpb}
C {lab_pin.sym} 860 -30 0 1 {name=l59 lab=VPUMP}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=VPUMP}
T {drives the next NAND3 input and its wire; L 1 limits crowbar current} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MON L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l61 lab=cmp}
C {lab_pin.sym} 1240 0 0 0 {name=l62 lab=cmpb}
C {lab_pin.sym} 1280 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l64 lab=VSS}
T {L 1 limits crowbar current} 1320 -20 0 0 0.2 0.2 {}
T {hysteresis and enable} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MHY1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=o1}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=cmp}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=hx}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=VSS}
T {steers MHY2's sink onto o1 while cmp is high; its gate swings to VPUMP and its source sits near VSS, so it conducts at any VPUMP that can hold cmp high} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=MHY2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l69 lab=hx}
C {lab_pin.sym} 400 200 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 440 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l72 lab=VSS}
T {about a fifth of the tail, taken from o1 while cmp is high: the pair must unbalance by that much before o1 rises, which moves the falling threshold 30 to 36 mV (at VOUT) below the rising one; 16 um2, as its mismatch sets the hysteresis spread} 480 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=MEN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l73 lab=ib_pg}
C {lab_pin.sym} 820 200 0 0 {name=l74 lab=rdy}
C {lab_pin.sym} 860 170 0 1 {name=l75 lab=VPUMP}
C {lab_pin.sym} 860 200 0 1 {name=l76 lab=VPUMP}
T {bias off while rdy is low; L 1 for leakage} 900 180 0 0 0.2 0.2 {}
C {capa.sym} 1260 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1260 170 0 1 {name=l77 lab=o1}
C {lab_pin.sym} 1260 230 0 1 {name=l78 lab=VSS}
T {wire load estimate} 1300 180 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 0 370 0 1 {name=l79 lab=o2}
C {lab_pin.sym} 0 430 0 1 {name=l80 lab=VSS}
T {wire load estimate} 40 380 0 0 0.2 0.2 {}
C {capa.sym} 420 400 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 420 370 0 1 {name=l81 lab=hx}
C {lab_pin.sym} 420 430 0 1 {name=l82 lab=VSS}
T {wire load estimate} 460 380 0 0 0.2 0.2 {}
T {output snap} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MHP L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=h}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=ib_pg}
C {lab_pin.sym} 20 570 0 1 {name=l87 lab=VPUMP}
C {lab_pin.sym} 20 600 0 1 {name=l88 lab=VPUMP}
T {about 10 nA from the 50 nA reference} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=MHS L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l89 lab=o2}
C {lab_pin.sym} 400 600 0 0 {name=l90 lab=cmpb}
C {lab_pin.sym} 440 570 0 1 {name=l91 lab=h}
C {lab_pin.sym} 440 600 0 1 {name=l92 lab=VPUMP}
T {adds it to o2 while cmp is high: o2 snaps through the NAND threshold both ways, so the crowbar lasts well under 1 us} 480 580 0 0 0.2 0.2 {}
T {restart state: not good until the first stage decides} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 890 0 0 {name=MRP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 860 0 1 {name=l93 lab=VPUMP}
C {lab_pin.sym} -20 890 0 0 {name=l94 lab=rdy}
C {lab_pin.sym} 20 920 0 1 {name=l95 lab=rdyl}
C {lab_pin.sym} 20 890 0 1 {name=l96 lab=VPUMP}
T {rdy inverter} 60 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 890 0 0 {name=MRN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 860 0 1 {name=l97 lab=rdyl}
C {lab_pin.sym} 400 890 0 0 {name=l98 lab=rdy}
C {lab_pin.sym} 440 920 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 440 890 0 1 {name=l100 lab=VSS}
T {rdy inverter} 480 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 890 0 0 {name=MFO1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 860 0 1 {name=l101 lab=VPUMP}
C {lab_pin.sym} 820 890 0 0 {name=l102 lab=rdy}
C {lab_pin.sym} 860 920 0 1 {name=l103 lab=o1}
C {lab_pin.sym} 860 890 0 1 {name=l104 lab=VPUMP}
T {o1 held high while rdy is low; L 1 for leakage into o1} 900 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 890 0 0 {name=MFO2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 860 0 1 {name=l105 lab=o2}
C {lab_pin.sym} 1240 890 0 0 {name=l106 lab=rdyl}
C {lab_pin.sym} 1280 920 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1280 890 0 1 {name=l108 lab=VSS}
T {o2 held low while rdy is low, so the comparator restarts not good} 1320 870 0 0 0.2 0.2 {}
C {capa.sym} 0 1150 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 0 1120 0 1 {name=l109 lab=rdyl}
C {lab_pin.sym} 0 1180 0 1 {name=l110 lab=VSS}
T {wire load estimate} 40 1130 0 0 0.2 0.2 {}
