* sieboost brown-out chain: por, comparator, clock shifter, the routed ctrl as transistors and outbuf, VPUMP falling through the brown-out level
* VPUMP from a source: up to 1.5 V and a fill; 25 mV/us to 1.15 V, then 5 mV/us to 0.80 V (the level, near static); back up, a fill,
* 45 mV/us to 0.5 V; back up, a fill, 25 mV/us to 0.5 V; VOUT = min(1.0, VPUMP - 30 mV); the ring's clock from a source at the VIN pin; gear, reltol 1e-4, trtol 1
* prints level_v (V, the level in the slow window, from a copy of por armed by its own rdy, since the comparator may clear PGOOD
* and disarm the chain's por first), margin_mv (VPUMP at PGOOD's fall less the level less 50 mV, at 45 then 25 mV/us), pgood_fall_v (V, same two falls)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_up=10u t_a=40u t_b={t_a+14u} t_c={t_b+70u} t_d={t_c+14u} t_e={t_d+30u} t_f={t_e+22.2u} t_g={t_f+20u} t_h={t_g+30u} t_i={t_h+40u}

* VPUMP: up, fill; 25 mV/us to 1.15 V, 5 mV/us to 0.80 V; up, fill; 45 mV/us to 0.5 V; up, fill; 25 mV/us to 0.5 V
vpump vpump 0 pwl(0 0 {t_up} 1.5 {t_a} 1.5 {t_b} 1.15 {t_c} 0.80 {t_d} 1.5 {t_e} 1.5 {t_f} 0.5 {t_g} 1.5 {t_h} 1.5 {t_i} 0.5)
* the ramps' corners as nodes for the control block
vt_c t_cn 0 {t_c}
vt_e t_en 0 {t_e}
vt_h t_hn 0 {t_h}

* VIN pin under load, the ring's clock at its level, EN high (enb low)
vvin vin 0 {vdd - 0.03}
vck ck 0 pulse(0 {vdd - 0.03} 0.5u 20n 20n 480n 1u)
venb enb 0 0
ben en_h 0 v = v(vpump)

* VOUT: the LDO in dropout below VPUMP 1.03 V, through 1 kOhm
bvout vout_src 0 v = min(1.0, max(v(vpump) - 0.03, 0))
rvout vout_src vout 1k
cvout vout 0 1p

* host VREF; IBIAS into the bias block's diode (four units) and its sinks for por (one), pgood (two) and the copy of por (one)
vref_host vref_host 0 {vref}
rref vref_host vref 10k
vhost host 0 1.2
ibias host ibias {ibias}
XMD1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMD4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMS1 ib_por ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMS2 ib_pg ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMS4 ib_ref ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMS3 ib_pg ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* the level: a copy of por armed by its own rdy, with its own sink unit
xporref vpump 0 en_h ib_ref rdyr rdyr rdybr por
crdyr rdyr 0 10f

* the cells, wired as in the top
xpor vpump 0 en_h ib_por pgq rdy rdyb por
xdivider vout 0 fb pg pgl divider
xpgood vpump 0 vref pg rdy ib_pg cmp pgl pgood
xlshck vin vpump 0 ck enb pgq ckh lshck
.include ../build/ctrl/ctrl.spice
xctrl vpump 0 ckh rdy cmp pgq ctrl
xoutbuf vout vpump 0 pgq rdy enb pgood outbuf
cpgood pgood 0 0.5p

* PGOOD as a receiver on VOUT reads it; the copy's rdy against half of VPUMP
bgood good 0 v = v(pgood) - v(vout) / 2
brdy rdy_d 0 v = v(rdyr) - v(vpump) / 2

* the setting that held the controller's 1 to 5 fC nodes in every run tried (ctrl_hold)
.include ../spice/solver.spice
.options reltol=1e-4 trtol=1
.tran 5n {t_i}
.save v(vpump) v(good) v(rdy_d) v(t_cn) v(t_en) v(t_hn)

.control
set num_threads=1
run
let t_c = v(t_cn)[0]
let t_e = v(t_en)[0]
let t_h = v(t_hn)[0]
* the level: the copy's rdy falls in the slow window; PGOOD must be high before each fast fall
meas tran lev find v(vpump) when v(rdy_d)=0 fall=1 from=40u to=$&t_c
meas tran good45 find v(good) at=$&t_e
meas tran good25 find v(good) at=$&t_h
if good45 < 0.1 | good25 < 0.1
  echo "Error: PGOOD was not high before a fast fall"
  quit
end
meas tran v45 find v(vpump) when v(good)=0 fall=1 from=$&t_e
meas tran v25 find v(vpump) when v(good)=0 fall=1 from=$&t_h
let m45 = (v45 - (lev - 0.05)) * 1e3
let m25 = (v25 - (lev - 0.05)) * 1e3
echo "level_v = $&lev"
echo "margin_mv = $&m45"
echo "margin_mv = $&m25"
echo "pgood_fall_v = $&v45"
echo "pgood_fall_v = $&v25"
.endc
.end
