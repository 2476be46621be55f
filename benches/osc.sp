osc bench
* measures the ring oscillator frequency, biased from IBIAS and loaded by the nov input stage
* VIN from {vdd} through 1 kOhm and 200 pF, EN rises at 1 us, IBIAS {ibias} from a 1.0 V host rail
* prints f_mhz (MHz), the mean over 10 periods after 20 us

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6

* rectifier model
Vrect rect 0 {vdd}
Rrect rect vin 1k
Crect vin 0 200p

* host inputs
Ven en_host 0 pwl(0 0 1u 0 1.02u {vdd})
Ren en_host en 10k
Vhost host 0 1.0
Ibias host ibias {ibias}

* VPUMP-side ends of the bias sinks
Vpump vpump 0 1.2
Vldo vpump ib_ldo 0
Vpg vpump ib_pg 0
Vpor vpump ib_por 0

* cells
Xbias vin 0 en ibias en_i enb pbias ib_ldo ib_pg ib_por bias
Xosc vin 0 en_i enb ibias pbias ck osc

* load: nov input inverter and its wire
XMn ckb ck 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMp ckb ck vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cwck ck 0 10f
* load: the clock level shifter's input, its output open
Xlshck vin vpump 0 ck enb 0 ckh lshck
Cwckb ckb 0 5f

.tran 10n 40u

* period over 10 cycles after start-up; a missing edge fails the run
.meas tran t_first when v(ck)='vdd/2' rise=1 td=20u
.meas tran t_last when v(ck)='vdd/2' rise=11 td=20u
.meas tran f_mhz param='10/(t_last-t_first)*1e-6'

.end
