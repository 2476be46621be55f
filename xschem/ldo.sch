v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: OTA and PMOS pass device, Miller-compensated through a current buffer} -400 -460 0 0 0.4 0.4 {}
T {The error amplifier is one OTA stage and the pass device is the second; the Miller capacitor CC returns VOUT through the cascode source x2, not onto the pass gate, so the gate rides VPUMP when the pump sags under a load step.} -400 -410 0 0 0.2 0.2 {}
T {A VOUT-low sense (MST to MSN) adds a boost sink at x2 while VOUT is low; the ramp is limited to the sink current over CC, so the pass current stays small while starting. The boost is a current, not a switch: MSN and MBS mirror the sense's surplus, so it fades as VOUT nears 0.96 V and the OTA takes over without overshoot. MK1 to MGH keep the pass device off until the cascode bias and the unit sinks are up, and CK delays the release until nc and x2 have settled: a gate released while nc still moves drags x2 through CC, empties g into it and surges the pass current.} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=rdy}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=rdyb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=enb}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=ib_ldo}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPUMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ldo}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_ldo}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VPUMP}
T {diode for the 100 nA sink from bias} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MBN L=6 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=VPUMP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib_ldo}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VPUMP}
T {a third of the reference, about 27 nA: the unit current; MB's width, so the ratio holds over corners} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNB L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
T {unit diode; L 20 um keeps the units in strong inversion, where their mismatch counts least} 1460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MBC L=6 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VPUMP}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ib_ldo}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=nc}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VPUMP}
T {unit current for the cascode bias} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MCD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=nc}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=nc}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=VSS}
T {cascode bias on the tail: x1 and x2 sit 0.1 V above the tail at every corner} 760 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 160 0 0 {name=MT L=20 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1380 160 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=VSS}
T {two units; less MCD's unit, the pair gets one, about 14 nA a side} 1460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=rdyb}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {rdy low: units off} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MEN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=VPUMP}
C {lab_pin.sym} 680 320 0 0 {name=l30 lab=rdy}
C {lab_pin.sym} 720 350 0 1 {name=l31 lab=ib_ldo}
C {lab_pin.sym} 720 320 0 1 {name=l32 lab=VPUMP}
T {rdy low: reference off} 760 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 320 0 0 {name=M1 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 1380 320 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 1420 350 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1420 320 0 1 {name=l36 lab=VSS}
T {LVT for a 0.5 V common mode at ss, 0 C; 80 um2 for offset} 1460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=x2}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VSS}
T {as M1; fb on the diode side, so fb rising raises g} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 680 480 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 720 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l44 lab=VSS}
T {two units: the buffer carries five times a side of the pair, which damps its resonance at 7 uA} 760 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1380 480 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1420 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=VSS}
T {matches MS1} 1460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MC1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=d}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=nc}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=x1}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {matches MC2, so M1 and M2 see one drain voltage} 60 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=MC2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l53 lab=g}
C {lab_pin.sym} 680 640 0 0 {name=l54 lab=nc}
C {lab_pin.sym} 720 670 0 1 {name=l55 lab=x2}
C {lab_pin.sym} 720 640 0 1 {name=l56 lab=VSS}
T {current buffer: x2 is 1/gm low and carries CC's current into g; 4 um for a low Vgs} 760 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 0 {name=M3 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l57 lab=VPUMP}
C {lab_pin.sym} 1380 640 0 0 {name=l58 lab=d}
C {lab_pin.sym} 1420 670 0 1 {name=l59 lab=d}
C {lab_pin.sym} 1420 640 0 1 {name=l60 lab=VPUMP}
T {mirror diode; L 20 um for a low gm/I, 8 um leaves M4 0.2 V at ff, 70 C, no load} 1460 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M4 L=20 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=VPUMP}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=d}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=g}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VPUMP}
T {mirror output, drives the pass gate; matches M3} 60 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MP L=1 W=24 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l65 lab=VPUMP}
C {lab_pin.sym} 680 800 0 0 {name=l66 lab=g}
C {lab_pin.sym} 720 830 0 1 {name=l67 lab=VOUT}
C {lab_pin.sym} 720 800 0 1 {name=l68 lab=VPUMP}
T {pass: 7 uA at 0.22 V of dropout, ss, 0 C; L 1 um for output resistance} 760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MGO L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l69 lab=VPUMP}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=rdy}
C {lab_pin.sym} 1420 830 0 1 {name=l71 lab=g}
C {lab_pin.sym} 1420 800 0 1 {name=l72 lab=VPUMP}
T {rdy low: pass gate to VPUMP; L 2 um leaks under 1 nA into g at ff, 70 C} 1460 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MK1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=k}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=nc}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=kb}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {bias-ready sense: standard Vt, so k falls only once the cascode bias nc is near 0.6 V; in series with MKB} 60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=MK2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l77 lab=VPUMP}
C {lab_pin.sym} 680 960 0 0 {name=l78 lab=ib_ldo}
C {lab_pin.sym} 720 990 0 1 {name=l79 lab=k}
C {lab_pin.sym} 720 960 0 1 {name=l80 lab=VPUMP}
T {5 nA load for MK1} 760 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MK3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l81 lab=ok}
C {lab_pin.sym} 1380 960 0 0 {name=l82 lab=k}
C {lab_pin.sym} 1420 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 960 0 1 {name=l84 lab=VSS}
T {inverter: ok low while the bias starts} 1460 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MK4 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=VPUMP}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=ib_ldo}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=ok}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=VPUMP}
T {5 nA load for MK3; no current once ok is high} 60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1120 0 0 {name=MGH L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l89 lab=VPUMP}
C {lab_pin.sym} 680 1120 0 0 {name=l90 lab=ok}
C {lab_pin.sym} 720 1150 0 1 {name=l91 lab=g}
C {lab_pin.sym} 720 1120 0 1 {name=l92 lab=VPUMP}
T {holds the pass gate at VPUMP until nc is up; a starved cascode leaves g floating low} 760 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1120 0 0 {name=MD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l93 lab=VOUT}
C {lab_pin.sym} 1380 1120 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1420 1150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 1120 0 1 {name=l96 lab=VSS}
T {EN low: VOUT discharged; LVT for a VIN-level gate} 1460 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MST L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l97 lab=stail}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=VSS}
T {one unit for the VOUT-low sense} 60 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1280 0 0 {name=MSF L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l101 lab=s}
C {lab_pin.sym} 680 1280 0 0 {name=l102 lab=fb}
C {lab_pin.sym} 720 1310 0 1 {name=l103 lab=stail}
C {lab_pin.sym} 720 1280 0 1 {name=l104 lab=VSS}
T {sense pair, fb side} 760 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=MSR L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l105 lab=sd}
C {lab_pin.sym} 1380 1280 0 0 {name=l106 lab=VREF}
C {lab_pin.sym} 1420 1310 0 1 {name=l107 lab=stail}
C {lab_pin.sym} 1420 1280 0 1 {name=l108 lab=VSS}
T {sense pair, VREF side} 1460 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MSD L=8 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l109 lab=VPUMP}
C {lab_pin.sym} -20 1440 0 0 {name=l110 lab=sd}
C {lab_pin.sym} 20 1470 0 1 {name=l111 lab=sd}
C {lab_pin.sym} 20 1440 0 1 {name=l112 lab=VPUMP}
T {2.5 times MSP: surplus into MSN while the fb side carries under 0.4 of the VREF side, VOUT below 0.96 V (tt); L 8 um: release point at fb 0.478 to 0.486 V over the corners, 3.4 mV sigma} 60 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1440 0 0 {name=MSP L=8 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l113 lab=VPUMP}
C {lab_pin.sym} 680 1440 0 0 {name=l114 lab=sd}
C {lab_pin.sym} 720 1470 0 1 {name=l115 lab=s}
C {lab_pin.sym} 720 1440 0 1 {name=l116 lab=VPUMP}
T {sense output: about 11 nA (tt) into MSN while VOUT is low} 760 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1440 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l117 lab=s}
C {lab_pin.sym} 1380 1440 0 0 {name=l118 lab=rdyb}
C {lab_pin.sym} 1420 1470 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 1440 0 1 {name=l120 lab=VSS}
T {rdy low: s low, boost off} 1460 1430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MBS L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=sb}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=s}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=VSS}
T {boost mirror of MSN, 76 times: capped by MBK while VOUT is low, fades near the release point; standard Vt, so s at its low level leaks about 0.5 nA into x2 (ff, 70 C), 2 mV on VOUT} 60 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=MBK L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l125 lab=x2}
C {lab_pin.sym} 680 1600 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 720 1630 0 1 {name=l127 lab=sb}
C {lab_pin.sym} 720 1600 0 1 {name=l128 lab=VSS}
T {boost limit, about 10 units: VOUT ramps at this current over CC} 760 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CC W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l129 lab=x2}
C {lab_pin.sym} 1400 1630 0 1 {name=l130 lab=VOUT}
T {3.2 pF into the current buffer: unity gain 8 to 11 kHz, under a third of the output pole with the divider as the only load} 1440 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CG W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l131 lab=g}
C {lab_pin.sym} 0 1790 0 1 {name=l132 lab=VPUMP}
T {0.2 pF: with the pass device's Cgs, g rides VPUMP, and the buffer's resonance is damped at 7 uA} 40 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1760 0 0 {name=CN W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1730 0 1 {name=l133 lab=nc}
C {lab_pin.sym} 700 1790 0 1 {name=l134 lab=VSS}
T {0.5 pF holds the cascode gates; without it the buffer's resonance near 1 MHz came within 7 dB of unity loop gain at 7 uA} 740 1750 0 0 0.15 0.15 {}
C {capa.sym} 1400 1760 0 0 {name=Cw1 value=60f}
C {lab_pin.sym} 1400 1730 0 1 {name=l135 lab=VOUT}
C {lab_pin.sym} 1400 1790 0 1 {name=l136 lab=VSS}
T {wire load estimate, to the macro's pin} 1420 1760 0 0 0.15 0.15 {}
C {capa.sym} 0 1920 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 0 1890 0 1 {name=l137 lab=g}
C {lab_pin.sym} 0 1950 0 1 {name=l138 lab=VSS}
T {wire load estimate} 20 1920 0 0 0.15 0.15 {}
C {capa.sym} 700 1920 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 700 1890 0 1 {name=l139 lab=d}
C {lab_pin.sym} 700 1950 0 1 {name=l140 lab=VSS}
T {wire load estimate} 720 1920 0 0 0.15 0.15 {}
C {capa.sym} 1400 1920 0 0 {name=Cw4 value=2f}
C {lab_pin.sym} 1400 1890 0 1 {name=l141 lab=x2}
C {lab_pin.sym} 1400 1950 0 1 {name=l142 lab=VSS}
T {wire load estimate} 1420 1920 0 0 0.15 0.15 {}
C {capa.sym} 0 2080 0 0 {name=Cw5 value=2f}
C {lab_pin.sym} 0 2050 0 1 {name=l143 lab=s}
C {lab_pin.sym} 0 2110 0 1 {name=l144 lab=VSS}
T {wire load estimate} 20 2080 0 0 0.15 0.15 {}
C {capa.sym} 700 2080 0 0 {name=Cw6 value=26f}
C {lab_pin.sym} 700 2050 0 1 {name=l145 lab=VOUT}
C {lab_pin.sym} 700 2110 0 1 {name=l146 lab=VSS}
T {bottom plate of CC: 12.37 aF/um2 and 40.99 aF/um of edge} 720 2080 0 0 0.15 0.15 {}
C {capa.sym} 1400 2080 0 0 {name=Cw7 value=3f}
C {lab_pin.sym} 1400 2050 0 1 {name=l147 lab=VPUMP}
C {lab_pin.sym} 1400 2110 0 1 {name=l148 lab=VSS}
T {bottom plate of CG} 1420 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MKB L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l200 lab=kb}
C {lab_pin.sym} -20 2240 0 0 {name=l201 lab=nb}
C {lab_pin.sym} 20 2270 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l203 lab=VSS}
T {a unit sink under MK1: k falls only once the units carry 5 nA of their 27 nA, nb within about 60 mV of its level} 60 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2240 0 0 {name=MKR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2210 0 1 {name=l204 lab=ok}
C {lab_pin.sym} 680 2240 0 0 {name=l205 lab=rdyb}
C {lab_pin.sym} 720 2270 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 720 2240 0 1 {name=l207 lab=VSS}
T {rdy low: ok reset, so every enable restarts the release delay; standard Vt for a VPUMP-level gate, no leakage into CK} 760 2230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2240 0 0 {name=CK W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 2210 0 1 {name=l208 lab=ok}
C {lab_pin.sym} 1400 2270 0 1 {name=l209 lab=VSS}
T {18 fF: MK4's 5 nA takes ok to MGH's turn-off in about 4 us, so the gate is released after nc and x2 have settled; bottom plate on VSS} 1440 2230 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=Cw8 value=2f}
C {lab_pin.sym} 0 2370 0 1 {name=l210 lab=ok}
C {lab_pin.sym} 0 2430 0 1 {name=l211 lab=VSS}
T {wire load estimate} 20 2400 0 0 0.15 0.15 {}
C {capa.sym} 700 2400 0 0 {name=Cw9 value=1f}
C {lab_pin.sym} 700 2370 0 1 {name=l212 lab=kb}
C {lab_pin.sym} 700 2430 0 1 {name=l213 lab=VSS}
T {wire load estimate} 720 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MSN L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l214 lab=s}
C {lab_pin.sym} 1380 2400 0 0 {name=l215 lab=s}
C {lab_pin.sym} 1420 2430 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l217 lab=VSS}
T {sense load, MBS's diode: s sits a diode drop up, not at VPUMP, so the boost follows the sense without a switching lag; no current once VOUT is regulated} 1460 2390 0 0 0.15 0.15 {}
