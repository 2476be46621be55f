* sieboost pump backward charge under load
* bias, oscillator, two-phase buffer, booster and pump with the reservoir; EN high from 1 us, 3.3 uA drawn from VPUMP from 15 us
* prints reverse_pct (% of the load charge flowing back through the pump's four switches) over 9 whole clock periods from the
* first ck rise after 30 us, and its PMOS and NMOS shares reverse_p_pct, reverse_n_pct
* each switch is read from a replica in this deck whose terminals copy the nets f1, f2, VIN and VPUMP, which extraction keeps,
* so the same measure reads the schematic and the extracted pump; the replicas' sizes are the schematic's (a test checks them).
* A sense at the pump's ports cannot serve: the reservoir sits inside the pump cell, so its VPUMP port carries only the load

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param t_en=1u t_load=15u t_stop=42u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p

* host: EN from the harvester rail, IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1)
ren en_host en 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

.include ../spice/front.spice
xfront vin 0 en ibias vpump en_i enb ib_ldo ib_pg ib_por front

* VPUMP load: the LDO, divider and pgood quiescent current with 2 uA out
vsense vpump vload 0
iload vload 0 pwl(0 0 {t_load} 0 {t_load+1u} 3.3u)

* probe: copies of the pump's nets, which draw no current from them
ecp_f1 cp_f1 0 xfront.xpump.f1 0 1
ecp_f2 cp_f2 0 xfront.xpump.f2 0 1
ecp_vin cp_vin 0 vin 0 1
ecp_vp cp_vp 0 vpump 0 1

* replicas of MP1, MP2 (f to VPUMP) and MN1, MN2 (VIN to f); their drain currents [id] are the switches'
xrp1 cp_f1 cp_f2 cp_vp cp_vp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xrp2 cp_f2 cp_f1 cp_vp cp_vp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xrn1 cp_f1 cp_f2 cp_vin 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xrn2 cp_f2 cp_f1 cp_vin 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* the NMOS pulses at the c1, c2 crossings need the tighter tolerance: at 1e-3 the figure moved from 1.8 to 3.9 %
* as probes were added, at 1e-4 it reads 2.42 % and at 1e-5 2.41 % (tt, schematic)
.options reltol=1e-4
.tran 5n {t_stop}
.save v(vpump) v(vin) v(xfront.ck) v(xfront.xpump.f1) v(xfront.xpump.f2) v(xfront.c1) v(xfront.c2) v(xfront.xboost.r2)
.save i(vsense) v(cp_f1) v(cp_f2) v(cp_vin) v(cp_vp)
.save @m.xrp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xrn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrn2.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
run

* preset every figure, so that a failed meas leaves its marker behind
let c1_pp = -1e9
let c2_pp = -1e9
let vpump_v = -1e9
let t_from = -1e9
let t_to = -1e9
let q_load = -1e9
let q_back_p1 = -1e9
let q_back_p2 = -1e9
let q_back_n1 = -1e9
let q_back_n2 = -1e9

* window: 9 whole periods of the run's own clock
meas tran t_from when v(xfront.ck)=0.25 rise=1 td=30u
meas tran t_to when v(xfront.ck)=0.25 rise=10 td=30u
if (t_from lt -1e8) + (t_to lt -1e8) gt 0
  echo "pump_reverse: no clock in the window"
  quit 1
end

meas tran c1_pp pp v(xfront.c1) from=$&t_from to=$&t_to
meas tran c2_pp pp v(xfront.c2) from=$&t_from to=$&t_to
meas tran vpump_v avg v(vpump) from=$&t_from to=$&t_to
meas tran q_load integ i(vsense) from=$&t_from to=$&t_to

* backward charge: [id] is a magnitude, so the direction comes from the flying node against VPUMP and VIN
let back_p1 = abs(@m.xrp1.msky130_fd_pr__pfet_01v8_lvt[id]) * (v(cp_f1) lt v(cp_vp))
let back_p2 = abs(@m.xrp2.msky130_fd_pr__pfet_01v8_lvt[id]) * (v(cp_f2) lt v(cp_vp))
let back_n1 = abs(@m.xrn1.msky130_fd_pr__nfet_01v8_lvt[id]) * (v(cp_f1) gt v(cp_vin))
let back_n2 = abs(@m.xrn2.msky130_fd_pr__nfet_01v8_lvt[id]) * (v(cp_f2) gt v(cp_vin))
meas tran q_back_p1 integ back_p1 from=$&t_from to=$&t_to
meas tran q_back_p2 integ back_p2 from=$&t_from to=$&t_to
meas tran q_back_n1 integ back_n1 from=$&t_from to=$&t_to
meas tran q_back_n2 integ back_n2 from=$&t_from to=$&t_to

* stop with an error when any figure kept its marker
let marks = (c1_pp lt -1e8) + (c2_pp lt -1e8) + (vpump_v lt -1e8) + (q_load lt -1e8)
let marks = marks + (q_back_p1 lt -1e8) + (q_back_p2 lt -1e8) + (q_back_n1 lt -1e8) + (q_back_n2 lt -1e8)
if marks gt 0
  echo "pump_reverse: a measurement failed"
  quit 1
end
if q_load le 0
  echo "pump_reverse: no load charge in the window"
  quit 1
end

let reverse_pct = 100 * (q_back_p1 + q_back_p2 + q_back_n1 + q_back_n2) / q_load
let reverse_p_pct = 100 * (q_back_p1 + q_back_p2) / q_load
let reverse_n_pct = 100 * (q_back_n1 + q_back_n2) / q_load
let window_us = (t_to - t_from) / 1u
echo "window_us = $&window_us"
echo "reverse_p_pct = $&reverse_p_pct"
echo "reverse_n_pct = $&reverse_n_pct"
echo "reverse_pct = $&reverse_pct"
.endc
.end
