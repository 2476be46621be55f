* sieboost brown-out: the field fades while regulated, whole circuit
* EN rises at 5 us with the rectifier at the corner's {vdd}; at 90 us its open-circuit voltage falls to
* {v_fade} in 1 us and stays there 40 us, then returns to {vdd} in 1 us; the run ends 110 us after the return
* writes brownout_wave.txt; the post script prints pgood_brownout_vout_v (V), recover_us (us),
* vout_pgood_v (V, lowest and highest while PGOOD is high after the return) and pgood_edges (edges after the fade starts)

.param vdd=0.575 v_fade=0.40 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_fade=90u t_back=131u t_stop=241u

* rectifier model: its open-circuit voltage fades and returns
vrect rect 0 pwl(0 {vdd} {t_fade} {vdd} {t_fade+1u} {v_fade} {t_back-1u} {v_fade} {t_back} {vdd})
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
.save v(rect) v(vout) v(pgood) v(xdut.vpump) v(xdut.cmp) v(xdut.rdy) v(xdut.ckh)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run
wrdata brownout_wave.txt v(rect) v(pgood) v(vout) v(xdut.vpump) v(xdut.cmp) v(xdut.rdy) v(xdut.ckh)
.endc
.end
