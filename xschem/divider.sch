v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider: VOUT taps for the error amplifier and the comparator} -400 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -540 0 0 {name=p3 lab=fb}
C {opin.sym} -400 -510 0 0 {name=p4 lab=pg}
C {opin.sym} -400 -480 0 0 {name=p5 lab=pgl}
T {60 units of 34 kOhm: fb at 30/60, pg at 33/60 (0.909 V rising), pgl at 34/60 (0.882 V falling)} 0 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -560 0 0 {name=R60 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -590 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 -530 0 1 {name=l2 lab=t59}
C {lab_pin.sym} -20 -560 0 0 {name=l3 lab=VSS}
T {30 um at 0.35 um: 34 kOhm unit, 2 MOhm in all} 40 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -560 0 0 {name=R59 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -590 0 1 {name=l4 lab=t59}
C {lab_pin.sym} 160 -530 0 1 {name=l5 lab=t58}
C {lab_pin.sym} 140 -560 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -560 0 0 {name=R58 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -590 0 1 {name=l7 lab=t58}
C {lab_pin.sym} 320 -530 0 1 {name=l8 lab=t57}
C {lab_pin.sym} 300 -560 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -560 0 0 {name=R57 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -590 0 1 {name=l10 lab=t57}
C {lab_pin.sym} 480 -530 0 1 {name=l11 lab=t56}
C {lab_pin.sym} 460 -560 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -560 0 0 {name=R56 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -590 0 1 {name=l13 lab=t56}
C {lab_pin.sym} 640 -530 0 1 {name=l14 lab=t55}
C {lab_pin.sym} 620 -560 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -560 0 0 {name=R55 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -590 0 1 {name=l16 lab=t55}
C {lab_pin.sym} 800 -530 0 1 {name=l17 lab=t54}
C {lab_pin.sym} 780 -560 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -560 0 0 {name=R54 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -590 0 1 {name=l19 lab=t54}
C {lab_pin.sym} 960 -530 0 1 {name=l20 lab=t53}
C {lab_pin.sym} 940 -560 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -560 0 0 {name=R53 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -590 0 1 {name=l22 lab=t53}
C {lab_pin.sym} 1120 -530 0 1 {name=l23 lab=t52}
C {lab_pin.sym} 1100 -560 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -560 0 0 {name=R52 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -590 0 1 {name=l25 lab=t52}
C {lab_pin.sym} 1280 -530 0 1 {name=l26 lab=t51}
C {lab_pin.sym} 1260 -560 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -560 0 0 {name=R51 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -590 0 1 {name=l28 lab=t51}
C {lab_pin.sym} 1440 -530 0 1 {name=l29 lab=t50}
C {lab_pin.sym} 1420 -560 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -560 0 0 {name=R50 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -590 0 1 {name=l31 lab=t50}
C {lab_pin.sym} 1600 -530 0 1 {name=l32 lab=t49}
C {lab_pin.sym} 1580 -560 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -560 0 0 {name=R49 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -590 0 1 {name=l34 lab=t49}
C {lab_pin.sym} 1760 -530 0 1 {name=l35 lab=t48}
C {lab_pin.sym} 1740 -560 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -360 0 0 {name=R48 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 1 {name=l37 lab=t48}
C {lab_pin.sym} 0 -330 0 1 {name=l38 lab=t47}
C {lab_pin.sym} -20 -360 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -360 0 0 {name=R47 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -390 0 1 {name=l40 lab=t47}
C {lab_pin.sym} 160 -330 0 1 {name=l41 lab=t46}
C {lab_pin.sym} 140 -360 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -360 0 0 {name=R46 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -390 0 1 {name=l43 lab=t46}
C {lab_pin.sym} 320 -330 0 1 {name=l44 lab=t45}
C {lab_pin.sym} 300 -360 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -360 0 0 {name=R45 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -390 0 1 {name=l46 lab=t45}
C {lab_pin.sym} 480 -330 0 1 {name=l47 lab=t44}
C {lab_pin.sym} 460 -360 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -360 0 0 {name=R44 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -390 0 1 {name=l49 lab=t44}
C {lab_pin.sym} 640 -330 0 1 {name=l50 lab=t43}
C {lab_pin.sym} 620 -360 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -360 0 0 {name=R43 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -390 0 1 {name=l52 lab=t43}
C {lab_pin.sym} 800 -330 0 1 {name=l53 lab=t42}
C {lab_pin.sym} 780 -360 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -360 0 0 {name=R42 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -390 0 1 {name=l55 lab=t42}
C {lab_pin.sym} 960 -330 0 1 {name=l56 lab=t41}
C {lab_pin.sym} 940 -360 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -360 0 0 {name=R41 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -390 0 1 {name=l58 lab=t41}
C {lab_pin.sym} 1120 -330 0 1 {name=l59 lab=t40}
C {lab_pin.sym} 1100 -360 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -360 0 0 {name=R40 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -390 0 1 {name=l61 lab=t40}
C {lab_pin.sym} 1280 -330 0 1 {name=l62 lab=t39}
C {lab_pin.sym} 1260 -360 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -360 0 0 {name=R39 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -390 0 1 {name=l64 lab=t39}
C {lab_pin.sym} 1440 -330 0 1 {name=l65 lab=t38}
C {lab_pin.sym} 1420 -360 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -360 0 0 {name=R38 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -390 0 1 {name=l67 lab=t38}
C {lab_pin.sym} 1600 -330 0 1 {name=l68 lab=t37}
C {lab_pin.sym} 1580 -360 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -360 0 0 {name=R37 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -390 0 1 {name=l70 lab=t37}
C {lab_pin.sym} 1760 -330 0 1 {name=l71 lab=t36}
C {lab_pin.sym} 1740 -360 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=R36 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 1 {name=l73 lab=t36}
C {lab_pin.sym} 0 -130 0 1 {name=l74 lab=t35}
C {lab_pin.sym} -20 -160 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -160 0 0 {name=R35 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -190 0 1 {name=l76 lab=t35}
C {lab_pin.sym} 160 -130 0 1 {name=l77 lab=pgl}
C {lab_pin.sym} 140 -160 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -160 0 0 {name=R34 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -190 0 1 {name=l79 lab=pgl}
C {lab_pin.sym} 320 -130 0 1 {name=l80 lab=pg}
C {lab_pin.sym} 300 -160 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -160 0 0 {name=R33 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -190 0 1 {name=l82 lab=pg}
C {lab_pin.sym} 480 -130 0 1 {name=l83 lab=t32}
C {lab_pin.sym} 460 -160 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -160 0 0 {name=R32 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -190 0 1 {name=l85 lab=t32}
C {lab_pin.sym} 640 -130 0 1 {name=l86 lab=t31}
C {lab_pin.sym} 620 -160 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -160 0 0 {name=R31 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -190 0 1 {name=l88 lab=t31}
C {lab_pin.sym} 800 -130 0 1 {name=l89 lab=fb}
C {lab_pin.sym} 780 -160 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -160 0 0 {name=R30 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -190 0 1 {name=l91 lab=fb}
C {lab_pin.sym} 960 -130 0 1 {name=l92 lab=t29}
C {lab_pin.sym} 940 -160 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -160 0 0 {name=R29 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -190 0 1 {name=l94 lab=t29}
C {lab_pin.sym} 1120 -130 0 1 {name=l95 lab=t28}
C {lab_pin.sym} 1100 -160 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -160 0 0 {name=R28 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -190 0 1 {name=l97 lab=t28}
C {lab_pin.sym} 1280 -130 0 1 {name=l98 lab=t27}
C {lab_pin.sym} 1260 -160 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -160 0 0 {name=R27 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -190 0 1 {name=l100 lab=t27}
C {lab_pin.sym} 1440 -130 0 1 {name=l101 lab=t26}
C {lab_pin.sym} 1420 -160 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -160 0 0 {name=R26 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -190 0 1 {name=l103 lab=t26}
C {lab_pin.sym} 1600 -130 0 1 {name=l104 lab=t25}
C {lab_pin.sym} 1580 -160 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -160 0 0 {name=R25 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -190 0 1 {name=l106 lab=t25}
C {lab_pin.sym} 1760 -130 0 1 {name=l107 lab=t24}
C {lab_pin.sym} 1740 -160 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 40 0 0 {name=R24 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 0 1 {name=l109 lab=t24}
C {lab_pin.sym} 0 70 0 1 {name=l110 lab=t23}
C {lab_pin.sym} -20 40 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 40 0 0 {name=R23 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 10 0 1 {name=l112 lab=t23}
C {lab_pin.sym} 160 70 0 1 {name=l113 lab=t22}
C {lab_pin.sym} 140 40 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 40 0 0 {name=R22 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 10 0 1 {name=l115 lab=t22}
C {lab_pin.sym} 320 70 0 1 {name=l116 lab=t21}
C {lab_pin.sym} 300 40 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 40 0 0 {name=R21 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 10 0 1 {name=l118 lab=t21}
C {lab_pin.sym} 480 70 0 1 {name=l119 lab=t20}
C {lab_pin.sym} 460 40 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 40 0 0 {name=R20 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 10 0 1 {name=l121 lab=t20}
C {lab_pin.sym} 640 70 0 1 {name=l122 lab=t19}
C {lab_pin.sym} 620 40 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 40 0 0 {name=R19 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 10 0 1 {name=l124 lab=t19}
C {lab_pin.sym} 800 70 0 1 {name=l125 lab=t18}
C {lab_pin.sym} 780 40 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 40 0 0 {name=R18 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 10 0 1 {name=l127 lab=t18}
C {lab_pin.sym} 960 70 0 1 {name=l128 lab=t17}
C {lab_pin.sym} 940 40 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 40 0 0 {name=R17 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 10 0 1 {name=l130 lab=t17}
C {lab_pin.sym} 1120 70 0 1 {name=l131 lab=t16}
C {lab_pin.sym} 1100 40 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 40 0 0 {name=R16 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 10 0 1 {name=l133 lab=t16}
C {lab_pin.sym} 1280 70 0 1 {name=l134 lab=t15}
C {lab_pin.sym} 1260 40 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 40 0 0 {name=R15 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 10 0 1 {name=l136 lab=t15}
C {lab_pin.sym} 1440 70 0 1 {name=l137 lab=t14}
C {lab_pin.sym} 1420 40 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 40 0 0 {name=R14 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 10 0 1 {name=l139 lab=t14}
C {lab_pin.sym} 1600 70 0 1 {name=l140 lab=t13}
C {lab_pin.sym} 1580 40 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 40 0 0 {name=R13 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 10 0 1 {name=l142 lab=t13}
C {lab_pin.sym} 1760 70 0 1 {name=l143 lab=t12}
C {lab_pin.sym} 1740 40 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=R12 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l145 lab=t12}
C {lab_pin.sym} 0 270 0 1 {name=l146 lab=t11}
C {lab_pin.sym} -20 240 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 240 0 0 {name=R11 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 210 0 1 {name=l148 lab=t11}
C {lab_pin.sym} 160 270 0 1 {name=l149 lab=t10}
C {lab_pin.sym} 140 240 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 240 0 0 {name=R10 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 210 0 1 {name=l151 lab=t10}
C {lab_pin.sym} 320 270 0 1 {name=l152 lab=t9}
C {lab_pin.sym} 300 240 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 240 0 0 {name=R9 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 210 0 1 {name=l154 lab=t9}
C {lab_pin.sym} 480 270 0 1 {name=l155 lab=t8}
C {lab_pin.sym} 460 240 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 240 0 0 {name=R8 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 210 0 1 {name=l157 lab=t8}
C {lab_pin.sym} 640 270 0 1 {name=l158 lab=t7}
C {lab_pin.sym} 620 240 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 240 0 0 {name=R7 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 210 0 1 {name=l160 lab=t7}
C {lab_pin.sym} 800 270 0 1 {name=l161 lab=t6}
C {lab_pin.sym} 780 240 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 240 0 0 {name=R6 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 210 0 1 {name=l163 lab=t6}
C {lab_pin.sym} 960 270 0 1 {name=l164 lab=t5}
C {lab_pin.sym} 940 240 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 240 0 0 {name=R5 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 210 0 1 {name=l166 lab=t5}
C {lab_pin.sym} 1120 270 0 1 {name=l167 lab=t4}
C {lab_pin.sym} 1100 240 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 240 0 0 {name=R4 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 210 0 1 {name=l169 lab=t4}
C {lab_pin.sym} 1280 270 0 1 {name=l170 lab=t3}
C {lab_pin.sym} 1260 240 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 240 0 0 {name=R3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 210 0 1 {name=l172 lab=t3}
C {lab_pin.sym} 1440 270 0 1 {name=l173 lab=t2}
C {lab_pin.sym} 1420 240 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 240 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 210 0 1 {name=l175 lab=t2}
C {lab_pin.sym} 1600 270 0 1 {name=l176 lab=t1}
C {lab_pin.sym} 1580 240 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 240 0 0 {name=R1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 210 0 1 {name=l178 lab=t1}
C {lab_pin.sym} 1760 270 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1740 240 0 0 {name=l180 lab=VSS}
