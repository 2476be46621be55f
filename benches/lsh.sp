* EN level shifter into the VPUMP domain
* EN toggles from VIN {vdd} through the bias block's buffer; VPUMP held at {vpump}; por is the load
* prints en_h_high_pct and en_h_low_pct (% of VPUMP, EN high and EN low), rdy_high_pct (%, por output with EN high)

.param vdd=0.50 vref=0.5 ibias=100n iload=2u vpump=1.78

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p

* host: EN pulse from the harvester rail, IBIAS from a host rail
ben_host en_host 0 v = v(vin) * v(en_wave)
ven_wave en_wave 0 pwl(0 0 2u 0 2.02u 1 12u 1 12.02u 0)
ren en_host en 10k
vhost host_rail 0 1.2
ibias host_rail ibias {ibias}

* VPUMP held by the bench
vpump vpump 0 {vpump}

* cells: bias makes en_i and enb, lsh shifts them, por loads en_h
xbias vin 0 en ibias en_i enb pbias ib_ldo ib_pg ib_por bias
xlsh vpump 0 en_i enb ibias en_h enb_h lsh
* por's brown-out level disarmed (pg at VSS), as before PGOOD has risen
xpor vpump 0 en_h ib_por 0 rdy rdyb por
vldo vpump ib_ldo 0
vpg vpump ib_pg 0

.tran 10n 20u

.control
set num_threads=1
run
meas tran en_h_on find v(en_h) at=11u
meas tran en_h_off find v(en_h) at=19u
meas tran rdy_on find v(rdy) at=11u
let en_h_high_pct = 100 * en_h_on / v(vpump)[0]
let en_h_low_pct = 100 * en_h_off / v(vpump)[0]
let rdy_high_pct = 100 * rdy_on / v(vpump)[0]
echo "en_h_high_pct = $&en_h_high_pct"
echo "en_h_low_pct = $&en_h_low_pct"
echo "rdy_high_pct = $&rdy_high_pct"
.endc
.end
