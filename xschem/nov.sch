v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock and booster drive} -600 -560 0 0 0.5 0.5 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=enb}
C {ipin.sym} -600 -390 0 0 {name=p4 lab=ck}
C {opin.sym} -600 -360 0 0 {name=p5 lab=b1}
C {opin.sym} -600 -330 0 0 {name=p6 lab=b2}
C {opin.sym} -600 -300 0 0 {name=p7 lab=na}
C {opin.sym} -600 -270 0 0 {name=p8 lab=nb}
T {Phases a and b never overlap. b1 is pulled up in phase a and down in phase b, b2 the other way,} -600 -200 0 0 0.25 0.25 {}
T {so both plates move on the same phase edge and cross near mid-swing; the gap only separates} -600 -160 0 0 0.25 0.25 {}
T {each driver's PMOS and NMOS gates. na and nb rise after the plates have moved and fall at once.} -600 -120 0 0 0.25 0.25 {}
T {Parked: the footer opens and every node drifts to VIN, so only NMOS devices stand off VIN.} -600 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MPEN L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 320 -370 0 1 {name=l3 lab=en}
C {lab_pin.sym} 320 -400 0 1 {name=l4 lab=VIN}
T {6/1 um: footer gate charged in a few us at ss, 12 nA off at ff 70 C} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -400 0 0 {name=MNEN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -430 0 1 {name=l5 lab=en}
C {lab_pin.sym} 840 -400 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 880 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 880 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -400 0 0 {name=MFOOT L=0.35 W=1000 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 1 {name=l9 lab=vssv}
C {lab_pin.sym} 1400 -400 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1440 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1440 -400 0 1 {name=l12 lab=VSS}
T {1000 um: footer 5x the widest pull-down; only NMOS stands off VIN when parked, 13 nA at ff 70 C} 1480 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -400 0 0 {name=MNCK L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 1 {name=l13 lab=ckb}
C {lab_pin.sym} 1960 -400 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 2000 -370 0 1 {name=l15 lab=vssv}
C {lab_pin.sym} 2000 -400 0 1 {name=l16 lab=VSS}
T {2/0.5 um: NMOS five times weaker than PMOS at VIN 0.5 V, ss} 2040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -140 0 0 {name=MPCK L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 280 -140 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 320 -110 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 320 -140 0 1 {name=l20 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -140 0 0 {name=MNLAa L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -170 0 1 {name=l21 lab=pha}
C {lab_pin.sym} 840 -140 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 880 -110 0 1 {name=l23 lab=vssv}
C {lab_pin.sym} 880 -140 0 1 {name=l24 lab=VSS}
T {latch NOR, gap of one NOR and two inverters} 920 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -140 0 0 {name=MNLAb L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 -170 0 1 {name=l25 lab=pha}
C {lab_pin.sym} 1400 -140 0 0 {name=l26 lab=phbd}
C {lab_pin.sym} 1440 -110 0 1 {name=l27 lab=vssv}
C {lab_pin.sym} 1440 -140 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -140 0 0 {name=MPLAa L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 -170 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 1960 -140 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 2000 -110 0 1 {name=l31 lab=sla}
C {lab_pin.sym} 2000 -140 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=MPLAb L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l33 lab=sla}
C {lab_pin.sym} 280 120 0 0 {name=l34 lab=phbd}
C {lab_pin.sym} 320 150 0 1 {name=l35 lab=pha}
C {lab_pin.sym} 320 120 0 1 {name=l36 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 120 0 0 {name=MND1A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 90 0 1 {name=l37 lab=phax}
C {lab_pin.sym} 840 120 0 0 {name=l38 lab=pha}
C {lab_pin.sym} 880 150 0 1 {name=l39 lab=vssv}
C {lab_pin.sym} 880 120 0 1 {name=l40 lab=VSS}
T {gap delay} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 120 0 0 {name=MPD1A L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 90 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1400 120 0 0 {name=l42 lab=pha}
C {lab_pin.sym} 1440 150 0 1 {name=l43 lab=phax}
C {lab_pin.sym} 1440 120 0 1 {name=l44 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 120 0 0 {name=MND2A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 90 0 1 {name=l45 lab=phad}
C {lab_pin.sym} 1960 120 0 0 {name=l46 lab=phax}
C {lab_pin.sym} 2000 150 0 1 {name=l47 lab=vssv}
C {lab_pin.sym} 2000 120 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 380 0 0 {name=MPD2A L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 280 380 0 0 {name=l50 lab=phax}
C {lab_pin.sym} 320 410 0 1 {name=l51 lab=phad}
C {lab_pin.sym} 320 380 0 1 {name=l52 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 380 0 0 {name=MNLBa L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 350 0 1 {name=l53 lab=phb}
C {lab_pin.sym} 840 380 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 880 410 0 1 {name=l55 lab=vssv}
C {lab_pin.sym} 880 380 0 1 {name=l56 lab=VSS}
T {latch NOR, gap of one NOR and two inverters} 920 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 380 0 0 {name=MNLBb L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 350 0 1 {name=l57 lab=phb}
C {lab_pin.sym} 1400 380 0 0 {name=l58 lab=phad}
C {lab_pin.sym} 1440 410 0 1 {name=l59 lab=vssv}
C {lab_pin.sym} 1440 380 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 380 0 0 {name=MPLBa L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 350 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1960 380 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 2000 410 0 1 {name=l63 lab=slb}
C {lab_pin.sym} 2000 380 0 1 {name=l64 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 640 0 0 {name=MPLBb L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l65 lab=slb}
C {lab_pin.sym} 280 640 0 0 {name=l66 lab=phad}
C {lab_pin.sym} 320 670 0 1 {name=l67 lab=phb}
C {lab_pin.sym} 320 640 0 1 {name=l68 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 640 0 0 {name=MND1B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 610 0 1 {name=l69 lab=phbx}
C {lab_pin.sym} 840 640 0 0 {name=l70 lab=phb}
C {lab_pin.sym} 880 670 0 1 {name=l71 lab=vssv}
C {lab_pin.sym} 880 640 0 1 {name=l72 lab=VSS}
T {gap delay} 920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 640 0 0 {name=MPD1B L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 610 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 1400 640 0 0 {name=l74 lab=phb}
C {lab_pin.sym} 1440 670 0 1 {name=l75 lab=phbx}
C {lab_pin.sym} 1440 640 0 1 {name=l76 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 640 0 0 {name=MND2B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 610 0 1 {name=l77 lab=phbd}
C {lab_pin.sym} 1960 640 0 0 {name=l78 lab=phbx}
C {lab_pin.sym} 2000 670 0 1 {name=l79 lab=vssv}
C {lab_pin.sym} 2000 640 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MPD2B L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=phbx}
C {lab_pin.sym} 320 930 0 1 {name=l83 lab=phbd}
C {lab_pin.sym} 320 900 0 1 {name=l84 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 900 0 0 {name=MNP1B1 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 870 0 1 {name=l85 lab=pg1b1}
C {lab_pin.sym} 840 900 0 0 {name=l86 lab=pha}
C {lab_pin.sym} 880 930 0 1 {name=l87 lab=vssv}
C {lab_pin.sym} 880 900 0 1 {name=l88 lab=VSS}
T {PMOS-gate chain, taper 2 to 3 to the 128 um pull-up} 920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 900 0 0 {name=MPP1B1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 870 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 1400 900 0 0 {name=l90 lab=pha}
C {lab_pin.sym} 1440 930 0 1 {name=l91 lab=pg1b1}
C {lab_pin.sym} 1440 900 0 1 {name=l92 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 900 0 0 {name=MNP2B1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l93 lab=pg2b1}
C {lab_pin.sym} 1960 900 0 0 {name=l94 lab=pg1b1}
C {lab_pin.sym} 2000 930 0 1 {name=l95 lab=vssv}
C {lab_pin.sym} 2000 900 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1160 0 0 {name=MPP2B1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 280 1160 0 0 {name=l98 lab=pg1b1}
C {lab_pin.sym} 320 1190 0 1 {name=l99 lab=pg2b1}
C {lab_pin.sym} 320 1160 0 1 {name=l100 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1160 0 0 {name=MNP3B1 L=0.35 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1130 0 1 {name=l101 lab=pgb1}
C {lab_pin.sym} 840 1160 0 0 {name=l102 lab=pg2b1}
C {lab_pin.sym} 880 1190 0 1 {name=l103 lab=vssv}
C {lab_pin.sym} 880 1160 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1160 0 0 {name=MPP3B1 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1130 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1400 1160 0 0 {name=l106 lab=pg2b1}
C {lab_pin.sym} 1440 1190 0 1 {name=l107 lab=pgb1}
C {lab_pin.sym} 1440 1160 0 1 {name=l108 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1160 0 0 {name=MNN1B1 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1130 0 1 {name=l109 lab=ng1b1}
C {lab_pin.sym} 1960 1160 0 0 {name=l110 lab=phb}
C {lab_pin.sym} 2000 1190 0 1 {name=l111 lab=vssv}
C {lab_pin.sym} 2000 1160 0 1 {name=l112 lab=VSS}
T {NMOS-gate chain, two stages so the weak pull-down starts first} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1420 0 0 {name=MPN1B1 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1390 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 280 1420 0 0 {name=l114 lab=phb}
C {lab_pin.sym} 320 1450 0 1 {name=l115 lab=ng1b1}
C {lab_pin.sym} 320 1420 0 1 {name=l116 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1420 0 0 {name=MNN2B1 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1390 0 1 {name=l117 lab=ngb1}
C {lab_pin.sym} 840 1420 0 0 {name=l118 lab=ng1b1}
C {lab_pin.sym} 880 1450 0 1 {name=l119 lab=vssv}
C {lab_pin.sym} 880 1420 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1420 0 0 {name=MPN2B1 L=0.35 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1390 0 1 {name=l121 lab=VIN}
C {lab_pin.sym} 1400 1420 0 0 {name=l122 lab=ng1b1}
C {lab_pin.sym} 1440 1450 0 1 {name=l123 lab=ngb1}
C {lab_pin.sym} 1440 1420 0 1 {name=l124 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1420 0 0 {name=MPOB1 L=0.35 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1390 0 1 {name=l125 lab=VIN}
C {lab_pin.sym} 1960 1420 0 0 {name=l126 lab=pgb1}
C {lab_pin.sym} 2000 1450 0 1 {name=l127 lab=b1}
C {lab_pin.sym} 2000 1420 0 1 {name=l128 lab=VIN}
T {128 um: carries the 2 VIN rail current into CB at Vsg = VIN; b sags under 0.13 V at 8.3 uA, ss, 0 C; off (Vsg = 0) it leaks about 45 nA/um into the low plate at ff, 70 C} 2040 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1680 0 0 {name=MNOB1 L=0.35 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l129 lab=b1}
C {lab_pin.sym} 280 1680 0 0 {name=l130 lab=ngb1}
C {lab_pin.sym} 320 1710 0 1 {name=l131 lab=vssv}
C {lab_pin.sym} 320 1680 0 1 {name=l132 lab=VSS}
T {200 um: plate fall near the PMOS rise at tt; far slower at ss, 0 C} 360 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1680 0 0 {name=MNE1A L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1650 0 1 {name=l133 lab=e1a}
C {lab_pin.sym} 840 1680 0 0 {name=l134 lab=pha}
C {lab_pin.sym} 880 1710 0 1 {name=l135 lab=vssv}
C {lab_pin.sym} 880 1680 0 1 {name=l136 lab=VSS}
T {late-rise delay} 920 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1680 0 0 {name=MPE1A L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1650 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 1400 1680 0 0 {name=l138 lab=pha}
C {lab_pin.sym} 1440 1710 0 1 {name=l139 lab=e1a}
C {lab_pin.sym} 1440 1680 0 1 {name=l140 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1680 0 0 {name=MNE2A L=1.0 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1650 0 1 {name=l141 lab=e2a}
C {lab_pin.sym} 1960 1680 0 0 {name=l142 lab=e1a}
C {lab_pin.sym} 2000 1710 0 1 {name=l143 lab=vssv}
C {lab_pin.sym} 2000 1680 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1940 0 0 {name=MPE2A L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} 280 1940 0 0 {name=l146 lab=e1a}
C {lab_pin.sym} 320 1970 0 1 {name=l147 lab=e2a}
C {lab_pin.sym} 320 1940 0 1 {name=l148 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1940 0 0 {name=MNE3A L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1910 0 1 {name=l149 lab=e3a}
C {lab_pin.sym} 840 1940 0 0 {name=l150 lab=e2a}
C {lab_pin.sym} 880 1970 0 1 {name=l151 lab=vssv}
C {lab_pin.sym} 880 1940 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1940 0 0 {name=MPE3A L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1910 0 1 {name=l153 lab=VIN}
C {lab_pin.sym} 1400 1940 0 0 {name=l154 lab=e2a}
C {lab_pin.sym} 1440 1970 0 1 {name=l155 lab=e3a}
C {lab_pin.sym} 1440 1940 0 1 {name=l156 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1940 0 0 {name=MNEAa L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1910 0 1 {name=l157 lab=e4a}
C {lab_pin.sym} 1960 1940 0 0 {name=l158 lab=e1a}
C {lab_pin.sym} 2000 1970 0 1 {name=l159 lab=vssv}
C {lab_pin.sym} 2000 1940 0 1 {name=l160 lab=VSS}
T {AND of the phase and its delayed copy} 2040 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2200 0 0 {name=MNEAb L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l161 lab=e4a}
C {lab_pin.sym} 280 2200 0 0 {name=l162 lab=e3a}
C {lab_pin.sym} 320 2230 0 1 {name=l163 lab=vssv}
C {lab_pin.sym} 320 2200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 2200 0 0 {name=MPEAa L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2170 0 1 {name=l165 lab=VIN}
C {lab_pin.sym} 840 2200 0 0 {name=l166 lab=e1a}
C {lab_pin.sym} 880 2230 0 1 {name=l167 lab=sea}
C {lab_pin.sym} 880 2200 0 1 {name=l168 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2200 0 0 {name=MPEAb L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2170 0 1 {name=l169 lab=sea}
C {lab_pin.sym} 1400 2200 0 0 {name=l170 lab=e3a}
C {lab_pin.sym} 1440 2230 0 1 {name=l171 lab=e4a}
C {lab_pin.sym} 1440 2200 0 1 {name=l172 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 2200 0 0 {name=MNE5A L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 1 {name=l173 lab=e5a}
C {lab_pin.sym} 1960 2200 0 0 {name=l174 lab=e4a}
C {lab_pin.sym} 2000 2230 0 1 {name=l175 lab=vssv}
C {lab_pin.sym} 2000 2200 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2460 0 0 {name=MPE5A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2430 0 1 {name=l177 lab=VIN}
C {lab_pin.sym} 280 2460 0 0 {name=l178 lab=e4a}
C {lab_pin.sym} 320 2490 0 1 {name=l179 lab=e5a}
C {lab_pin.sym} 320 2460 0 1 {name=l180 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 2460 0 0 {name=MNE6A L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2430 0 1 {name=l181 lab=na}
C {lab_pin.sym} 840 2460 0 0 {name=l182 lab=e5a}
C {lab_pin.sym} 880 2490 0 1 {name=l183 lab=vssv}
C {lab_pin.sym} 880 2460 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2460 0 0 {name=MPE6A L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2430 0 1 {name=l185 lab=VIN}
C {lab_pin.sym} 1400 2460 0 0 {name=l186 lab=e5a}
C {lab_pin.sym} 1440 2490 0 1 {name=l187 lab=na}
C {lab_pin.sym} 1440 2460 0 1 {name=l188 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 2460 0 0 {name=MNP1B2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 2430 0 1 {name=l189 lab=pg1b2}
C {lab_pin.sym} 1960 2460 0 0 {name=l190 lab=phb}
C {lab_pin.sym} 2000 2490 0 1 {name=l191 lab=vssv}
C {lab_pin.sym} 2000 2460 0 1 {name=l192 lab=VSS}
T {PMOS-gate chain, taper 2 to 3 to the 128 um pull-up} 2040 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2720 0 0 {name=MPP1B2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2690 0 1 {name=l193 lab=VIN}
C {lab_pin.sym} 280 2720 0 0 {name=l194 lab=phb}
C {lab_pin.sym} 320 2750 0 1 {name=l195 lab=pg1b2}
C {lab_pin.sym} 320 2720 0 1 {name=l196 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 2720 0 0 {name=MNP2B2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2690 0 1 {name=l197 lab=pg2b2}
C {lab_pin.sym} 840 2720 0 0 {name=l198 lab=pg1b2}
C {lab_pin.sym} 880 2750 0 1 {name=l199 lab=vssv}
C {lab_pin.sym} 880 2720 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2720 0 0 {name=MPP2B2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2690 0 1 {name=l201 lab=VIN}
C {lab_pin.sym} 1400 2720 0 0 {name=l202 lab=pg1b2}
C {lab_pin.sym} 1440 2750 0 1 {name=l203 lab=pg2b2}
C {lab_pin.sym} 1440 2720 0 1 {name=l204 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 2720 0 0 {name=MNP3B2 L=0.35 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 2690 0 1 {name=l205 lab=pgb2}
C {lab_pin.sym} 1960 2720 0 0 {name=l206 lab=pg2b2}
C {lab_pin.sym} 2000 2750 0 1 {name=l207 lab=vssv}
C {lab_pin.sym} 2000 2720 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2980 0 0 {name=MPP3B2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2950 0 1 {name=l209 lab=VIN}
C {lab_pin.sym} 280 2980 0 0 {name=l210 lab=pg2b2}
C {lab_pin.sym} 320 3010 0 1 {name=l211 lab=pgb2}
C {lab_pin.sym} 320 2980 0 1 {name=l212 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 2980 0 0 {name=MNN1B2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 2950 0 1 {name=l213 lab=ng1b2}
C {lab_pin.sym} 840 2980 0 0 {name=l214 lab=pha}
C {lab_pin.sym} 880 3010 0 1 {name=l215 lab=vssv}
C {lab_pin.sym} 880 2980 0 1 {name=l216 lab=VSS}
T {NMOS-gate chain, two stages so the weak pull-down starts first} 920 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2980 0 0 {name=MPN1B2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 2950 0 1 {name=l217 lab=VIN}
C {lab_pin.sym} 1400 2980 0 0 {name=l218 lab=pha}
C {lab_pin.sym} 1440 3010 0 1 {name=l219 lab=ng1b2}
C {lab_pin.sym} 1440 2980 0 1 {name=l220 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 2980 0 0 {name=MNN2B2 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 2950 0 1 {name=l221 lab=ngb2}
C {lab_pin.sym} 1960 2980 0 0 {name=l222 lab=ng1b2}
C {lab_pin.sym} 2000 3010 0 1 {name=l223 lab=vssv}
C {lab_pin.sym} 2000 2980 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3240 0 0 {name=MPN2B2 L=0.35 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3210 0 1 {name=l225 lab=VIN}
C {lab_pin.sym} 280 3240 0 0 {name=l226 lab=ng1b2}
C {lab_pin.sym} 320 3270 0 1 {name=l227 lab=ngb2}
C {lab_pin.sym} 320 3240 0 1 {name=l228 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 3240 0 0 {name=MPOB2 L=0.35 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 3210 0 1 {name=l229 lab=VIN}
C {lab_pin.sym} 840 3240 0 0 {name=l230 lab=pgb2}
C {lab_pin.sym} 880 3270 0 1 {name=l231 lab=b2}
C {lab_pin.sym} 880 3240 0 1 {name=l232 lab=VIN}
T {128 um: carries the 2 VIN rail current into CB at Vsg = VIN; b sags under 0.13 V at 8.3 uA, ss, 0 C; off (Vsg = 0) it leaks about 45 nA/um into the low plate at ff, 70 C} 920 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 3240 0 0 {name=MNOB2 L=0.35 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 3210 0 1 {name=l233 lab=b2}
C {lab_pin.sym} 1400 3240 0 0 {name=l234 lab=ngb2}
C {lab_pin.sym} 1440 3270 0 1 {name=l235 lab=vssv}
C {lab_pin.sym} 1440 3240 0 1 {name=l236 lab=VSS}
T {200 um: plate fall near the PMOS rise at tt; far slower at ss, 0 C} 1480 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 3240 0 0 {name=MNE1B L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 3210 0 1 {name=l237 lab=e1b}
C {lab_pin.sym} 1960 3240 0 0 {name=l238 lab=phb}
C {lab_pin.sym} 2000 3270 0 1 {name=l239 lab=vssv}
C {lab_pin.sym} 2000 3240 0 1 {name=l240 lab=VSS}
T {late-rise delay} 2040 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3500 0 0 {name=MPE1B L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3470 0 1 {name=l241 lab=VIN}
C {lab_pin.sym} 280 3500 0 0 {name=l242 lab=phb}
C {lab_pin.sym} 320 3530 0 1 {name=l243 lab=e1b}
C {lab_pin.sym} 320 3500 0 1 {name=l244 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 3500 0 0 {name=MNE2B L=1.0 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 3470 0 1 {name=l245 lab=e2b}
C {lab_pin.sym} 840 3500 0 0 {name=l246 lab=e1b}
C {lab_pin.sym} 880 3530 0 1 {name=l247 lab=vssv}
C {lab_pin.sym} 880 3500 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 3500 0 0 {name=MPE2B L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 3470 0 1 {name=l249 lab=VIN}
C {lab_pin.sym} 1400 3500 0 0 {name=l250 lab=e1b}
C {lab_pin.sym} 1440 3530 0 1 {name=l251 lab=e2b}
C {lab_pin.sym} 1440 3500 0 1 {name=l252 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 3500 0 0 {name=MNE3B L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 3470 0 1 {name=l253 lab=e3b}
C {lab_pin.sym} 1960 3500 0 0 {name=l254 lab=e2b}
C {lab_pin.sym} 2000 3530 0 1 {name=l255 lab=vssv}
C {lab_pin.sym} 2000 3500 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3760 0 0 {name=MPE3B L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3730 0 1 {name=l257 lab=VIN}
C {lab_pin.sym} 280 3760 0 0 {name=l258 lab=e2b}
C {lab_pin.sym} 320 3790 0 1 {name=l259 lab=e3b}
C {lab_pin.sym} 320 3760 0 1 {name=l260 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 3760 0 0 {name=MNEBa L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 3730 0 1 {name=l261 lab=e4b}
C {lab_pin.sym} 840 3760 0 0 {name=l262 lab=e1b}
C {lab_pin.sym} 880 3790 0 1 {name=l263 lab=vssv}
C {lab_pin.sym} 880 3760 0 1 {name=l264 lab=VSS}
T {AND of the phase and its delayed copy} 920 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 3760 0 0 {name=MNEBb L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 3730 0 1 {name=l265 lab=e4b}
C {lab_pin.sym} 1400 3760 0 0 {name=l266 lab=e3b}
C {lab_pin.sym} 1440 3790 0 1 {name=l267 lab=vssv}
C {lab_pin.sym} 1440 3760 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 3760 0 0 {name=MPEBa L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 3730 0 1 {name=l269 lab=VIN}
C {lab_pin.sym} 1960 3760 0 0 {name=l270 lab=e1b}
C {lab_pin.sym} 2000 3790 0 1 {name=l271 lab=seb}
C {lab_pin.sym} 2000 3760 0 1 {name=l272 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 4020 0 0 {name=MPEBb L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3990 0 1 {name=l273 lab=seb}
C {lab_pin.sym} 280 4020 0 0 {name=l274 lab=e3b}
C {lab_pin.sym} 320 4050 0 1 {name=l275 lab=e4b}
C {lab_pin.sym} 320 4020 0 1 {name=l276 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 4020 0 0 {name=MNE5B L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 3990 0 1 {name=l277 lab=e5b}
C {lab_pin.sym} 840 4020 0 0 {name=l278 lab=e4b}
C {lab_pin.sym} 880 4050 0 1 {name=l279 lab=vssv}
C {lab_pin.sym} 880 4020 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 4020 0 0 {name=MPE5B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 3990 0 1 {name=l281 lab=VIN}
C {lab_pin.sym} 1400 4020 0 0 {name=l282 lab=e4b}
C {lab_pin.sym} 1440 4050 0 1 {name=l283 lab=e5b}
C {lab_pin.sym} 1440 4020 0 1 {name=l284 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 4020 0 0 {name=MNE6B L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 3990 0 1 {name=l285 lab=nb}
C {lab_pin.sym} 1960 4020 0 0 {name=l286 lab=e5b}
C {lab_pin.sym} 2000 4050 0 1 {name=l287 lab=vssv}
C {lab_pin.sym} 2000 4020 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 4280 0 0 {name=MPE6B L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 4250 0 1 {name=l289 lab=VIN}
C {lab_pin.sym} 280 4280 0 0 {name=l290 lab=e5b}
C {lab_pin.sym} 320 4310 0 1 {name=l291 lab=nb}
C {lab_pin.sym} 320 4280 0 1 {name=l292 lab=VIN}
C {capa.sym} 860 4280 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 860 4250 0 1 {name=l293 lab=b1}
C {lab_pin.sym} 860 4310 0 1 {name=l294 lab=VSS}
T {wire load estimate} 920 4220 0 0 0.2 0.2 {}
C {capa.sym} 1420 4280 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 1420 4250 0 1 {name=l295 lab=b2}
C {lab_pin.sym} 1420 4310 0 1 {name=l296 lab=VSS}
T {wire load estimate} 1480 4220 0 0 0.2 0.2 {}
C {capa.sym} 1980 4280 0 0 {name=Cw3 value=50f}
C {lab_pin.sym} 1980 4250 0 1 {name=l297 lab=vssv}
C {lab_pin.sym} 1980 4310 0 1 {name=l298 lab=VSS}
T {wire load estimate} 2040 4220 0 0 0.2 0.2 {}
