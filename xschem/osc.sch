v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc: starved three-stage ring} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en_i}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -140 0 0 {name=p7 lab=ck}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP1a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 260 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=MP1b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 220 -170 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 180 -140 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -140 0 1 {name=l8 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 260 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 20 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 220 50 0 1 {name=l10 lab=vn1}
C {lab_pin.sym} 180 20 0 0 {name=l11 lab=n3}
C {lab_pin.sym} 220 20 0 1 {name=l12 lab=VSS}
T {2 um at 0.5 um: passes the source current below 0.45 V of gate at ss, 0 C, so the trip stays under VIN} 260 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=MNS1a L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l13 lab=vn1}
C {lab_pin.sym} 220 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 180 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 260 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 340 0 0 {name=MNS1b L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l17 lab=vn1}
C {lab_pin.sym} 220 370 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 180 340 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 220 340 0 1 {name=l20 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MNS1c L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l21 lab=vn1}
C {lab_pin.sym} 220 530 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 220 500 0 1 {name=l24 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 660 0 0 {name=MNS1d L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l25 lab=vn1}
C {lab_pin.sym} 220 690 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 220 660 0 1 {name=l28 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 260 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 820 0 0 {name=MPP1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 220 790 0 1 {name=l30 lab=VIN}
C {lab_pin.sym} 180 820 0 0 {name=l31 lab=en_i}
C {lab_pin.sym} 220 820 0 1 {name=l32 lab=VIN}
T {minimum at 2 um: parks the node high while EN low; off leakage under 1 % of the source at ff, 70 C} 260 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -300 0 0 {name=C1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 620 -270 0 1 {name=l34 lab=VSS}
T {with the gate and junction load, sets f = I / (3 C VIN) to 1.0 MHz at tt; bottom plate on VSS} 680 -350 0 0 0.15 0.15 {}
C {capa.sym} 620 -140 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 620 -110 0 1 {name=l36 lab=VSS}
T {wire load estimate} 650 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 20 0 0 {name=MP2a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 50 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 640 -10 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 600 20 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 640 20 0 1 {name=l40 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 680 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 180 0 0 {name=MP2b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 210 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 640 150 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 600 180 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 640 180 0 1 {name=l44 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 680 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 340 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 640 370 0 1 {name=l46 lab=vn2}
C {lab_pin.sym} 600 340 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 640 340 0 1 {name=l48 lab=VSS}
T {2 um at 0.5 um: passes the source current below 0.45 V of gate at ss, 0 C, so the trip stays under VIN} 680 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 500 0 0 {name=MNS2a L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l49 lab=vn2}
C {lab_pin.sym} 640 530 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 600 500 0 0 {name=l51 lab=IBIAS}
C {lab_pin.sym} 640 500 0 1 {name=l52 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 660 0 0 {name=MNS2b L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l53 lab=vn2}
C {lab_pin.sym} 640 690 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 600 660 0 0 {name=l55 lab=IBIAS}
C {lab_pin.sym} 640 660 0 1 {name=l56 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 680 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 820 0 0 {name=MNS2c L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l57 lab=vn2}
C {lab_pin.sym} 640 850 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 600 820 0 0 {name=l59 lab=IBIAS}
C {lab_pin.sym} 640 820 0 1 {name=l60 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 680 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=MNS2d L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l61 lab=vn2}
C {lab_pin.sym} 1060 -270 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l63 lab=IBIAS}
C {lab_pin.sym} 1060 -300 0 1 {name=l64 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1100 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -140 0 0 {name=MPP2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -110 0 1 {name=l65 lab=n2}
C {lab_pin.sym} 1060 -170 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 1020 -140 0 0 {name=l67 lab=en_i}
C {lab_pin.sym} 1060 -140 0 1 {name=l68 lab=VIN}
T {minimum at 2 um: parks the node high while EN low; off leakage under 1 % of the source at ff, 70 C} 1100 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 20 0 0 {name=C2 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -10 0 1 {name=l69 lab=n2}
C {lab_pin.sym} 1040 50 0 1 {name=l70 lab=VSS}
T {with the gate and junction load, sets f = I / (3 C VIN) to 1.0 MHz at tt; bottom plate on VSS} 1100 -30 0 0 0.15 0.15 {}
C {capa.sym} 1040 180 0 0 {name=Cw2 value=2f}
C {lab_pin.sym} 1040 150 0 1 {name=l71 lab=n2}
C {lab_pin.sym} 1040 210 0 1 {name=l72 lab=VSS}
T {wire load estimate} 1070 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=MP3a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l73 lab=n3}
C {lab_pin.sym} 1060 310 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 1020 340 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1060 340 0 1 {name=l76 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 1100 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 500 0 0 {name=MP3b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 1060 470 0 1 {name=l78 lab=VIN}
C {lab_pin.sym} 1020 500 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} 1060 500 0 1 {name=l80 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 1100 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=n3}
C {lab_pin.sym} 1060 690 0 1 {name=l82 lab=vn3}
C {lab_pin.sym} 1020 660 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 1060 660 0 1 {name=l84 lab=VSS}
T {2 um at 0.5 um: passes the source current below 0.45 V of gate at ss, 0 C, so the trip stays under VIN} 1100 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 820 0 0 {name=MNS3a L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l85 lab=vn3}
C {lab_pin.sym} 1060 850 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1020 820 0 0 {name=l87 lab=IBIAS}
C {lab_pin.sym} 1060 820 0 1 {name=l88 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1100 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -300 0 0 {name=MNS3b L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l89 lab=vn3}
C {lab_pin.sym} 1480 -270 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1440 -300 0 0 {name=l91 lab=IBIAS}
C {lab_pin.sym} 1480 -300 0 1 {name=l92 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1520 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -140 0 0 {name=MNS3c L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l93 lab=vn3}
C {lab_pin.sym} 1480 -110 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1440 -140 0 0 {name=l95 lab=IBIAS}
C {lab_pin.sym} 1480 -140 0 1 {name=l96 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1520 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 20 0 0 {name=MNS3d L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 -10 0 1 {name=l97 lab=vn3}
C {lab_pin.sym} 1480 50 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1440 20 0 0 {name=l99 lab=IBIAS}
C {lab_pin.sym} 1480 20 0 1 {name=l100 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1520 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 180 0 0 {name=MPP3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 210 0 1 {name=l101 lab=n3}
C {lab_pin.sym} 1480 150 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 1440 180 0 0 {name=l103 lab=en_i}
C {lab_pin.sym} 1480 180 0 1 {name=l104 lab=VIN}
T {minimum at 2 um: parks the node high while EN low; off leakage under 1 % of the source at ff, 70 C} 1520 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 340 0 0 {name=C3 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=l105 lab=n3}
C {lab_pin.sym} 1460 370 0 1 {name=l106 lab=VSS}
T {with the gate and junction load, sets f = I / (3 C VIN) to 1.0 MHz at tt; bottom plate on VSS} 1520 290 0 0 0.15 0.15 {}
C {capa.sym} 1460 500 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 1460 470 0 1 {name=l107 lab=n3}
C {lab_pin.sym} 1460 530 0 1 {name=l108 lab=VSS}
T {wire load estimate} 1490 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 660 0 0 {name=MP4a L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 690 0 1 {name=l109 lab=sh}
C {lab_pin.sym} 1480 630 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 1440 660 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 1480 660 0 1 {name=l112 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 1520 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 820 0 0 {name=MP4b L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l113 lab=sh}
C {lab_pin.sym} 1480 790 0 1 {name=l114 lab=VIN}
C {lab_pin.sym} 1440 820 0 0 {name=l115 lab=pbias}
C {lab_pin.sym} 1480 820 0 1 {name=l116 lab=VIN}
T {pbias diode unit: 50 nA source; no PMOS switch, it would not turn off at ff, 70 C} 1520 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -300 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l117 lab=sh}
C {lab_pin.sym} 1900 -270 0 1 {name=l118 lab=vn4}
C {lab_pin.sym} 1860 -300 0 0 {name=l119 lab=n3}
C {lab_pin.sym} 1900 -300 0 1 {name=l120 lab=VSS}
T {2 um at 0.5 um: passes the source current below 0.45 V of gate at ss, 0 C, so the trip stays under VIN} 1940 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -140 0 0 {name=MNS4a L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 1 {name=l121 lab=vn4}
C {lab_pin.sym} 1900 -110 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1860 -140 0 0 {name=l123 lab=IBIAS}
C {lab_pin.sym} 1900 -140 0 1 {name=l124 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1940 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 20 0 0 {name=MNS4b L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -10 0 1 {name=l125 lab=vn4}
C {lab_pin.sym} 1900 50 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1860 20 0 0 {name=l127 lab=IBIAS}
C {lab_pin.sym} 1900 20 0 1 {name=l128 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1940 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 180 0 0 {name=MNS4c L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 150 0 1 {name=l129 lab=vn4}
C {lab_pin.sym} 1900 210 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1860 180 0 0 {name=l131 lab=IBIAS}
C {lab_pin.sym} 1900 180 0 1 {name=l132 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1940 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 340 0 0 {name=MNS4d L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 310 0 1 {name=l133 lab=vn4}
C {lab_pin.sym} 1900 370 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1860 340 0 0 {name=l135 lab=IBIAS}
C {lab_pin.sym} 1900 340 0 1 {name=l136 lab=VSS}
T {IBIAS diode unit: 100 nA sink, twice the source, so rise and fall rates match} 1940 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 500 0 0 {name=MPP4 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 530 0 1 {name=l137 lab=sh}
C {lab_pin.sym} 1900 470 0 1 {name=l138 lab=VIN}
C {lab_pin.sym} 1860 500 0 0 {name=l139 lab=en_i}
C {lab_pin.sym} 1900 500 0 1 {name=l140 lab=VIN}
T {minimum at 2 um: parks the node high while EN low; off leakage under 1 % of the source at ff, 70 C} 1940 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 660 0 0 {name=MP7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 690 0 1 {name=l141 lab=x}
C {lab_pin.sym} 1900 630 0 1 {name=l142 lab=VIN}
C {lab_pin.sym} 1860 660 0 0 {name=l143 lab=sh}
C {lab_pin.sym} 1900 660 0 1 {name=l144 lab=VIN}
T {1 um at 0.5 um: x rises in 20 ns into 15 fF, ss, 0 C} 1940 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 820 0 0 {name=MP8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 850 0 1 {name=l145 lab=x}
C {lab_pin.sym} 1900 790 0 1 {name=l146 lab=VIN}
C {lab_pin.sym} 1860 820 0 0 {name=l147 lab=en_i}
C {lab_pin.sym} 1900 820 0 1 {name=l148 lab=VIN}
T {minimum: holds x high while EN low} 1940 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -300 0 0 {name=MN7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l149 lab=x}
C {lab_pin.sym} 2320 -270 0 1 {name=l150 lab=nxa}
C {lab_pin.sym} 2280 -300 0 0 {name=l151 lab=sh}
C {lab_pin.sym} 2320 -300 0 1 {name=l152 lab=VSS}
T {2 um at 0.5 um, stacked: x falls in 30 ns, ss, 0 C} 2360 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -140 0 0 {name=MN8 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l153 lab=nxa}
C {lab_pin.sym} 2320 -110 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2280 -140 0 0 {name=l155 lab=en_i}
C {lab_pin.sym} 2320 -140 0 1 {name=l156 lab=VSS}
T {2 um at 0.5 um, stacked with MN7} 2360 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 20 0 0 {name=MP5 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 50 0 1 {name=l157 lab=nx}
C {lab_pin.sym} 2320 -10 0 1 {name=l158 lab=VIN}
C {lab_pin.sym} 2280 20 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 2320 20 0 1 {name=l160 lab=VIN}
T {3 um at 0.5 um: stacked; parked, both gates high, so the stack leaks a few nA at ff, 70 C} 2360 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 180 0 0 {name=MP6 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 210 0 1 {name=l161 lab=ck}
C {lab_pin.sym} 2320 150 0 1 {name=l162 lab=nx}
C {lab_pin.sym} 2280 180 0 0 {name=l163 lab=x}
C {lab_pin.sym} 2320 180 0 1 {name=l164 lab=VIN}
T {3 um at 0.5 um: ck rises in about 40 ns into 25 fF, ss, 0 C} 2360 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 340 0 0 {name=MN5 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 310 0 1 {name=l165 lab=ck}
C {lab_pin.sym} 2320 370 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2280 340 0 0 {name=l167 lab=x}
C {lab_pin.sym} 2320 340 0 1 {name=l168 lab=VSS}
T {1.5 um: ck falls in about 40 ns into 25 fF, ss, 0 C} 2360 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l169 lab=ck}
C {lab_pin.sym} 2320 530 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2280 500 0 0 {name=l171 lab=enb}
C {lab_pin.sym} 2320 500 0 1 {name=l172 lab=VSS}
T {minimum: holds ck low while EN low} 2360 450 0 0 0.15 0.15 {}
C {capa.sym} 2300 660 0 0 {name=Cw4 value=1f}
C {lab_pin.sym} 2300 630 0 1 {name=l173 lab=sh}
C {lab_pin.sym} 2300 690 0 1 {name=l174 lab=VSS}
T {wire load estimate} 2330 660 0 0 0.15 0.15 {}
C {capa.sym} 2300 820 0 0 {name=Cw5 value=1f}
C {lab_pin.sym} 2300 790 0 1 {name=l175 lab=x}
C {lab_pin.sym} 2300 850 0 1 {name=l176 lab=VSS}
T {wire load estimate} 2330 820 0 0 0.15 0.15 {}
