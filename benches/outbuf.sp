* sieboost outbuf: PGOOD held low from VOUT whatever VPUMP does, with the VPUMP domain's outputs low
* VOUT held at {vhold} through 1 kOhm; VPUMP from a source swept 0 to 1.8 V and back at 10 mV/us; cmp (pg) and rdy at 0 V, EN high (enb low); PGOOD loaded by 0.5 pF
* prints pgood_max_v (V, highest PGOOD over the sweep)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u vhold=1.0
.param t_top=180u t_stop=360u

vvout vout_src 0 {vhold}
rvout vout_src vout 1k
cvout vout 0 1p
vpump vpump 0 pwl(0 0 {t_top} 1.8 {t_stop} 0)
vcmp cmp 0 0
vrdy rdy 0 0
venb enb 0 0

xoutbuf vout vpump 0 cmp rdy enb pgood outbuf
cpgood pgood 0 0.5p

.tran 0.1u {t_stop}
.save v(vpump) v(pgood)

.control
set num_threads=1
run
meas tran pg_max max v(pgood)
echo "pgood_max_v = $&pg_max"
.endc
.end
