v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled pump stage} -600 -560 0 0 0.5 0.5 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=c1}
C {ipin.sym} -600 -390 0 0 {name=p4 lab=c2}
C {iopin.sym} -600 -360 0 0 {name=p5 lab=VPUMP}
T {Cross-coupled stage: f1 and f2 swing VIN to 3 VIN on the 0 to 2 VIN clocks c1, c2.} -600 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CF1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=30 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l1 lab=f1}
C {lab_pin.sym} 300 -370 0 1 {name=l2 lab=c1}
T {53 pF as 6 x 5 units: pump 18 kOhm at 0.6 MHz, low capacitors} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -400 0 0 {name=CF2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=30 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l3 lab=f2}
C {lab_pin.sym} 860 -370 0 1 {name=l4 lab=c2}
T {as CF1, mirrored; bottom plate (met3) on the clock} 920 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -140 0 0 {name=MN1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=f1}
C {lab_pin.sym} 280 -140 0 0 {name=l10 lab=f2}
C {lab_pin.sym} 320 -110 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 320 -140 0 1 {name=l12 lab=VSS}
T {1 um: backward charge at the c1, c2 crossings, tt: 12 % at 4 um, 5.5 % at 1 um (PMOS 4 um); VPUMP 4 mV lower} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -140 0 0 {name=MN2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -170 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 840 -140 0 0 {name=l14 lab=f1}
C {lab_pin.sym} 880 -110 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 880 -140 0 1 {name=l16 lab=VSS}
T {as MN1, cross-driven from f1} 920 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -140 0 0 {name=MP1 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -170 0 1 {name=l17 lab=VPUMP}
C {lab_pin.sym} 1400 -140 0 0 {name=l18 lab=f2}
C {lab_pin.sym} 1440 -110 0 1 {name=l19 lab=f1}
C {lab_pin.sym} 1440 -140 0 1 {name=l20 lab=VPUMP}
T {2 um: VPUMP minimum 1.17 V with 7 uA at VOUT, ss, 0 C (whole circuit); the off current at ff, 70 C (about 60 nA/um at L = 0.35) flows back from VPUMP; 10 % at 2 um, 16 % at 4 um} 1480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -140 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l21 lab=VPUMP}
C {lab_pin.sym} 1960 -140 0 0 {name=l22 lab=f1}
C {lab_pin.sym} 2000 -110 0 1 {name=l23 lab=f2}
C {lab_pin.sym} 2000 -140 0 1 {name=l24 lab=VPUMP}
T {as MP1, cross-driven from f1} 2040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 120 0 0 {name=CRES model=cap_mim_m3_1 W=29.6 L=20.85 MF=24 spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l25 lab=VPUMP}
C {lab_pin.sym} 300 150 0 1 {name=l26 lab=VSS}
T {30 pF reservoir as two 6 x 2 halves; bottom plate on VSS} 360 60 0 0 0.2 0.2 {}
