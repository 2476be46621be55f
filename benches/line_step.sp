* sieboost line step: the rectifier's open-circuit voltage steps within its range, whole circuit
* EN rises at 5 us with the rectifier at {v_lo} (not the corner's vdd); at 80 us it ramps to {v_hi} in 1 us, at 110 us back; ends at 140 us
* prints vout_min_v and vout_max_v (V, 75 to 140 us), vpump_min_v and vpump_max_v (V, same window); writes line_wave.txt

.param vdd=0.575 v_lo=0.55 v_hi=0.60 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_up=80u t_down=110u t_stop=140u

* rectifier model: its open-circuit voltage steps up and back
vrect rect 0 pwl(0 {v_lo} {t_up} {v_lo} {t_up+1u} {v_hi} {t_down} {v_hi} {t_down+1u} {v_lo})
rrect rect vin 1k
cvin vin 0 200p

* host: EN from the harvester rail, VREF and IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1)
ren en_host en 10k
vref_host vref_host 0 {vref}
rref vref_host vref 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

.include ../spice/sieboost.spice
xdut vin 0 vout en vref ibias pgood sieboost

* load: 50 pF, 1 MOhm and a sink that falls to zero at 0 V
cload vout 0 50p
rload vout 0 1meg
bsink vout 0 i = ({iload - 1u}) * (1 - exp(-max(v(vout), 0) / 0.05))
cpgood pgood 0 0.5p

.include ../spice/solver.spice
.tran 5n {t_stop}
.save v(rect) v(vin) v(vout) v(pgood) v(xdut.vpump)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run
* PGOOD must be up before the first step, else the window means nothing
meas tran t_pgood when v(pgood)=0.5 rise=1
if t_pgood > 75u
  echo "Error: PGOOD rose after 75 us, before the step window could start"
  quit
end
meas tran vout_lo min v(vout) from=75u to=140u
meas tran vout_hi max v(vout) from=75u to=140u
meas tran vpump_lo min v(xdut.vpump) from=75u to=140u
meas tran vpump_hi max v(xdut.vpump) from=75u to=140u
echo "vout_min_v = $&vout_lo"
echo "vout_max_v = $&vout_hi"
echo "vpump_min_v = $&vpump_lo"
echo "vpump_max_v = $&vpump_hi"
wrdata line_wave.txt v(rect) v(vin) v(xdut.vpump) v(vout) v(pgood)
.endc
.end
