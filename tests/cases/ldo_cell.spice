* a cell in the form signoff's netlist gives it, continuation lines joined

.subckt ldo VPUMP VSS VREF fb rdy rdyb enb ib_ldo VOUT
XMB ib_ldo ib_ldo VPUMP VPUMP sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 mult=1 m=1
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt l=20 w=0.42 nf=1 mult=2 m=2
XM1 x1 fb tail VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=20 nf=1 mult=1 m=1
XMP VOUT g VPUMP VPUMP sky130_fd_pr__pfet_01v8_lvt l=1 w=24 nf=1 mult=1 m=1
XCC x2 VOUT sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
Cw5 s VSS 2f m=1
.ends ldo

.subckt divider VOUT VSS fb pg pgl
XR1 VOUT n1 VSS sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
.ends divider
