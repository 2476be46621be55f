pgood thresholds
* measures the VOUT levels at which the comparator output rises and falls
* VPUMP from 2.7 vdd (the pump near its open circuit) through 50 kOhm and 30 pF, ib_pg {ibias}/2 through an LVT mirror, VOUT ramped 0.8-1.0-0.8 V over 2 x 600 us
* prints vth_rise_v (V), vth_fall_v (V), hyst_mv (mV)

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6

* pump Thevenin source and reservoir
Vvoc voc 0 {2.7 * vdd}
Rout voc VPUMP 50k
XCres VPUMP 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

* host inputs
Vvref vref_host 0 {vref}
Rvref vref_host VREF 10k
Vhost host 0 1.0
Ibias host ibd {ibias / 2}

* bias block's LVT sink for ib_pg
XMbd ibd ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbm ib_pg ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ready held high
Rrdy VPUMP rdy 100k

* VOUT ramp through 1 kOhm
Vramp ramp 0 pwl(0 0.8 10u 0.8 610u 1.0 620u 1.0 1220u 0.8)
Rramp ramp VOUT 1k

* cells
Xdiv VOUT 0 fb pg pgl divider
Xpg VPUMP 0 VREF pg rdy ib_pg cmp pgl pgood

* next stage: a NAND3 input of the output buffer and its wire
XMln nand_x cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
XMlp nand_y cmp VPUMP VPUMP sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cwcmp cmp 0 5f

* half of VPUMP for the crossings
Bhalf half 0 V = V(VPUMP) / 2

.tran 0.2u 1220u

* VOUT at cmp's crossings of VPUMP/2; a missing crossing fails the run
.meas tran vth_rise_v find v(VOUT) when v(cmp)=v(half) rise=1
.meas tran vth_fall_v find v(VOUT) when v(cmp)=v(half) fall=1
.meas tran hyst_mv param='(vth_rise_v - vth_fall_v) * 1e3'

.end
