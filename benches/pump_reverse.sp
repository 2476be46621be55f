* sieboost pump backward charge under load
* bias, oscillator, two-phase buffer, booster and pump with the reservoir; EN high from 1 us, 3.3 uA drawn from VPUMP from 15 us
* prints reverse_pct (% of the load charge flowing back through the pump's four switches), window 30 to 40 us; reads the switches' drain currents by device name, so it needs the pump's schematic netlist

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param t_en=1u t_load=15u t_stop=40u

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

.tran 5n {t_stop}
.save v(vpump) v(vin) v(xfront.xpump.f1) v(xfront.xpump.f2) v(xfront.c1) v(xfront.c2) v(xfront.xboost.r2) i(vsense)
.save @m.xfront.xpump.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xfront.xpump.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xfront.xpump.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xfront.xpump.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
run

* preset every figure, so that a failed meas leaves its marker behind
let c1_pp = -1e9
let c2_pp = -1e9
let r2_v = -1e9
let vpump_v = -1e9
let q_load = -1e9
let q_rev_p1 = -1e9
let q_rev_p2 = -1e9
let q_rev_n1 = -1e9
let q_rev_n2 = -1e9

* settled window, 30 to 40 us, about ten clock cycles
meas tran c1_pp pp v(xfront.c1) from=30u to=40u
meas tran c2_pp pp v(xfront.c2) from=30u to=40u
meas tran r2_v avg v(xfront.xboost.r2) from=30u to=40u
meas tran vpump_v avg v(vpump) from=30u to=40u
meas tran q_load integ i(vsense) from=30u to=40u

* reverse charge: [id] is a magnitude, so the direction comes from the flying node against VPUMP and VIN
let ip1 = abs(@m.xfront.xpump.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let ip2 = abs(@m.xfront.xpump.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let in1 = abs(@m.xfront.xpump.xmn1.msky130_fd_pr__nfet_01v8_lvt[id])
let in2 = abs(@m.xfront.xpump.xmn2.msky130_fd_pr__nfet_01v8_lvt[id])
let rp1 = ip1 * (v(xfront.xpump.f1) lt v(vpump))
let rp2 = ip2 * (v(xfront.xpump.f2) lt v(vpump))
let rn1 = in1 * (v(xfront.xpump.f1) gt v(vin))
let rn2 = in2 * (v(xfront.xpump.f2) gt v(vin))
meas tran q_rev_p1 integ rp1 from=30u to=40u
meas tran q_rev_p2 integ rp2 from=30u to=40u
meas tran q_rev_n1 integ rn1 from=30u to=40u
meas tran q_rev_n2 integ rn2 from=30u to=40u

* stop with an error when any figure kept its marker
let marks = (c1_pp lt -1e8) + (c2_pp lt -1e8) + (r2_v lt -1e8) + (vpump_v lt -1e8) + (q_load lt -1e8)
let marks = marks + (q_rev_p1 lt -1e8) + (q_rev_p2 lt -1e8) + (q_rev_n1 lt -1e8) + (q_rev_n2 lt -1e8)
if marks gt 0
  echo "boost: a measurement failed"
  quit 1
end
if q_load le 0
  echo "boost: no load charge in the window"
  quit 1
end

let c_swing_v = c1_pp
if c2_pp lt c1_pp
  let c_swing_v = c2_pp
end
let reverse_pct = 100 * (q_rev_p1 + q_rev_p2 + q_rev_n1 + q_rev_n2) / q_load
echo "reverse_pct = $&reverse_pct"
.endc
.end
