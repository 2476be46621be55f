* sieboost clock booster and pump under load
* bias, oscillator, two-phase buffer, booster and pump with the reservoir; EN high from 1 us, 3.3 uA drawn from VPUMP from 15 us
* prints c_swing_v (V, smaller peak-to-peak swing of c1, c2), r2_v (V, mean 2 VIN rail), vpump_v (V, mean), window 30 to 40 us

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
.save v(vpump) v(vin) v(xfront.c1) v(xfront.c2) v(xfront.xboost.r2) i(vsense)

.control
set num_threads=1
run

* preset every figure, so that a failed meas leaves its marker behind
let c1_pp = -1e9
let c2_pp = -1e9
let r2_v = -1e9
let vpump_v = -1e9
let q_load = -1e9

* settled window, 30 to 40 us, about ten clock cycles
meas tran c1_pp pp v(xfront.c1) from=30u to=40u
meas tran c2_pp pp v(xfront.c2) from=30u to=40u
meas tran r2_v avg v(xfront.xboost.r2) from=30u to=40u
meas tran vpump_v avg v(vpump) from=30u to=40u
meas tran q_load integ i(vsense) from=30u to=40u


* stop with an error when any figure kept its marker
let marks = (c1_pp lt -1e8) + (c2_pp lt -1e8) + (r2_v lt -1e8) + (vpump_v lt -1e8) + (q_load lt -1e8)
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
echo "c_swing_v = $&c_swing_v"
echo "r2_v = $&r2_v"
echo "vpump_v = $&vpump_v"
.endc
.end
