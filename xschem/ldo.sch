v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: error amplifier and pass device} -400 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=rdy}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=rdyb}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=enb}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=ib_ldo}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VOUT}
T {bias} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MB L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=ib_ldo}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ib_ldo}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VPUMP}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VPUMP}
T {2/2: 100 nA reference, Vsg 0.55 V at ss, 0 C fits VPUMP 1.15 V} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -600 0 0 {name=MBN L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 400 -600 0 0 {name=l6 lab=ib_ldo}
C {lab_pin.sym} 440 -630 0 1 {name=l7 lab=VPUMP}
C {lab_pin.sym} 440 -600 0 1 {name=l8 lab=VPUMP}
T {half the reference: 50 nA} 480 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -600 0 0 {name=MNB L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 820 -600 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 860 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -600 0 1 {name=l12 lab=VSS}
T {50 nA unit of every NMOS sink; 0.42/16 keeps the sinks out of weak inversion, so their mismatch moves little current} 900 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -600 0 0 {name=MT L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -630 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1240 -600 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1280 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 -600 0 1 {name=l16 lab=VSS}
T {one unit: 50 nA tail} 1320 -620 0 0 0.2 0.2 {}
T {first stage} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=d}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=VSS}
T {20/4: weak inversion, tail Vds 0.14 V at ss, 0 C; 80 um2 for offset} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -400 0 0 {name=M2 L=4 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -430 0 1 {name=l21 lab=a}
C {lab_pin.sym} 400 -400 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 440 -370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 440 -400 0 1 {name=l24 lab=VSS}
T {matches M1} 480 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -400 0 0 {name=M3 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -370 0 1 {name=l25 lab=d}
C {lab_pin.sym} 820 -400 0 0 {name=l26 lab=d}
C {lab_pin.sym} 860 -430 0 1 {name=l27 lab=VPUMP}
C {lab_pin.sym} 860 -400 0 1 {name=l28 lab=VPUMP}
T {75 nA mirror; 2/16 in strong inversion, as it carries three times the pair current} 900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=M4 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 1 {name=l29 lab=a}
C {lab_pin.sym} 1240 -400 0 0 {name=l30 lab=d}
C {lab_pin.sym} 1280 -430 0 1 {name=l31 lab=VPUMP}
C {lab_pin.sym} 1280 -400 0 1 {name=l32 lab=VPUMP}
T {matches M3} 1320 -420 0 0 0.2 0.2 {}
T {current buffer} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=d}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} 20 -170 0 1 {name=l35 lab=s7}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=VSS}
T {outer Miller buffer; wide so s7 stays near 0.1 V at ss, 0 C} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -200 0 0 {name=M7B L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l37 lab=a}
C {lab_pin.sym} 400 -200 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 440 -170 0 1 {name=l39 lab=s7b}
C {lab_pin.sym} 440 -200 0 1 {name=l40 lab=VSS}
T {matches M7, so M8 and M8B see equal Vds} 480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -200 0 0 {name=M8 L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l41 lab=s7}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 860 -170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 -200 0 1 {name=l44 lab=VSS}
T {one unit: 50 nA buffer bias, twice the pair current so the buffer pole stays above the UGF} 900 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -200 0 0 {name=M8B L=16 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 1 {name=l45 lab=s7b}
C {lab_pin.sym} 1240 -200 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1280 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 -200 0 1 {name=l48 lab=VSS}
T {balances M8 on the mirror output} 1320 -220 0 0 0.2 0.2 {}
T {second stage, clamp and pass device} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M5 L=16 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l49 lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l51 lab=VPUMP}
C {lab_pin.sym} 20 0 0 1 {name=l52 lab=VPUMP}
T {up to 110 nA, ratioed to M4} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M6 L=16 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l53 lab=g}
C {lab_pin.sym} 400 0 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 440 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l56 lab=VSS}
T {two units: 100 nA pull-down sets the current limit} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MCL L=5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l57 lab=g}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=g}
C {lab_pin.sym} 860 -30 0 1 {name=l59 lab=VPUMP}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=VPUMP}
T {clamp diode: 100 nA here limits the pass device to 11 to 16 uA} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MP L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l61 lab=VOUT}
C {lab_pin.sym} 1240 0 0 0 {name=l62 lab=g}
C {lab_pin.sym} 1280 -30 0 1 {name=l63 lab=VPUMP}
C {lab_pin.sym} 1280 0 0 1 {name=l64 lab=VPUMP}
T {8/1: 9 uA at VPUMP 1.15 V, ss, 0 C; L 1 for low leakage at ff, 70 C} 1320 -20 0 0 0.2 0.2 {}
T {enable and discharge} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MEN L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l65 lab=ib_ldo}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=rdy}
C {lab_pin.sym} 20 170 0 1 {name=l67 lab=VPUMP}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=VPUMP}
T {bias off while rdy is low; L 1 for leakage} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=MAO L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l69 lab=a}
C {lab_pin.sym} 400 200 0 0 {name=l70 lab=rdy}
C {lab_pin.sym} 440 170 0 1 {name=l71 lab=VPUMP}
C {lab_pin.sym} 440 200 0 1 {name=l72 lab=VPUMP}
T {second stage off} 480 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 200 0 0 {name=MGO L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l73 lab=g}
C {lab_pin.sym} 820 200 0 0 {name=l74 lab=rdy}
C {lab_pin.sym} 860 170 0 1 {name=l75 lab=VPUMP}
C {lab_pin.sym} 860 200 0 1 {name=l76 lab=VPUMP}
T {pass gate to VPUMP} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 200 0 0 {name=MNO L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l77 lab=nb}
C {lab_pin.sym} 1240 200 0 0 {name=l78 lab=rdyb}
C {lab_pin.sym} 1280 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l80 lab=VSS}
T {NMOS sinks off} 1320 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MD L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l81 lab=VOUT}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VSS}
T {discharges 50 pF in about 0.5 ms from a 0.5 V enb at ss, 0 C} 60 380 0 0 0.2 0.2 {}
T {compensation} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l85 lab=s7}
C {lab_pin.sym} 420 430 0 1 {name=l86 lab=VOUT}
T {3 pF outer Miller: UGF = gm1 / (2 C1) near 20 kHz; bottom plate on VOUT} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l87 lab=g}
C {lab_pin.sym} 840 430 0 1 {name=l88 lab=a}
T {1.2 pF second-stage Miller; 0.5 pF left the inner loop ringing near 0.1 to 0.2 MHz (gain margin below 0 dB); bottom plate on a} 880 380 0 0 0.2 0.2 {}
C {capa.sym} 1260 400 0 0 {name=Cw1 m=1 value=60f}
C {lab_pin.sym} 1260 370 0 1 {name=l89 lab=VOUT}
C {lab_pin.sym} 1260 430 0 1 {name=l90 lab=VSS}
T {wire load estimate (C1 bottom plate)} 1300 380 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw2 m=1 value=25f}
C {lab_pin.sym} 0 570 0 1 {name=l91 lab=a}
C {lab_pin.sym} 0 630 0 1 {name=l92 lab=VSS}
T {wire load estimate (C2 bottom plate)} 40 580 0 0 0.2 0.2 {}
C {capa.sym} 420 600 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 420 570 0 1 {name=l93 lab=g}
C {lab_pin.sym} 420 630 0 1 {name=l94 lab=VSS}
T {wire load estimate} 460 580 0 0 0.2 0.2 {}
C {capa.sym} 840 600 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 840 570 0 1 {name=l95 lab=d}
C {lab_pin.sym} 840 630 0 1 {name=l96 lab=VSS}
T {wire load estimate} 880 580 0 0 0.2 0.2 {}
