v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsh: EN level shifter, VIN to VPUMP} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=ab}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -400 -150 0 0 {name=p6 lab=y}
C {opin.sym} -400 -120 0 0 {name=p7 lab=yb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {one 25 nA unit of the IBIAS mirror, LVT as its diode; off with EN low} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPB L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=VPUMP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VPUMP}
T {diode for the 25 nA sink; LVT so the shifter runs from VPUMP 0.6 V} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPL1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=VPUMP}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=l1}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VPUMP}
T {limits the pull-up to 25 nA, so a 0.50 V input wins at any VPUMP up to 1.85 V} 1460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=l1}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=x}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=xb}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VPUMP}
T {cross-coupled switch, no static current} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=xb}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=a}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=VSS}
T {LVT: 97 nA from a 0.50 V gate at ss, 0 C, four times the limit} 760 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MPL2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=VPUMP}
C {lab_pin.sym} 1380 160 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=l2}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=VPUMP}
T {as MPL1} 1460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=l2}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=x}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VPUMP}
T {as MP1} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 320 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=x}
C {lab_pin.sym} 680 320 0 0 {name=l30 lab=ab}
C {lab_pin.sym} 720 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l32 lab=VSS}
T {as MN1; holds x low with EN low, when the limit is off} 760 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l33 lab=VPUMP}
C {lab_pin.sym} 1380 320 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1420 350 0 1 {name=l35 lab=yb}
C {lab_pin.sym} 1420 320 0 1 {name=l36 lab=VPUMP}
T {L 1 um: 2 nA off at ff, 70 C} 1460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=yb}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=x}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VSS}
T {minimum, gate load only downstream} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l41 lab=VPUMP}
C {lab_pin.sym} 680 480 0 0 {name=l42 lab=yb}
C {lab_pin.sym} 720 510 0 1 {name=l43 lab=y}
C {lab_pin.sym} 720 480 0 1 {name=l44 lab=VPUMP}
T {as MP3} 760 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l45 lab=y}
C {lab_pin.sym} 1380 480 0 0 {name=l46 lab=yb}
C {lab_pin.sym} 1420 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=VSS}
T {as MN3} 1460 470 0 0 0.15 0.15 {}
C {capa.sym} 0 800 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 0 770 0 1 {name=l49 lab=x}
C {lab_pin.sym} 0 830 0 1 {name=l50 lab=VSS}
T {wire load estimate} 20 800 0 0 0.15 0.15 {}
C {capa.sym} 700 800 0 0 {name=Cw4 value=5f}
C {lab_pin.sym} 700 770 0 1 {name=l51 lab=IBIAS}
C {lab_pin.sym} 700 830 0 1 {name=l52 lab=VSS}
T {wire load estimate, from bias} 720 800 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1400 770 0 1 {name=l53 lab=xb}
C {lab_pin.sym} 1400 830 0 1 {name=l54 lab=VSS}
T {wire load estimate} 1420 800 0 0 0.15 0.15 {}
C {capa.sym} 0 960 0 0 {name=Cw3 value=3f}
C {lab_pin.sym} 0 930 0 1 {name=l55 lab=y}
C {lab_pin.sym} 0 990 0 1 {name=l56 lab=VSS}
T {wire load estimate, to por} 20 960 0 0 0.15 0.15 {}
