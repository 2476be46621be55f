* sieboost wake-up, whole circuit
* EN rises at 5 us with VIN fed from the rectifier model; settled window 80 to 105 us; EN falls at 110 us, run ends at 120 us
* prints t_pgood_us (us), vout_v (V, min and max over the window), eff_pct (%), vin_min_v (V), vpump_min_v (V); the post script prints pgood_edges, pgood_glitches (edges), vout_pgood_v (V, min and max while PGOOD is high) and pgood_fill_edges (ckh edges from cmp and rdy high to PGOOD)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_off=110u t_stop=120u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p
vpin vin vin_pin 0

* host: EN from the harvester rail, VREF and IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1 {t_off} 1 {t_off+20n} 0)
ren en_host en 10k
vref_host vref_host 0 {vref}
rref vref_host vref 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

.include ../spice/sieboost.spice
xdut vin_pin 0 vout en vref ibias pgood sieboost

* load: 50 pF, 1 MOhm and a sink that falls to zero at 0 V
cload vout 0 50p
vload vout vout_l 0
rload vout_l 0 1meg
bsink vout_l 0 i = ({iload - 1u}) * (1 - exp(-max(v(vout_l), 0) / 0.05))
cpgood pgood 0 0.5p

.include ../spice/solver.spice
.tran 5n {t_stop}
.save v(vin) v(vin_pin) i(vpin) v(vout) i(vload) v(pgood) v(en) v(xdut.vpump) v(xdut.ck) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run

* EN to PGOOD; no PGOOD edge fails the run
meas tran t_pgood when v(pgood)=0.5 rise=1
let t_pgood_us = (t_pgood - 5u) / 1u
echo "t_pgood_us = $&t_pgood_us"

* settled window, 80 to 105 us
meas tran vout_lo min v(vout) from=80u to=105u
meas tran vout_hi max v(vout) from=80u to=105u
echo "vout_v = $&vout_lo"
echo "vout_v = $&vout_hi"

* efficiency over exactly 20 periods of the run's own clock from 80 us
let cycle_from = -1
let cycle_to = -1
meas tran cycle_from when v(xdut.ck)=0.25 rise=1 td=80u
meas tran cycle_to when v(xdut.ck)=0.25 rise=21 td=80u
let eff_cycles_us = (cycle_to - cycle_from) / 1u
echo "eff_window_us = $&eff_cycles_us"
let pin_w = v(vin_pin) * i(vpin)
let pout_w = v(vout) * i(vload)
meas tran pin avg pin_w from=$&cycle_from to=$&cycle_to
meas tran pout avg pout_w from=$&cycle_from to=$&cycle_to
let eff_pct = 100 * pout / pin
echo "eff_pct = $&eff_pct"
meas tran ivin avg i(vpin) from=80u to=105u
let ivin_ua = ivin / 1u
echo "ivin_ua = $&ivin_ua"

* settling shown by the VPUMP drift across the window
meas tran vpump_early avg v(xdut.vpump) from=80u to=92.5u
meas tran vpump_late avg v(xdut.vpump) from=92.5u to=105u
let vpump_drift_mv = 1000 * (vpump_late - vpump_early)
echo "vpump_drift_mv = $&vpump_drift_mv"
meas tran vpump_low min v(xdut.vpump) from=80u to=105u
echo "vpump_min_v = $&vpump_low"

* VIN pin sag during the start-up inrush
meas tran vin_lo min v(vin_pin) from=5u to=110u
echo "vin_min_v = $&vin_lo"

wrdata wake_wave.txt v(en) v(pgood) v(vout) v(vin_pin) v(xdut.vpump) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)
.endc
.end
