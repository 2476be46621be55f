* sieboost controller holding PGOOD: clock chain, pump, clock shifter and the routed ctrl
* EN rises at 1 us; the pump makes VPUMP with its own ripple (3.3 uA drawn); rdy and cmp rise at 20 us with 20 ns edges behind 10 kOhm and stay high; window 25 us to the end
* prints chain_falls (falls of any of ctrl's four stages in the window), pg_falls (falls of pg), vpump_v (V, mean over the window), points (time points of the run)

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=1u t_rel=20u t_stop=80u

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

* clock chain and pump, as in the top
xbias vin 0 en ibias en_i enb pbias ib_ldo ib_pg ib_por bias
xosc vin 0 en_i enb ibias pbias ck osc
xnov vin 0 enb ck b1 b2 na nb nov
xboost vin 0 b1 b2 na nb c1 c2 boost
xpump vin 0 c1 c2 vpump pump

* VPUMP load: the bias sinks and the LDO, divider and pgood current with 2 uA out
vsinks vpump sinks 0
vldo sinks ib_ldo 0
vpg sinks ib_pg 0
vpor sinks ib_por 0
bload vpump 0 i = 3.3u * (1 - exp(-max(v(vpump), 0) / 0.05))

* clock shifter and controller; rdy and cmp come from VPUMP-domain gates in the top
xlshck vin vpump 0 ck enb ckh lshck
.include ../build/ctrl/ctrl.spice
xctrl vpump 0 ckh rdy cmp pg ctrl
cwire ckh 0 5f
brdy rdy_src 0 v = v(vpump) * min(max((time - {t_rel}) / 20n, 0), 1)
rrdy rdy_src rdy 10k
crdy rdy 0 5f
rcmp rdy cmp 10k
ccmp cmp 0 5f

.include ../spice/solver.spice
.tran 5n {t_stop}
.save v(vpump) v(ckh) v(pg) v(xctrl.chain_0_) v(xctrl.chain_1_) v(xctrl.chain_2_)

.control
set num_threads=1
run

* falls through mid-supply after the window opens, counted sample by sample
let vmid = 0.5 * mean(v(vpump))
let count = length(time)
let late = time[1, count - 1] gt 25u
let chain_falls = 0
foreach stage xctrl.chain_0_ xctrl.chain_1_ xctrl.chain_2_ pg
  let high = v($stage) gt vmid
  let falls = (high[0, count - 2] - high[1, count - 1]) gt 0
  let chain_falls = chain_falls + floor(mean(falls * late) * (count - 1) + 0.5)
end
let high = v(pg) gt vmid
let falls = (high[0, count - 2] - high[1, count - 1]) gt 0
let pg_falls = floor(mean(falls * late) * (count - 1) + 0.5)

* pg must be high at the end: a controller that never rose holds nothing
let pg_end = v(pg)[count - 1]
if pg_end lt vmid
  echo "ctrl_hold: pg is low at the end of the run"
  quit 1
end

meas tran vpump_mean avg v(vpump) from=25u to=80u
echo "chain_falls = $&chain_falls"
echo "pg_falls = $&pg_falls"
echo "vpump_v = $&vpump_mean"
echo "points = $&count"
.endc
.end
