v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VPUMP}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=cmp}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=rdy}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -120 0 0 {name=p7 lab=PGOOD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=nandb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=cmp}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VPUMP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VPUMP}
T {0.42/1 um LVT: static NAND, only edge rate to meet; LVT so nandb follows VPUMP down to 0.45 V at ss, 0 C and M5 stays off while VPUMP collapses} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l5 lab=nandb}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=rdy}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=VPUMP}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=VPUMP}
T {0.42/1 um LVT: as M1} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=nandb}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=cmp}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=nmid}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=VSS}
T {0.42/0.5 um: gate at VPUMP level, 1.15 V or more} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=nmid}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=rdy}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=VSS}
T {0.42/0.5 um: as M3} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=PGOOD}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=nandb}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=vs}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=VOUT}
T {2 um: PGOOD rises in under 10 ns into 0.5 pF; off while nandb sits at VPUMP above VOUT} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=PGOOD}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=nandb}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {1/0.5 um LVT: holds PGOOD low while VPUMP is still low in wake-up} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=PGOOD}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
T {1/0.5 um LVT: EN low pulls PGOOD down at once from a 0.50 V gate, 0.1 uA at ss, 0 C discharges 0.5 pF within 5 us} 360 290 0 0 0.2 0.2 {}
C {capa.sym} 600 -100 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=nandb}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=VSS}
T {wire load estimate} 620 -100 0 0 0.2 0.2 {}
C {capa.sym} 600 100 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 600 70 0 1 {name=l31 lab=PGOOD}
C {lab_pin.sym} 600 130 0 1 {name=l32 lab=VSS}
T {wire load estimate, to the macro's pin} 620 100 0 0 0.2 0.2 {}
T {VPUMP collapse sense: PGOOD held low from VOUT whatever the VPUMP domain says} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 540 0 0 {name=MSP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l101 lab=VOUT}
C {lab_pin.sym} -20 540 0 0 {name=l102 lab=VPUMP}
C {lab_pin.sym} 20 570 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 20 540 0 1 {name=l104 lab=VOUT}
T {LVT, gate at VPUMP: off in regulation (VPUMP 0.15 V or more above VOUT), conducts once VPUMP is 0.2 to 0.5 V under VOUT} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=MSN L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 680 540 0 0 {name=l106 lab=VPUMP}
C {lab_pin.sym} 720 570 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 720 540 0 1 {name=l108 lab=VSS}
T {0.42/4 um standard: holds sn low in regulation with no current, loses to MSP once VPUMP has collapsed} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCP L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l109 lab=VOUT}
C {lab_pin.sym} -20 800 0 0 {name=l110 lab=sn}
C {lab_pin.sym} 20 830 0 1 {name=l111 lab=vs}
C {lab_pin.sym} 20 800 0 1 {name=l112 lab=VOUT}
T {2/0.35 um LVT in series with M5: gate at VSS in regulation (1 V of drive), cut when sn rises} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MCN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l113 lab=PGOOD}
C {lab_pin.sym} 680 800 0 0 {name=l114 lab=sn}
C {lab_pin.sym} 720 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l116 lab=VSS}
T {1/0.5 um LVT: pulls PGOOD low from sn while VPUMP has collapsed} 760 790 0 0 0.2 0.2 {}
C {capa.sym} 1400 540 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 1400 510 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 1400 570 0 1 {name=l118 lab=VSS}
T {wire load estimate} 1440 530 0 0 0.2 0.2 {}
