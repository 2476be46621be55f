* sieboost top level

.include ctrl_cosim.spice

.subckt sieboost VIN VSS VOUT EN VREF IBIAS PGOOD

* VIN domain
xbias VIN VSS EN IBIAS en_i enb pbias ib_ldo ib_pg ib_por bias
xosc VIN VSS en_i enb IBIAS pbias ck osc
xnov VIN VSS enb ck b1 b2 na nb nov
xboost VIN VSS b1 b2 na nb c1 c2 boost
xpump VIN VSS c1 c2 VPUMP pump

* VPUMP domain
xlsh VPUMP VSS en_i enb IBIAS en_h enb_h lsh
xpor VPUMP VSS en_h ib_por pgq rdy rdyb por
xldo VPUMP VSS VREF fb rdy rdyb enb ib_ldo VOUT ldo
xdivider VOUT VSS fb pg pgl divider
xpgood VPUMP VSS VREF pg rdy ib_pg cmp pgl pgood
xlshck VIN VPUMP VSS ck enb pgq ckh lshck
xctrl VPUMP VSS ckh rdy cmp pgq ctrl_cosim

* VOUT domain
xoutbuf VOUT VPUMP VSS pgq rdy enb PGOOD outbuf
.ends sieboost
