lshck parked bench
* the clock shifter stopped by pg, alone: its operating point with no hint, then 500 us with the ring's clock at its input and pg held high
* VIN from {vdd} through 1 kOhm, EN high (enb low), ck from a 1 MHz host clock with 20 ns edges behind 10 kOhm, pg and VPUMP at {vpump}
* prints park_s_v and park_ckh_v (V, operating point), stop_ckh_edges (edges over 500 us), stop_s_min_v (V), stop_ivpump_na (nA)

.param vdd=0.60 vpump=1.78 vref=0.5 ibias=100n iload=2u

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p

* host: EN high, so enb is low; the ring's clock stands in as a host clock of the ring's edges
venb enb 0 0
vck ck_src 0 pulse(0 {vdd} 0.5u 20n 20n 480n 1u)
rck ck_src ck 10k

* VPUMP and pg held high by the bench
vpump vpump 0 {vpump}
vlshck vpump vpump_lshck 0
rpg vpump pg 10k

* device under test, ckh loaded by ctrl's clock buffer and its wire
xlshck vin vpump_lshck 0 ck enb pg ckh lshck
xload ckh 0 0 vpump vpump ckl sky130_fd_sc_hd__clkbuf_1
cwire ckh 0 5f
.include ../build/ctrl/ctrl.spice

.control
set num_threads=1

* operating point with no hint, ck low
op
let park_s_v = v(xlshck.s)
let park_ckh_v = v(ckh)
echo "park_s_v = $&park_s_v"
echo "park_ckh_v = $&park_ckh_v"

* 500 us stopped, the clock running at the input
tran 20n 500u
let vmid = 0.5 * v(vpump)[0]
let count = length(time)
let high = v(ckh) gt vmid
let rises = (high[1, count - 1] - high[0, count - 2]) gt 0
let stop_ckh_edges = floor(mean(rises) * (count - 1) + 0.5)
meas tran s_min min v(xlshck.s)
meas tran ivstop avg i(vlshck) from=10u to=500u
let stop_ivpump_na = ivstop / 1n
echo "stop_ckh_edges = $&stop_ckh_edges"
echo "stop_s_min_v = $&s_min"
echo "stop_ivpump_na = $&stop_ivpump_na"
echo "points = $&count"
.endc
.end
