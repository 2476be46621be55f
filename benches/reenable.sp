* sieboost re-enable after short and long EN-low pulses, whole circuit
* EN high at 5 us; once regulated, EN low for 0.5, 2, 5, 10 (VOUT near 0.3 V at 2 uA) and 20 us in turn, each followed by time to settle again
* prints vpump_min_v (V, after the first pulse) and vout_lowest_v (V, over the pulses); the post script prints vout_pgood_rise_v (V, every PGOOD rise), vout_min_pgood_v (V), enables_without_pgood (count), pgood_edges and pgood_edges_extra (edges), vout_pgood_v (V, lowest and highest while PGOOD is high), pgood_fill_edges (ckh edges from cmp and rdy high to PGOOD, every enable)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_stop=330u
.param p1=75u w1=0.5u p2=117u w2=2u p3=160u w3=5u p4=207u w4=10u p5=264u w5=20u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p

* host: EN from the harvester rail, VREF and IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1
+ {p1} 1 {p1+20n} 0 {p1+w1} 0 {p1+w1+20n} 1
+ {p2} 1 {p2+20n} 0 {p2+w2} 0 {p2+w2+20n} 1
+ {p3} 1 {p3+20n} 0 {p3+w3} 0 {p3+w3+20n} 1
+ {p4} 1 {p4+20n} 0 {p4+w4} 0 {p4+w4+20n} 1
+ {p5} 1 {p5+20n} 0 {p5+w5} 0 {p5+w5+20n} 1)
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
.save v(vout) v(pgood) v(en) v(xdut.vpump) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run

* VOUT and VPUMP over the pulses
meas tran vout_low min v(vout) from=75u to=330u
echo "vout_lowest_v = $&vout_low"
meas tran vpump_low min v(xdut.vpump) from=75u to=330u
echo "vpump_min_v = $&vpump_low"

wrdata wake_wave.txt v(en) v(pgood) v(vout) v(xdut.ckh) v(xdut.cmp) v(xdut.rdy)
.endc
.end
