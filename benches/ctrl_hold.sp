* sieboost controller fills: clock chain, pump, clock shifter and the routed ctrl, sixteen releases of cmp
* EN rises at 1 us; the pump makes VPUMP with its own ripple (3.3 uA drawn); rdy and cmp rise at 16 us; cmp then falls for 0.3 us before each of 15 more releases, 6.3 us apart, so the releases walk through the clock's phase; gear with reltol 1e-4 and trtol 1
* prints edges_to_pg (rising ckh edges from each release to pg, one value a release), chain_falls (falls of ctrl's stages while cmp and rdy are high), releases, vpump_v (V, mean), points

.param vdd=0.575 vref=0.5 ibias=100n iload=2u
.param t_en=1u t_rel=16u period=6.3u t_low=0.3u t_stop={16u + 15 * 6.3u + 6.6u}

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

* clock shifter and controller, pg stopping the clock as in the top
xlshck vin vpump 0 ck enb pg ckh lshck
.include ../build/ctrl/ctrl.spice
xctrl vpump 0 ckh rdy cmp pg ctrl
cwire ckh 0 5f
cpg pg 0 5f

* rdy and cmp come from VPUMP-domain gates in the top: here they follow VPUMP behind 10 kOhm, 20 ns edges
vrdy_wave rdy_wave 0 pwl(0 0 {t_rel} 0 {t_rel+20n} 1)
vcmp_wave cmp_wave 0 pulse(1 0 {t_rel+period-t_low} 20n 20n {t_low-20n} {period})
brdy rdy_src 0 v = v(vpump) * v(rdy_wave)
rrdy rdy_src rdy 10k
crdy rdy 0 5f
bcmp cmp_src 0 v = v(vpump) * v(rdy_wave) * v(cmp_wave)
rcmp cmp_src cmp 10k
ccmp cmp 0 5f

* the setting that held the controller's 1 to 5 fC nodes in every run tried
.include ../spice/solver.spice
.options reltol=1e-4 trtol=1
.tran 5n {t_stop}
.save v(vpump) v(ckh) v(pg) v(cmp) v(rdy) v(xctrl.chain_0_) v(xctrl.chain_1_) v(xctrl.chain_2_)

.control
set num_threads=1
run
let failed = 0
let vmid = 0.5 * mean(v(vpump))
let v10 = 0.1 * mean(v(vpump))

* each release to pg: rising ckh edges counted from their 10 % point, since a fast flop's pg can
* cross mid-supply before its own clock does
let release = 1
let releases = 0
while release <= 16
  let t_release = -1
  let t_pg = -1
  meas tran t_release when v(cmp)=$&vmid rise=$&release
  meas tran t_pg when v(pg)=$&vmid rise=$&release
  if t_pg < t_release
    let failed = 1
  end
  let edges = 0
  let edge = 1
  while edge <= 8
    let t_edge = -1
    meas tran t_edge when v(ckh)=$&v10 rise=$&edge td=$&t_release
    if t_edge > 0
      if t_edge < t_pg
        let edges = edges + 1
      end
    end
    let edge = edge + 1
  end
  echo "edges_to_pg = $&edges"
  let releases = releases + 1
  let release = release + 1
end

* falls through mid-supply of any stage while cmp and rdy are both high, sample by sample
let count = length(time)
let released = (v(cmp) gt vmid) * (v(rdy) gt vmid)
let held = released[0, count - 2] * released[1, count - 1]
let chain_falls = 0
foreach stage xctrl.chain_0_ xctrl.chain_1_ xctrl.chain_2_ pg
  let high = v($stage) gt vmid
  let falls = (high[0, count - 2] - high[1, count - 1]) gt 0
  let chain_falls = chain_falls + floor(mean(falls * held) * (count - 1) + 0.5)
end

meas tran vpump_mean avg v(vpump) from=16u
if failed > 0
  echo "ctrl_hold: a release without a later pg rise; no figures"
else
  echo "chain_falls = $&chain_falls"
  echo "releases = $&releases"
  echo "vpump_v = $&vpump_mean"
  echo "points = $&count"
end
.endc
.end
