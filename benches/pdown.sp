* sieboost power-down supply current, whole circuit
* EN held low by the host, IBIAS and VREF kept on; VIN fed from the rectifier model; leakage averaged 40 to 60 us
* prints ivin_na (nA, mean VIN pin current)

.param vdd=0.60 vref=0.5 ibias=100n iload=2u
.param t_stop=60u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p
vpin vin vin_pin 0

* host: EN low, VREF and IBIAS still driven
ven_host en_host 0 0
ren en_host en 10k
vref_host vref_host 0 {vref}
rref vref_host vref 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

.include ../spice/sieboost.spice
xdut vin_pin 0 vout en vref ibias pgood sieboost

* load
cload vout 0 50p
vload vout vout_l 0
rload vout_l 0 1meg
bsink vout_l 0 i = ({iload - 1u}) * (1 - exp(-max(v(vout_l), 0) / 0.05))
cpgood pgood 0 0.5p

.include ../spice/solver.spice
.tran 20n {t_stop}
.save v(vin_pin) i(vpin) v(vout) v(xdut.vpump)

.control
set num_threads=1
* ctrl runs as logic: keep trtol at its default (spice/ctrl_cosim.spice)
set xtrtol=7
run

* leakage after settling, 40 to 60 us
meas tran ivin avg i(vpin) from=40u to=60u
let ivin_na = ivin / 1n
echo "ivin_na = $&ivin_na"
meas tran vout_hi max v(vout) from=40u to=60u
echo "vout_max_v = $&vout_hi"
meas tran vpump_mean avg v(xdut.vpump) from=40u to=60u
echo "vpump_mean_v = $&vpump_mean"
.endc
.end
