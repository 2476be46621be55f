* sieboost VIN-domain front end: bias, clock chain, booster and pump

.subckt front VIN VSS EN IBIAS VPUMP en_i enb ib_ldo ib_pg ib_por
xbias VIN VSS EN IBIAS en_i enb pbias ib_ldo ib_pg ib_por bias
xosc VIN VSS en_i enb IBIAS pbias ck osc
xnov VIN VSS enb ck b1 b2 na nb nov
xboost VIN VSS b1 b2 na nb c1 c2 boost
xpump VIN VSS c1 c2 VPUMP pump
.ends front
