* sieboost re-enable with VOUT part-discharged
* EN high at 5 us, low at 60 us for 10 us (VOUT falls to about 0.3 V at 2 uA), high again until 120 us
* prints vout_first_pgood_v (V, VOUT at the first PGOOD rise of each enable, twice), vpump_min_v (V, after the re-enable), t_repgood_us (us, EN to PGOOD after the re-enable)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=5u t_off=60u t_on=70u t_stop=120u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p
vpin vin vin_pin 0

* host: EN from the harvester rail, VREF and IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 {t_en} 0 {t_en+20n} 1 {t_off} 1 {t_off+20n} 0 {t_on} 0 {t_on+20n} 1)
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

.tran 5n {t_stop}
.save v(vout) v(pgood) v(en) v(xdut.vpump)

.control
set num_threads=1
run

* VOUT at each enable's first PGOOD rise; a missing rise fails the run
meas tran vout_first find v(vout) when v(pgood)=0.5 rise=1
meas tran vout_second find v(vout) when v(pgood)=0.5 rise=1 td=70u
echo "vout_first_pgood_v = $&vout_first"
echo "vout_first_pgood_v = $&vout_second"
meas tran t_second when v(pgood)=0.5 rise=1 td=70u
let t_repgood_us = (t_second - 70u) / 1u
echo "t_repgood_us = $&t_repgood_us"
meas tran vout_low min v(vout) from=60u to=75u
echo "vout_reenable_v = $&vout_low"
meas tran vpump_low min v(xdut.vpump) from=70u to=120u
echo "vpump_min_v = $&vpump_low"
.endc
.end
