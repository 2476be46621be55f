* pump open-circuit output
* bias, oscillator, two-phase buffer, booster and pump with the 30 pF reservoir only; EN high from 1 us
* prints vpump_max_v (V, highest VPUMP of the run) and vpump_end_v (V, mean over the last 5 us)

.param vdd=0.60 vref=0.5 ibias=100n iload=2u
.param t_en=1u t_stop=60u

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

* the mirror sinks of the VPUMP blocks are left open: the pump carries no load
.include ../spice/front.spice
xfront vin 0 en ibias vpump en_i enb ib_ldo ib_pg ib_por front

.tran 5n {t_stop}
.save v(vpump) v(vin)

.meas tran vpump_max_v max v(vpump)
.meas tran vpump_end_v avg v(vpump) from={t_stop - 5u} to={t_stop}
.end
