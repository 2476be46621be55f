v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS mirrors and EN buffer} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 -200 0 0 {name=p5 lab=en_i}
C {opin.sym} -400 -170 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -140 0 0 {name=p7 lab=pbias}
C {opin.sym} -400 -110 0 0 {name=p8 lab=ib_ldo}
C {opin.sym} -400 -80 0 0 {name=p9 lab=ib_pg}
C {opin.sym} -400 -50 0 0 {name=p10 lab=ib_por}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VIN}
T {1 um at 0.35 um: enb rises in 40 ns into 100 fF, ss, 0 C; on while EN low, so it never stands off VIN} 260 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -140 0 0 {name=M2 L=0.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 220 -110 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 180 -140 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 220 -140 0 1 {name=l8 lab=VSS}
T {12 um at 0.5 um: six times M1 brings the EN threshold toward VIN/2} 260 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 20 0 0 {name=M3 L=1 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l9 lab=en_i}
C {lab_pin.sym} 220 -10 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 180 20 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 220 20 0 1 {name=l12 lab=VIN}
T {1.5 um at 1 um: stands off VIN while EN low, 3 nA at ff, 70 C; en_i rise only starts the clock} 260 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l13 lab=en_i}
C {lab_pin.sym} 220 210 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 180 180 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 220 180 0 1 {name=l16 lab=VSS}
T {2 um at 0.5 um: en_i falls in 50 ns into 30 fF, ss, 0 C} 260 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 340 0 0 {name=M51 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 220 370 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 180 340 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 220 340 0 1 {name=l20 lab=VSS}
T {unit 1 um at 4 um, 4 units: 25 nA each, weak inversion; long L for output resistance and matching} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=M52 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l21 lab=IBIAS}
C {lab_pin.sym} 220 530 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 220 500 0 1 {name=l24 lab=VSS}
T {unit 1 um at 4 um, 4 units: 25 nA each, weak inversion; long L for output resistance and matching} 260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 660 0 0 {name=M53 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l25 lab=IBIAS}
C {lab_pin.sym} 220 690 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 220 660 0 1 {name=l28 lab=VSS}
T {unit 1 um at 4 um, 4 units: 25 nA each, weak inversion; long L for output resistance and matching} 260 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 820 0 0 {name=M54 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 220 850 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 180 820 0 0 {name=l31 lab=IBIAS}
C {lab_pin.sym} 220 820 0 1 {name=l32 lab=VSS}
T {unit 1 um at 4 um, 4 units: 25 nA each, weak inversion; long L for output resistance and matching} 260 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -300 0 0 {name=M6 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l33 lab=IBIAS}
C {lab_pin.sym} 640 -270 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 600 -300 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 640 -300 0 1 {name=l36 lab=VSS}
T {5 um at 0.5 um: sinks the host 100 nA below 50 mV with enb at 0.50 V, ss, 0 C, so every mirror is off} 680 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -140 0 0 {name=M71 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -170 0 1 {name=l37 lab=ib_ldo}
C {lab_pin.sym} 640 -110 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 600 -140 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} 640 -140 0 1 {name=l40 lab=VSS}
T {unit, 4 units: 100 nA} 680 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 20 0 0 {name=M72 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -10 0 1 {name=l41 lab=ib_ldo}
C {lab_pin.sym} 640 50 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 600 20 0 0 {name=l43 lab=IBIAS}
C {lab_pin.sym} 640 20 0 1 {name=l44 lab=VSS}
T {unit, 4 units: 100 nA} 680 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 180 0 0 {name=M73 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 150 0 1 {name=l45 lab=ib_ldo}
C {lab_pin.sym} 640 210 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 600 180 0 0 {name=l47 lab=IBIAS}
C {lab_pin.sym} 640 180 0 1 {name=l48 lab=VSS}
T {unit, 4 units: 100 nA} 680 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 340 0 0 {name=M74 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l49 lab=ib_ldo}
C {lab_pin.sym} 640 370 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 600 340 0 0 {name=l51 lab=IBIAS}
C {lab_pin.sym} 640 340 0 1 {name=l52 lab=VSS}
T {unit, 4 units: 100 nA} 680 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 500 0 0 {name=M81 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l53 lab=ib_pg}
C {lab_pin.sym} 640 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 600 500 0 0 {name=l55 lab=IBIAS}
C {lab_pin.sym} 640 500 0 1 {name=l56 lab=VSS}
T {unit, 2 units: 50 nA} 680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 660 0 0 {name=M82 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l57 lab=ib_pg}
C {lab_pin.sym} 640 690 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 600 660 0 0 {name=l59 lab=IBIAS}
C {lab_pin.sym} 640 660 0 1 {name=l60 lab=VSS}
T {unit, 2 units: 50 nA} 680 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 820 0 0 {name=M9 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l61 lab=ib_por}
C {lab_pin.sym} 640 850 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 600 820 0 0 {name=l63 lab=IBIAS}
C {lab_pin.sym} 640 820 0 1 {name=l64 lab=VSS}
T {unit: 25 nA} 680 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M101 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 1060 -270 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l67 lab=IBIAS}
C {lab_pin.sym} 1060 -300 0 1 {name=l68 lab=VSS}
T {unit, 2 units: 50 nA into the PMOS diode, charges the pbias gates in a few us} 1100 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -140 0 0 {name=M102 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=l69 lab=pbias}
C {lab_pin.sym} 1060 -110 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 -140 0 0 {name=l71 lab=IBIAS}
C {lab_pin.sym} 1060 -140 0 1 {name=l72 lab=VSS}
T {unit, 2 units: 50 nA into the PMOS diode, charges the pbias gates in a few us} 1100 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 20 0 0 {name=M111 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 50 0 1 {name=l73 lab=pbias}
C {lab_pin.sym} 1060 -10 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 1020 20 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1060 20 0 1 {name=l76 lab=VIN}
T {unit 8 um at 2 um, 2 units: 0.45 V at 25 nA, ss, 0 C, leaves the sink 50 mV at VIN 0.50 V; 0.13 V at ff, 70 C} 1100 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 180 0 0 {name=M112 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l77 lab=pbias}
C {lab_pin.sym} 1060 150 0 1 {name=l78 lab=VIN}
C {lab_pin.sym} 1020 180 0 0 {name=l79 lab=pbias}
C {lab_pin.sym} 1060 180 0 1 {name=l80 lab=VIN}
T {unit 8 um at 2 um, 2 units: 0.45 V at 25 nA, ss, 0 C, leaves the sink 50 mV at VIN 0.50 V; 0.13 V at ff, 70 C} 1100 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 340 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l81 lab=pbias}
C {lab_pin.sym} 1060 310 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 1020 340 0 0 {name=l83 lab=en_i}
C {lab_pin.sym} 1060 340 0 1 {name=l84 lab=VIN}
T {minimum: holds pbias at VIN while EN low; off leakage small against 25 nA} 1100 290 0 0 0.15 0.15 {}
C {capa.sym} 1040 500 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 1040 470 0 1 {name=l85 lab=enb}
C {lab_pin.sym} 1040 530 0 1 {name=l86 lab=VSS}
T {wire load estimate} 1070 500 0 0 0.15 0.15 {}
C {capa.sym} 1040 660 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 1040 630 0 1 {name=l87 lab=IBIAS}
C {lab_pin.sym} 1040 690 0 1 {name=l88 lab=VSS}
T {wire load estimate} 1070 660 0 0 0.15 0.15 {}
