v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por: VPUMP power-on and brown-out detector, released only with en_h and the bias current} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VPUMP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en_h}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ib_por}
C {opin.sym} -400 -180 0 0 {name=p5 lab=rdy}
C {opin.sym} -400 -150 0 0 {name=p6 lab=rdyb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPUMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_por}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_por}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VPUMP}
T {diode against the 25 nA sink: ib_por follows VPUMP less 0.8 V, release near 1.2 V (1.03 to 1.34 V over corners)} 60 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VPUMP}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ib_por}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=detb}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VPUMP}
T {weak standard pull-up: 0.8 V of Vsg above the release, few nA} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=detb}
C {lab_pin.sym} 680 160 0 0 {name=l18 lab=ib_por}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=VSS}
T {LVT trip near 0.35 V sets the release} 760 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=VPUMP}
C {lab_pin.sym} 1380 160 0 0 {name=l22 lab=detb}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=det}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=VPUMP}
T {L 1 um: 2 nA off at ff, 70 C} 1460 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=det}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=detb}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {minimum} 60 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l29 lab=VPUMP}
C {lab_pin.sym} 680 320 0 0 {name=l30 lab=det}
C {lab_pin.sym} 720 350 0 1 {name=l31 lab=rdyb}
C {lab_pin.sym} 720 320 0 1 {name=l32 lab=VPUMP}
T {NAND of det and en_h} 760 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l33 lab=VPUMP}
C {lab_pin.sym} 1380 320 0 0 {name=l34 lab=en_h}
C {lab_pin.sym} 1420 350 0 1 {name=l35 lab=rdyb}
C {lab_pin.sym} 1420 320 0 1 {name=l36 lab=VPUMP}
T {NAND} 1460 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=rdyb}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=det}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=m}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VSS}
T {NAND} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l41 lab=m}
C {lab_pin.sym} 680 480 0 0 {name=l42 lab=en_h}
C {lab_pin.sym} 720 510 0 1 {name=l43 lab=m2}
C {lab_pin.sym} 720 480 0 1 {name=l44 lab=VSS}
T {NAND} 760 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=MP5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l45 lab=VPUMP}
C {lab_pin.sym} 1380 480 0 0 {name=l46 lab=rdyb}
C {lab_pin.sym} 1420 510 0 1 {name=l47 lab=rdy}
C {lab_pin.sym} 1420 480 0 1 {name=l48 lab=VPUMP}
T {drives the ldo, pgood and outbuf enables} 1460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=rdy}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=rdyb}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {minimum} 60 630 0 0 0.15 0.15 {}
C {capa.sym} 0 800 0 0 {name=Cw1 value=2f}
C {lab_pin.sym} 0 770 0 1 {name=l53 lab=ib_por}
C {lab_pin.sym} 0 830 0 1 {name=l54 lab=VSS}
T {wire load estimate} 20 800 0 0 0.15 0.15 {}
C {capa.sym} 700 800 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 700 770 0 1 {name=l55 lab=rdy}
C {lab_pin.sym} 700 830 0 1 {name=l56 lab=VSS}
T {wire load estimate, to ldo, pgood, outbuf} 720 800 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 1400 770 0 1 {name=l57 lab=rdyb}
C {lab_pin.sym} 1400 830 0 1 {name=l58 lab=VSS}
T {wire load estimate, to ldo} 1420 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CD W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=lc1 lab=ib_por}
C {lab_pin.sym} 0 1430 0 1 {name=lc2 lab=VSS}
T {50 fF: holds ib_por near VSS while VPUMP rises before the 25 nA sink has started (bok holds rdy low until the sink runs); small, so ib_por follows VPUMP falling at 45 mV/us with 2 nA of the sink and the brown-out reference stays put} 40 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1400 0 0 {name=CU W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=lc3 lab=detb}
C {lab_pin.sym} 700 1430 0 1 {name=lc4 lab=VPUMP}
T {50 fF: detb follows VPUMP up, so det starts low while its weak pull-up cannot act} 740 1390 0 0 0.15 0.15 {}
C {capa.sym} 1400 1400 0 0 {name=Cw4 value=1f}
C {lab_pin.sym} 1400 1370 0 1 {name=lc5 lab=VPUMP}
C {lab_pin.sym} 1400 1430 0 1 {name=lc6 lab=VSS}
T {bottom plate of CU, 2 % of 50 fF} 1420 1400 0 0 0.15 0.15 {}
T {bias sign: rdy waits for the sink current after a re-enable} 0 1610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1690 0 0 {name=MPB L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1660 0 1 {name=l59 lab=VPUMP}
C {lab_pin.sym} -20 1690 0 0 {name=l60 lab=ib_por}
C {lab_pin.sym} 20 1720 0 1 {name=l61 lab=bok}
C {lab_pin.sym} 20 1690 0 1 {name=l62 lab=VPUMP}
T {as MPD: copies the 25 nA sink, so bok charges only once the bias is up again} 60 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1690 0 0 {name=CB model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1660 0 1 {name=l63 lab=bok}
C {lab_pin.sym} 420 1720 0 1 {name=l64 lab=VSS}
T {128 fF: bok crosses the NAND threshold about 2 us after the sink current returns} 460 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1690 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1660 0 1 {name=l65 lab=bok}
C {lab_pin.sym} 820 1690 0 0 {name=l66 lab=enhb}
C {lab_pin.sym} 860 1720 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 860 1690 0 1 {name=l68 lab=VSS}
T {bok reset while en_h is low} 900 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1690 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1660 0 1 {name=l69 lab=VPUMP}
C {lab_pin.sym} 1240 1690 0 0 {name=l70 lab=en_h}
C {lab_pin.sym} 1280 1720 0 1 {name=l71 lab=enhb}
C {lab_pin.sym} 1280 1690 0 1 {name=l72 lab=VPUMP}
T {en_h inverter} 1320 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1950 0 0 {name=MNI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l73 lab=enhb}
C {lab_pin.sym} -20 1950 0 0 {name=l74 lab=en_h}
C {lab_pin.sym} 20 1980 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1950 0 1 {name=l76 lab=VSS}
T {en_h inverter} 60 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1950 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1920 0 1 {name=l77 lab=VPUMP}
C {lab_pin.sym} 400 1950 0 0 {name=l78 lab=bok}
C {lab_pin.sym} 440 1980 0 1 {name=l79 lab=rdyb}
C {lab_pin.sym} 440 1950 0 1 {name=l80 lab=VPUMP}
T {NAND, third input} 480 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1950 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1920 0 1 {name=l81 lab=m2}
C {lab_pin.sym} 820 1950 0 0 {name=l82 lab=bok}
C {lab_pin.sym} 860 1980 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 1950 0 1 {name=l84 lab=VSS}
T {NAND, third input} 900 1930 0 0 0.2 0.2 {}
C {capa.sym} 1260 1950 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1260 1920 0 1 {name=l85 lab=bok}
C {lab_pin.sym} 1260 1980 0 1 {name=l86 lab=VSS}
T {wire load estimate} 1300 1930 0 0 0.2 0.2 {}
C {capa.sym} 0 2210 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 0 2180 0 1 {name=l87 lab=enhb}
C {lab_pin.sym} 0 2240 0 1 {name=l88 lab=VSS}
T {wire load estimate} 40 2190 0 0 0.2 0.2 {}
C {capa.sym} 420 2210 0 0 {name=Cw7 m=1 value=1.6f}
C {lab_pin.sym} 420 2180 0 1 {name=l89 lab=bok}
C {lab_pin.sym} 420 2240 0 1 {name=l90 lab=VSS}
T {bottom plate of CB: 64 um2 and 32 um of edge at the kit's figures} 460 2190 0 0 0.2 0.2 {}
T {brown-out level: rdy falls when VPUMP can no longer carry the reference through an HVT PMOS, so PGOOD clears while the VPUMP domain still acts} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MPN L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l201 lab=VPUMP}
C {lab_pin.sym} -20 2500 0 0 {name=l202 lab=ib_por}
C {lab_pin.sym} 20 2530 0 1 {name=l203 lab=nb}
C {lab_pin.sym} 20 2500 0 1 {name=l204 lab=VPUMP}
T {mirror of MPD at 1/9.5, about 5 nA with its higher drain voltage at L 2 um: the reference is built on the 25 nA sink, so the level needs no new bias} 60 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2500 0 0 {name=MNN L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2470 0 1 {name=l205 lab=nb}
C {lab_pin.sym} 680 2500 0 0 {name=l206 lab=nb}
C {lab_pin.sym} 720 2530 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 720 2500 0 1 {name=l208 lab=VSS}
T {diode of the reference; L 2 um for matching with MNX and MNB} 760 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2500 0 0 {name=MNX L=2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l209 lab=x}
C {lab_pin.sym} 1380 2500 0 0 {name=l210 lab=nb}
C {lab_pin.sym} 1420 2530 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1420 2500 0 1 {name=l212 lab=VSS}
T {three units of MNN: 20 to 30 nA pulls x down (drain at VPUMP), enough to move x within 0.4 us at 45 mV/us} 1460 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2760 0 0 {name=MH L=1 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l213 lab=VPUMP}
C {lab_pin.sym} -20 2760 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 20 2790 0 1 {name=l215 lab=x}
C {lab_pin.sym} 20 2760 0 1 {name=l216 lab=VPUMP}
T {gate at VSS: carries the reference at VPUMP 0.84 (ff, 70 C), 0.96 (tt), 1.06 V (ss, 0 C), under the 1.156 V of regulation at ss, 0 C less 3 sigma; HVT for the least spread over corners; below that x falls} 60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2760 0 0 {name=MPX L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2730 0 1 {name=l217 lab=VPUMP}
C {lab_pin.sym} 680 2760 0 0 {name=l218 lab=x}
C {lab_pin.sym} 720 2790 0 1 {name=l219 lab=detb}
C {lab_pin.sym} 720 2760 0 1 {name=l220 lab=VPUMP}
T {x low sets detb over the hold, so rdy falls and the release detector must release again; 1/1 um: its leakage at ff, 70 C (0.5 nA) stays under the hold} 760 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2760 0 0 {name=MNB L=2 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 1 {name=l221 lab=detb}
C {lab_pin.sym} 1380 2760 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 1420 2790 0 1 {name=l223 lab=hs}
C {lab_pin.sym} 1420 2760 0 1 {name=l224 lab=VSS}
T {hold: 15 nA holds detb low while rdy, over MP1 (1.3 nA) once VPUMP is under the release; weak, so MPX wins at once} 1460 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3020 0 0 {name=MNS L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l225 lab=hs}
C {lab_pin.sym} -20 3020 0 0 {name=l226 lab=rdy}
C {lab_pin.sym} 20 3050 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 3020 0 1 {name=l228 lab=VSS}
T {hold on only while rdy: the release keeps its high threshold} 60 3010 0 0 0.2 0.2 {}
C {capa.sym} 700 3020 0 0 {name=Cwx m=1 value=1f}
C {lab_pin.sym} 700 2990 0 1 {name=l229 lab=x}
C {lab_pin.sym} 700 3050 0 1 {name=l230 lab=VSS}
T {wire load estimate} 740 3010 0 0 0.2 0.2 {}
C {capa.sym} 1400 3020 0 0 {name=Cwn m=1 value=1f}
C {lab_pin.sym} 1400 2990 0 1 {name=l231 lab=nb}
C {lab_pin.sym} 1400 3050 0 1 {name=l232 lab=VSS}
T {wire load estimate} 1440 3010 0 0 0.2 0.2 {}
