ldo start from rest
* VOUT from rest: EN rises at 1 us (enb falls), the pump's fitted Thevenin source {voc} behind {rout} charges the 30 pF MIM
* reservoir from 0 V, rdy rises at {t_rdy} once VPUMP is up, and the LDO starts into 50 pF and {iload}; divider cell
* prints vout_v (V, settled at the end), iq_ua (uA, the amplifier's own VPUMP current), tail_vds_v (V), and writes
* start_wave.txt (time, VOUT) from which the bench script takes the settling time and the peak

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param voc=1.6 rout=50k noload=0 t_rdy=8u t_stop=150u

* pump Thevenin source and reservoir, from rest as the clock chain starts
Vvoc voc 0 pwl(0 0 1u 0 1.1u {voc})
Rout voc VPUMP {rout}
XCres VPUMP 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

* host inputs
Vvref vref_host 0 {vref}
Rvref vref_host VREF 10k
Vhost host 0 1.0
Ibias host ibd {ibias}

* bias block's LVT sink for ib_ldo
XMbd ibd ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbm ib_ldo ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* enables: EN at 1 us, rdy at t_rdy, with 20 ns edges
Venb enb 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
Vrdy rdy 0 pwl(0 0 {t_rdy} 0 {t_rdy + 20n} {voc})
Vrdyb rdyb 0 pwl(0 {voc} {t_rdy} {voc} {t_rdy + 20n} 0)

* cells; Vpass senses the pass device's current
Xldo VPUMP 0 VREF fb rdy rdyb enb ib_ldo vout_ldo ldo
Vpass vout_ldo VOUT 0
Xdiv VOUT 0 fb pg pgl divider

* load: 1 MOhm, a sink of iload - 1 uA that falls to zero at 0 V, 50 pF (noload=1 leaves the divider only)
Rload VOUT 0 {noload > 0.5 ? 1e15 : 1e6}
Bload VOUT 0 I = ({noload > 0.5 ? 0 : iload - 1u}) * tanh(max(V(VOUT), 0) / 0.05)
Cload VOUT 0 50p

.tran 20n {t_stop} 0 200n
.csparam t_rdy={t_rdy}

.control
set num_threads=1
run

* settled figures at the end of the run
let last = length(time) - 1
let vout_v = v(VOUT)[last]
let iq_ua = (-i(Vvoc)[last] - i(Vpass)[last]) * 1e6
let tail_vds_v = v(Xldo.tail)[last]
echo "vout_v = $&vout_v"
echo "iq_ua = $&iq_ua"
echo "tail_vds_v = $&tail_vds_v"
echo "rdy_at_s = $&t_rdy"
wrdata start_wave.txt v(VOUT)
.endc

.end
