lshck bench
* the ring's clock shifted into the VPUMP domain by lshck, clocking the routed ctrl, in three windows: running with the clear held, the fill, and the stop while pg holds; then a clear and a second fill
* VIN from {vdd} through 1 kOhm and 200 pF, EN rises at 1 us, IBIAS {ibias} from a 1.2 V host rail, VPUMP held at {vpump}; rdy and cmp released at 14 us, cmp low from 28 to 29 us
* prints edge_ns (ns), duty_pct (%), ivpump_run_na (nA) while running; edges_to_pg (edges, both fills), edges_after_pg (edges) in the fill; ivpump_na (nA) in the stop; min_pulse_ns (ns) from the first fill to the end

.param vdd=0.50 vpump=1.78 vref=0.5 ibias=100n iload=2u
.param t_en=1u t_rel=14u t_clr=28u t_back=29u t_stop=36u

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

* VPUMP held by the bench; the bias block's VPUMP-side sinks get their own source
vpump vpump 0 {vpump}
vsinks sinks 0 {vpump}
vldo sinks ib_ldo 0
vpg sinks ib_pg 0
vpor sinks ib_por 0

* clock chain as in the top: bias, osc, and nov on ck
xbias vin 0 en ibias en_i enb pbias ib_ldo ib_pg ib_por bias
xosc vin 0 en_i enb ibias pbias ck osc
xnov vin 0 enb ck b1 b2 na nb nov

* device under test, with its own ammeter on VPUMP; pg from ctrl stops the clock
vlshck vpump vpump_lshck 0
xlshck vin vpump_lshck 0 ck enb pg ckh lshck

* load: ctrl's clock pins and the wire to them; rdy and cmp come from VPUMP-domain gates in the
* top, here from sources behind 10 kOhm with 20 ns edges
.include ../build/ctrl/ctrl.spice
xctrl vpump 0 ckh rdy cmp pg ctrl
cwire ckh 0 5f
cpg pg 0 5f
vrdy rdy_src 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vpump})
rrdy rdy_src rdy 10k
vcmp cmp_src 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vpump} {t_clr} {vpump} {t_clr+20n} 0 {t_back} 0 {t_back+20n} {vpump})
rcmp cmp_src cmp 10k

.include ../spice/solver.spice
* a tighter reltol and trtol: the running current is averaged over five cycles, and the
* controller's flip-flops hold their state under this setting (ctrl_hold)
.options trtol=1 reltol=1e-4
.tran 1n {t_stop}
.save v(vin) v(ck) v(ckh) v(pg) v(rdy) v(cmp) v(vpump) i(vpump) i(vlshck)

.control
set num_threads=1
run
let failed = 0
let vmid = 0.5 * v(vpump)[0]
let v10 = 0.1 * v(vpump)[0]
let v90 = 0.9 * v(vpump)[0]
let ck_mid = 0.5 * v(vin)[length(v(vin)) - 1]

* window 1, running with the clear held: five whole cycles from the first rising edge after 6 us
let t_first = -1
let t_sixth = -1
meas tran t_first when v(ckh)=$&vmid rise=1 td=6u
meas tran t_sixth when v(ckh)=$&vmid rise=6 td=6u
if t_first <= 6u
  let failed = 1
end
if t_sixth <= t_first
  let failed = 1
end
if t_sixth >= 14u
  let failed = 1
end

* slowest 10-90 % edge and the high time over those cycles
let edge_s = 0
let high_s = 0
let cycle = 1
while cycle <= 5
  let t_rise = -1
  let t_fall = -1
  let t_up = -1
  let t_down = -1
  meas tran t_rise trig v(ckh) val=$&v10 rise=$&cycle td=6u targ v(ckh) val=$&v90 rise=$&cycle td=6u
  meas tran t_fall trig v(ckh) val=$&v90 fall=$&cycle td=$&t_first targ v(ckh) val=$&v10 fall=$&cycle td=$&t_first
  meas tran t_up when v(ckh)=$&vmid rise=$&cycle td=6u
  meas tran t_down when v(ckh)=$&vmid fall=$&cycle td=$&t_first
  if t_rise <= 0
    let failed = 1
  end
  if t_fall <= 0
    let failed = 1
  end
  if t_down <= t_up
    let failed = 1
  end
  let edge_s = max(edge_s, max(t_rise, t_fall))
  let high_s = high_s + t_down - t_up
  let cycle = cycle + 1
end
let ivrun = 0
meas tran ivrun avg i(vlshck) from=$&t_first to=$&t_sixth

* the ring's own duty over the same cycles, for comparison
let ck_high_s = 0
let ck_first = -1
let ck_sixth = -1
meas tran ck_first when v(ck)=$&ck_mid rise=1 td=$&t_first
meas tran ck_sixth when v(ck)=$&ck_mid rise=6 td=$&t_first
let cycle = 1
while cycle <= 5
  let ck_up = -1
  let ck_down = -1
  meas tran ck_up when v(ck)=$&ck_mid rise=$&cycle td=$&t_first
  meas tran ck_down when v(ck)=$&ck_mid fall=$&cycle td=$&ck_first
  if ck_down <= ck_up
    let failed = 1
  end
  let ck_high_s = ck_high_s + ck_down - ck_up
  let cycle = cycle + 1
end

* window 2, the fill: rising edges from the release to pg, counted from their 10 % point, since
* a fast flop's pg can cross mid-supply before its own clock does; then none until the clear
let t_release = -1
let t_pg = -1
meas tran t_release when v(rdy)=$&vmid rise=1
meas tran t_pg when v(pg)=$&vmid rise=1
if t_release < 0
  let failed = 1
end
if t_pg < t_release
  let failed = 1
end
let t_clear = -1
meas tran t_clear when v(cmp)=$&vmid fall=1
if t_clear < t_pg
  let failed = 1
end
let edges_to_pg = 0
let edges_after_pg = 0
let edge = 1
while edge <= 40
  let t_edge = -1
  meas tran t_edge when v(ckh)=$&v10 rise=$&edge td=$&t_release
  if t_edge > 0
    if t_edge < t_pg
      let edges_to_pg = edges_to_pg + 1
    end
    if t_edge > t_pg
      if t_edge < t_clear
        let edges_after_pg = edges_after_pg + 1
      end
    end
  end
  let edge = edge + 1
end

* window 3, the stop: VPUMP current of shifter and ctrl from 2 us after pg to the clear
let t_hold = t_pg + 2u
if t_clear < t_hold + 2u
  let failed = 1
end
let ivstop = 0
let ivstop_lshck = 0
meas tran ivstop avg i(vpump) from=$&t_hold to=$&t_clear
meas tran ivstop_lshck avg i(vlshck) from=$&t_hold to=$&t_clear

* the clear and the second fill: rising edges from cmp's return to pg's second rise
let t_back = -1
let t_pg2 = -1
meas tran t_back when v(cmp)=$&vmid rise=2
meas tran t_pg2 when v(pg)=$&vmid rise=2
if t_pg2 < t_back
  let failed = 1
end
let refill_edges = 0
let edge = 1
while edge <= 12
  let t_edge = -1
  meas tran t_edge when v(ckh)=$&v10 rise=$&edge td=$&t_back
  if t_edge > 0
    if t_edge < t_pg2
      let refill_edges = refill_edges + 1
    end
  end
  let edge = edge + 1
end

* shortest ckh pulse, high or low, from the first fill to the end: a runt at pg's rise or at the
* clear would show here; samples after mid-supply crossings, counted on the run's own time points
let count = length(time)
let from_fill = time gt t_release
let high = v(ckh) gt vmid
let change = abs(high[1, count - 1] - high[0, count - 2]) * from_fill[1, count - 1]
let t_change = time[1, count - 1]
let min_pulse = 1
let t_last = -1
let index = 0
while index < count - 1
  if change[index] > 0
    if t_last > 0
      let min_pulse = min(min_pulse, t_change[index] - t_last)
    end
    let t_last = t_change[index]
  end
  let index = index + 1
end
if t_last < 0
  let failed = 1
end

if failed > 0
  echo "lshck: an edge, pg or the clear is missing; no figures"
else
  let edge_ns = edge_s / 1n
  let duty_pct = 100 * high_s / (t_sixth - t_first)
  let ivpump_run_na = ivrun / 1n
  let ivpump_na = -ivstop / 1n
  let ivpump_lshck_na = ivstop_lshck / 1n
  let ck_duty_pct = 100 * ck_high_s / (ck_sixth - ck_first)
  let min_pulse_ns = min_pulse / 1n
  echo "edge_ns = $&edge_ns"
  echo "duty_pct = $&duty_pct"
  echo "ivpump_run_na = $&ivpump_run_na"
  echo "edges_to_pg = $&edges_to_pg"
  echo "edges_to_pg = $&refill_edges"
  echo "edges_after_pg = $&edges_after_pg"
  echo "ivpump_na = $&ivpump_na"
  echo "ivpump_lshck_na = $&ivpump_lshck_na"
  echo "min_pulse_ns = $&min_pulse_ns"
  echo "ck_duty_pct = $&ck_duty_pct"
end
.endc
.end
