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
C {ipin.sym} -400 -195 0 0 {name=p7 lab=pg}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MPN L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l201 lab=VPUMP}
C {lab_pin.sym} -20 2500 0 0 {name=l202 lab=ib_por}
C {lab_pin.sym} 20 2530 0 1 {name=l203 lab=nb}
C {lab_pin.sym} 20 2500 0 1 {name=l204 lab=VPUMP}
T {mirror of MPD at 1/19, about 2 nA with its higher drain voltage at L 4 um: the reference is built on the 25 nA sink, so the level needs no new bias, and por draws about 50 nA from VPUMP near 1.2 V at ss, 0 C} 60 2490 0 0 0.2 0.2 {}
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
T {three units of MNN: about 10 nA pulls x down (drain at VPUMP), enough to move x within 0.6 us at 45 mV/us} 1460 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2760 0 0 {name=MH L=1.5 W=0.42 nf=1 mult=1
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
C {lab_pin.sym} 720 2730 0 1 {name=l217 lab=xa}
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
T {armed once pg is high with VPUMP clear of the level (x2 high, about 40 mV above it), disarmed once rdy is low with VPUMP back above the arming level: the LDO's start-up dip of VPUMP (to 0.96 V with 7 uA at ss, 0 C, still recovering with its ripple as PGOOD rises) cannot trip it; a trip clears pg and resets the release detector} 0 3180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3280 0 0 {name=MPA L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3250 0 1 {name=l301 lab=VPUMP}
C {lab_pin.sym} -20 3280 0 0 {name=l302 lab=armb}
C {lab_pin.sym} 20 3310 0 1 {name=l303 lab=xa}
C {lab_pin.sym} 20 3280 0 1 {name=l304 lab=VPUMP}
T {in series with MPX, on while armed; 2/0.35 um so it adds little to MPX} 60 3270 0 0 0.2 0.2 {}
C {capa.sym} 2100 3540 0 0 {name=Cwp m=1 value=2f}
C {lab_pin.sym} 2100 3510 0 1 {name=l313 lab=pg}
C {lab_pin.sym} 2100 3570 0 1 {name=l314 lab=VSS}
T {wire load estimate, from ctrl} 2140 3530 0 0 0.2 0.2 {}
T {arming latch: armb = NOT((pg AND x2) OR (arm AND (rdy OR NOT x2))), static CMOS, LVT so it switches with VPUMP down to 0.7 V; it holds through a trip, and resets once rdy is low with VPUMP back above the arming level} 700 3180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3280 0 0 {name=MA1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3250 0 1 {name=l401 lab=armb}
C {lab_pin.sym} 680 3280 0 0 {name=l402 lab=pg}
C {lab_pin.sym} 720 3310 0 1 {name=l403 lab=a1}
C {lab_pin.sym} 720 3280 0 1 {name=l404 lab=VSS}
T {pull-down: pg in series, minimum} 760 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3280 0 0 {name=MA2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3250 0 1 {name=l405 lab=a1}
C {lab_pin.sym} 1380 3280 0 0 {name=l406 lab=x2}
C {lab_pin.sym} 1420 3310 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 1420 3280 0 1 {name=l408 lab=VSS}
T {set: x2 high (VPUMP clear of the level), minimum} 1460 3270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3540 0 0 {name=MA3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3510 0 1 {name=l409 lab=armb}
C {lab_pin.sym} -20 3540 0 0 {name=l410 lab=arm}
C {lab_pin.sym} 20 3570 0 1 {name=l411 lab=a3}
C {lab_pin.sym} 20 3540 0 1 {name=l412 lab=VSS}
T {hold: arm and rdy, minimum} 60 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3540 0 0 {name=MA4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3510 0 1 {name=l413 lab=VPUMP}
C {lab_pin.sym} 680 3540 0 0 {name=l414 lab=pg}
C {lab_pin.sym} 720 3570 0 1 {name=l415 lab=a2}
C {lab_pin.sym} 720 3540 0 1 {name=l416 lab=VPUMP}
T {pull-up: pg or x2 low, minimum} 760 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3540 0 0 {name=MA5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3510 0 1 {name=l417 lab=VPUMP}
C {lab_pin.sym} 1380 3540 0 0 {name=l418 lab=x2}
C {lab_pin.sym} 1420 3570 0 1 {name=l419 lab=a2}
C {lab_pin.sym} 1420 3540 0 1 {name=l420 lab=VPUMP}
T {as MA4} 1460 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3800 0 0 {name=MA6 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l421 lab=a2}
C {lab_pin.sym} -20 3800 0 0 {name=l422 lab=arm}
C {lab_pin.sym} 20 3830 0 1 {name=l423 lab=armb}
C {lab_pin.sym} 20 3800 0 1 {name=l424 lab=VPUMP}
T {pull-up: arm or rdy low disarms, minimum} 60 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3800 0 0 {name=MA7 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 3770 0 1 {name=l425 lab=VPUMP}
C {lab_pin.sym} 680 3800 0 0 {name=l426 lab=armb}
C {lab_pin.sym} 720 3830 0 1 {name=l427 lab=arm}
C {lab_pin.sym} 720 3800 0 1 {name=l428 lab=VPUMP}
T {arm inverter, minimum} 760 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3800 0 0 {name=MA8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 1 {name=l429 lab=arm}
C {lab_pin.sym} 1380 3800 0 0 {name=l430 lab=armb}
C {lab_pin.sym} 1420 3830 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 1420 3800 0 1 {name=l432 lab=VSS}
T {arm inverter, minimum} 1460 3790 0 0 0.2 0.2 {}
T {arming level: x2 rises about 40 mV above the brown-out level} 0 3980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4080 0 0 {name=MH2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l501 lab=VPUMP}
C {lab_pin.sym} -20 4080 0 0 {name=l502 lab=VSS}
C {lab_pin.sym} 20 4110 0 1 {name=l503 lab=x2m}
C {lab_pin.sym} 20 4080 0 1 {name=l504 lab=VPUMP}
T {with MH2B, 0.42/8 um HVT against MH's 0.42/1.5 um (two 4 um devices in series: the kit's 8 um bin fails its parameter check at ss), on two thirds of MNX's current: x2 rises about 40 mV above the level} 60 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4080 0 0 {name=MNX2 L=2 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4050 0 1 {name=l505 lab=x2}
C {lab_pin.sym} 680 4080 0 0 {name=l506 lab=nb}
C {lab_pin.sym} 720 4110 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} 720 4080 0 1 {name=l508 lab=VSS}
T {two units of MNN} 760 4070 0 0 0.2 0.2 {}
C {capa.sym} 1400 4080 0 0 {name=Cwx2 m=1 value=1f}
C {lab_pin.sym} 1400 4050 0 1 {name=l509 lab=x2}
C {lab_pin.sym} 1400 4110 0 1 {name=l510 lab=VSS}
T {wire load estimate} 1440 4070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4340 0 0 {name=MH2B L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4310 0 1 {name=l601 lab=x2m}
C {lab_pin.sym} -20 4340 0 0 {name=l602 lab=VSS}
C {lab_pin.sym} 20 4370 0 1 {name=l603 lab=x2}
C {lab_pin.sym} 20 4340 0 1 {name=l604 lab=VPUMP}
T {second half of the arming device, as MH2} 60 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 4340 0 0 {name=MA9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4310 0 1 {name=l701 lab=a3}
C {lab_pin.sym} 680 4340 0 0 {name=l702 lab=rdy}
C {lab_pin.sym} 720 4370 0 1 {name=l703 lab=VSS}
C {lab_pin.sym} 720 4340 0 1 {name=l704 lab=VSS}
T {hold: rdy, in series with MA3, minimum} 760 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4340 0 0 {name=MA10 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4310 0 1 {name=l705 lab=a2}
C {lab_pin.sym} 1380 4340 0 0 {name=l706 lab=rdy}
C {lab_pin.sym} 1420 4370 0 1 {name=l707 lab=a4}
C {lab_pin.sym} 1420 4340 0 1 {name=l708 lab=VPUMP}
T {pull-up: rdy, in series with MA12, minimum} 1460 4330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4600 0 0 {name=MA11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l801 lab=a3}
C {lab_pin.sym} -20 4600 0 0 {name=l802 lab=x2b}
C {lab_pin.sym} 20 4630 0 1 {name=l803 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l804 lab=VSS}
T {hold: NOT x2, beside MA9, minimum} 60 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4600 0 0 {name=MA12 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 4570 0 1 {name=l805 lab=a4}
C {lab_pin.sym} 680 4600 0 0 {name=l806 lab=x2b}
C {lab_pin.sym} 720 4630 0 1 {name=l807 lab=armb}
C {lab_pin.sym} 720 4600 0 1 {name=l808 lab=VPUMP}
T {pull-up: NOT x2, in series with MA10, minimum} 760 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 4600 0 0 {name=MXP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 4570 0 1 {name=l809 lab=VPUMP}
C {lab_pin.sym} 1380 4600 0 0 {name=l810 lab=x2}
C {lab_pin.sym} 1420 4630 0 1 {name=l811 lab=x2b}
C {lab_pin.sym} 1420 4600 0 1 {name=l812 lab=VPUMP}
T {x2 inverter, minimum: x2 falls about 40 mV before x, so x2b is high before the trip starts and the latch holds through it} 1460 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4860 0 0 {name=MXN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l813 lab=x2b}
C {lab_pin.sym} -20 4860 0 0 {name=l814 lab=x2}
C {lab_pin.sym} 20 4890 0 1 {name=l815 lab=VSS}
C {lab_pin.sym} 20 4860 0 1 {name=l816 lab=VSS}
T {as MXP} 60 4850 0 0 0.2 0.2 {}
