* sieboost no-load supply current, whole circuit
* EN high from 5 us, VOUT carries only its 50 pF; VIN fed from the rectifier model; window 80 to 115 us
* prints ivin_ua (uA, mean VIN pin current), vout_v (V, min and max over the window); the post script prints pgood_edges, pgood_edges_extra (edges), vout_pgood_v (V) and pgood_fill_edges (ckh edges from cmp and rdy high to PGOOD)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_stop=115u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p
vpin vin vin_pin 0

* host: EN from the harvester rail, VREF and IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1)
ren en_host en 10k
vref_host vref_host 0 {vref}
rref vref_host vref 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

.include ../spice/sieboost.spice
xdut vin_pin 0 vout en vref ibias pgood sieboost

* load removed: the 50 pF stays
cload vout 0 50p
cpgood pgood 0 0.5p

.include ../spice/solver.spice
.tran 5n {t_stop}
.save v(vin_pin) i(vpin) v(vout) v(pgood) v(en) v(xdut.vpump) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run

* settled window, 80 to 115 us: VIN current, and VOUT held steady without a load
meas tran ivin avg i(vpin) from=80u to=115u
let ivin_ua = ivin / 1u
echo "ivin_ua = $&ivin_ua"
meas tran vout_lo min v(vout) from=80u to=115u
meas tran vout_hi max v(vout) from=80u to=115u
echo "vout_v = $&vout_lo"
echo "vout_v = $&vout_hi"
meas tran vpump_mean avg v(xdut.vpump) from=80u to=115u
echo "vpump_mean_v = $&vpump_mean"

wrdata wake_wave.txt v(en) v(pgood) v(vout) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)
.endc
.end
