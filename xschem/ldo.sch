v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: OTA and PMOS pass device, Miller-compensated across the pass device} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=rdy}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=rdyb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=enb}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=ib_ldo}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=cmp}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPUMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_ldo}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_ldo}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VPUMP}
T {diode for the 100 nA sink from bias} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MBN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=VPUMP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ib_ldo}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VPUMP}
T {100 nA into the tail diode} 760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNB L=8 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
T {tail diode, L 8 um for the mirror's matching} 1460 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MT1 L=8 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VSS}
T {tail, two units: 200 nA} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MT2 L=8 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=VSS}
T {tail, second unit} 760 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 160 0 0 {name=M1 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=d}
C {lab_pin.sym} 1380 160 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=VSS}
T {LVT for a 0.5 V common mode at ss, 0 C; 80 um2 for 8 mV 3 sigma at fb} 1460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M2 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=g}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {as M1; fb on the diode side, so fb rising raises g} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=M3 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=VPUMP}
C {lab_pin.sym} 680 320 0 0 {name=l30 lab=d}
C {lab_pin.sym} 720 350 0 1 {name=l31 lab=d}
C {lab_pin.sym} 720 320 0 1 {name=l32 lab=VPUMP}
T {mirror diode, 16 um2 for offset} 760 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=M4 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l33 lab=VPUMP}
C {lab_pin.sym} 1380 320 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1420 350 0 1 {name=l35 lab=g}
C {lab_pin.sym} 1420 320 0 1 {name=l36 lab=VPUMP}
T {mirror output, drives the pass gate} 1460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MP L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=VPUMP}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=g}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=VOUT}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VPUMP}
T {pass: 7 uA at 0.15 V of dropout; L 1 um for output resistance} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l41 lab=VPUMP}
C {lab_pin.sym} 680 480 0 0 {name=l42 lab=cmp}
C {lab_pin.sym} 720 510 0 1 {name=l43 lab=cmpb}
C {lab_pin.sym} 720 480 0 1 {name=l44 lab=VPUMP}
T {cmp inverter, VPUMP level} 760 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l45 lab=cmpb}
C {lab_pin.sym} 1380 480 0 0 {name=l46 lab=cmp}
C {lab_pin.sym} 1420 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=VSS}
T {cmp inverter} 1460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=g}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=cmpb}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=sr}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {slew boost on while VOUT is under the PGOOD threshold} 60 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=MBR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l53 lab=sr}
C {lab_pin.sym} 680 640 0 0 {name=l54 lab=rdy}
C {lab_pin.sym} 720 670 0 1 {name=l55 lab=sb}
C {lab_pin.sym} 720 640 0 1 {name=l56 lab=VSS}
T {boost off at once when rdy falls, before cmp and the tail bias follow} 760 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 640 0 0 {name=MBK L=8 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1380 640 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1420 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 640 0 1 {name=l60 lab=VSS}
T {boost, four tail units: 0.4 uA, VOUT ramps near 0.05 V/us instead of 0.016; more overshoots at no load} 1460 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCS L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=VPUMP}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=cmp}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=cl}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VPUMP}
T {clamp switch, on until cmp rises} 60 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MCL L=1 W=0.45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l65 lab=cl}
C {lab_pin.sym} 680 800 0 0 {name=l66 lab=g}
C {lab_pin.sym} 720 830 0 1 {name=l67 lab=g}
C {lab_pin.sym} 720 800 0 1 {name=l68 lab=VPUMP}
T {clamp: g rides a diode drop under VPUMP while starting, so the pump recovering after the first load does not overdrive the pass device} 760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MEN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l69 lab=VPUMP}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=rdy}
C {lab_pin.sym} 1420 830 0 1 {name=l71 lab=ib_ldo}
C {lab_pin.sym} 1420 800 0 1 {name=l72 lab=VPUMP}
T {rdy low: reference off} 1460 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MGO L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=VPUMP}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=rdy}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=g}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VPUMP}
T {rdy low: pass gate to VPUMP; 4 um so g follows VPUMP up against CC, L 1 um leaks 8 nA into g when off} 60 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 960 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l77 lab=nb}
C {lab_pin.sym} 680 960 0 0 {name=l78 lab=rdyb}
C {lab_pin.sym} 720 990 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 720 960 0 1 {name=l80 lab=VSS}
T {rdy low: tail and boost off} 760 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l81 lab=VOUT}
C {lab_pin.sym} 1380 960 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1420 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 960 0 1 {name=l84 lab=VSS}
T {EN low: VOUT discharged; LVT for a VIN-level gate} 1460 950 0 0 0.15 0.15 {}
C {capa.sym} 0 1280 0 0 {name=Cw1 value=60f}
C {lab_pin.sym} 0 1250 0 1 {name=l85 lab=VOUT}
C {lab_pin.sym} 0 1310 0 1 {name=l86 lab=VSS}
T {wire load estimate, to the macro's pin} 20 1280 0 0 0.15 0.15 {}
C {capa.sym} 700 1280 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 700 1250 0 1 {name=l87 lab=g}
C {lab_pin.sym} 700 1310 0 1 {name=l88 lab=VSS}
T {wire load estimate} 720 1280 0 0 0.15 0.15 {}
C {capa.sym} 1400 1280 0 0 {name=Cw3 value=2f}
C {lab_pin.sym} 1400 1250 0 1 {name=l89 lab=d}
C {lab_pin.sym} 1400 1310 0 1 {name=l90 lab=VSS}
T {wire load estimate} 1420 1280 0 0 0.15 0.15 {}
C {capa.sym} 0 1440 0 0 {name=Cw4 value=256f}
C {lab_pin.sym} 0 1410 0 1 {name=l91 lab=VOUT}
C {lab_pin.sym} 0 1470 0 1 {name=l92 lab=VSS}
T {bottom plate of CC, 2 % of 12.8 pF} 20 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CC W=80 L=80 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=lc1 lab=g}
C {lab_pin.sym} 0 1430 0 1 {name=lc2 lab=VOUT}
T {12.8 pF: unity gain near 15 kHz, a third of the output pole with the divider as the only load; bottom plate on VOUT} 40 1390 0 0 0.15 0.15 {}
