* sieboost por: release and brown-out levels of VPUMP, static and falling at 45 mV/us
* VPUMP from a source: 0 to 0.4 V in 8 us, up at 2 mV/us to 1.7 V (static release), down at 2 mV/us to
* 0.4 V (static brown-out level), up at 40 mV/us to 1.7 V, held, then down at 45 mV/us (level and delay)
* en_h follows VPUMP (EN high); pg is tied to rdy, so the level is armed whenever rdy is high (in the top it is
* armed once PGOOD is high); ib_por is one 25 nA unit of the bias block's mirror from the host's IBIAS
* rdy loaded by the gates it drives (ldo, pgood, outbuf, ctrl) and their wire
* prints release_v, level_v and hyst_mv (static), level_fast_v (V at rdy's fall at 45 mV/us),
* delay_us (from VPUMP crossing the static level to rdy's fall at 45 mV/us), release_fast_v, ivpump_na (nA from VPUMP, released, at 1.7 V; the 25 nA sink included)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t1=8u t2={t1+650u} t3={t2+650u} t4={t3+32.5u} t5={t4+10u} t6={t5+33.3u}

vpump vpump 0 pwl(0 0 {t1} 0.4 {t2} 1.7 {t3} 0.4 {t4} 1.7 {t5} 1.7 {t6} 0.2)
ben en_h 0 v = v(vpump)
* the ramps' corners as nodes for the control block
vt1 t1n 0 {t1}
vt2 t2n 0 {t2}
vt3 t3n 0 {t3}
vt4 t4n 0 {t4}
vt5 t5n 0 {t5}
vt6 t6n 0 {t6}

* the bias block's IBIAS diode (four units) and one sink unit, as in bias
vhost host 0 1.2
ibias host ibias {ibias}
XMD1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMS ib_por ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cwi ib_por 0 2f

xpor vpump 0 en_h ib_por rdy rdy rdyb por

* rdy's load: ldo, pgood and outbuf gates, ctrl's and2 input, and wire
Crdy rdy 0 10f

* rdy against half of VPUMP
bdiff diff 0 v = v(rdy) - v(vpump) / 2

.tran 0.1u {t6}
.save v(vpump) v(rdy) v(diff) i(vpump) v(t1n) v(t2n) v(t3n) v(t4n) v(t5n) v(t6n)

.control
set num_threads=1
run
let t1 = v(t1n)[0]
let t2 = v(t2n)[0]
let t3 = v(t3n)[0]
let t4 = v(t4n)[0]
let t5 = v(t5n)[0]
let t6 = v(t6n)[0]
* the crossings' times; VPUMP there from its ramps (a find at the crossing can fall outside the window)
meas tran t_rel when v(diff)=0 rise=1 from=$&t1 to=$&t2
meas tran t_lev when v(diff)=0 fall=1 from=$&t2 to=$&t3
meas tran t_relf when v(diff)=0 rise=1 from=$&t3 to=$&t4
meas tran t_fall when v(diff)=0 fall=1 from=$&t5 to=$&t6
let rel_s = 0.4 + 1.3 * (t_rel - t1) / (t2 - t1)
let lev_s = 1.7 - 1.3 * (t_lev - t2) / (t3 - t2)
let rel_f = 0.4 + 1.3 * (t_relf - t3) / (t4 - t3)
let lev_f = 1.7 - 1.5 * (t_fall - t5) / (t6 - t5)
let hyst = (rel_s - lev_s) * 1e3
let t_cross = t5 + (1.7 - lev_s) / 45e3
let delay = (t_fall - t_cross) * 1e6
let t_hold = t5 - 5e-6
meas tran ivp avg i(vpump) from=$&t_hold to=$&t5
let ivp_na = -ivp * 1e9
echo "release_v = $&rel_s"
echo "level_v = $&lev_s"
echo "hyst_mv = $&hyst"
echo "release_fast_v = $&rel_f"
echo "level_fast_v = $&lev_f"
echo "delay_us = $&delay"
echo "ivpump_na = $&ivp_na"
.endc
.end
