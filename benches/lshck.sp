lshck bench
* measures the ring's clock shifted into the VPUMP domain by lshck, clocking the synthesised ctrl
* VIN from {vdd} through 1 kOhm and 200 pF, EN rises at 1 us, IBIAS {ibias} from a 1.2 V host rail, VPUMP held at {vpump}, ctrl released at 12 us
* prints edge_ns (ns), duty_pct (%), ivpump_na (nA, ctrl included), edges_to_pg (edges); also ivpump_lshck_na (nA) and ck_duty_pct (%)

.param vdd=0.50 vpump=1.78 vref=0.5 ibias=100n iload=2u
.param t_en=1u t_rel=12u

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

* device under test, with its own ammeter on VPUMP
vlshck vpump vpump_lshck 0
xlshck vin vpump_lshck 0 ck enb ckh lshck

* load: ctrl's clock pins and the wire to them; rdy and cmp held low, then released
.include ../build/ctrl/ctrl.spice
xctrl vpump 0 ckh rdy cmp pg ctrl
cwire ckh 0 5f
* rdy and cmp come from VPUMP-domain gates in the top: here from sources behind 10 kOhm, 20 ns edges
vrdy rdy_src 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vpump})
rrdy rdy_src rdy 10k
vcmp cmp_src 0 pwl(0 0 {t_rel} 0 {t_rel+20n} {vpump})
rcmp cmp_src cmp 10k

.include ../spice/solver.spice
* a tighter reltol and trtol for the VPUMP current, which is averaged over only five cycles
.options trtol=1 reltol=1e-4
.tran 1n 32u
.save v(vin) v(ck) v(ckh) v(pg) v(rdy) v(vpump) i(vpump) i(vlshck)

.control
set num_threads=1
run
let failed = 0
let vmid = 0.5 * v(vpump)[0]
let v10 = 0.1 * v(vpump)[0]
let v90 = 0.9 * v(vpump)[0]
let ck_mid = 0.5 * v(vin)[length(v(vin)) - 1]

* release and pg; a missing pg fails the run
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

* count rising ckh edges from release to pg; an edge counts from its 10 % point, since a fast
* flop's pg can cross mid-supply before its own clock does
let edges_to_pg = 0
let edge = 1
while edge <= 8
  let t_edge = -1
  meas tran t_edge when v(ckh)=$&v10 rise=$&edge td=$&t_release
  if t_edge > 0
    if t_edge < t_pg
      let edges_to_pg = edges_to_pg + 1
    end
  end
  let edge = edge + 1
end

* five whole cycles from the first rising edge 100 ns after pg
let t_start = t_pg + 100n
let t_first = -1
let t_sixth = -1
meas tran t_first when v(ckh)=$&vmid rise=1 td=$&t_start
meas tran t_sixth when v(ckh)=$&vmid rise=6 td=$&t_start
if t_first <= t_start
  let failed = 1
end
if t_sixth <= t_first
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
  meas tran t_rise trig v(ckh) val=$&v10 rise=$&cycle td=$&t_start targ v(ckh) val=$&v90 rise=$&cycle td=$&t_start
  meas tran t_fall trig v(ckh) val=$&v90 fall=$&cycle td=$&t_first targ v(ckh) val=$&v10 fall=$&cycle td=$&t_first
  meas tran t_up when v(ckh)=$&vmid rise=$&cycle td=$&t_start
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

* the ring's own duty over the same window, for comparison
let ck_first = -1
let ck_sixth = -1
meas tran ck_first when v(ck)=$&ck_mid rise=1 td=$&t_start
meas tran ck_sixth when v(ck)=$&ck_mid rise=6 td=$&t_start
let ck_high_s = 0
let cycle = 1
while cycle <= 5
  let ck_up = -1
  let ck_down = -1
  meas tran ck_up when v(ck)=$&ck_mid rise=$&cycle td=$&t_start
  meas tran ck_down when v(ck)=$&ck_mid fall=$&cycle td=$&ck_first
  if ck_down <= ck_up
    let failed = 1
  end
  let ck_high_s = ck_high_s + ck_down - ck_up
  let cycle = cycle + 1
end

* VPUMP current over the five cycles, ctrl included
let ivpump = 0
let ivlshck = 0
meas tran ivpump avg i(vpump) from=$&t_first to=$&t_sixth
meas tran ivlshck avg i(vlshck) from=$&t_first to=$&t_sixth

if failed > 0
  echo "lshck: an edge or pg is missing; no figures"
else
  let edge_ns = edge_s / 1n
  let duty_pct = 100 * high_s / (t_sixth - t_first)
  let ivpump_na = -ivpump / 1n
  let ivpump_lshck_na = ivlshck / 1n
  let ck_duty_pct = 100 * ck_high_s / (ck_sixth - ck_first)
  echo "edge_ns = $&edge_ns"
  echo "duty_pct = $&duty_pct"
  echo "ivpump_na = $&ivpump_na"
  echo "edges_to_pg = $&edges_to_pg"
  echo "ivpump_lshck_na = $&ivpump_lshck_na"
  echo "ck_duty_pct = $&ck_duty_pct"
end
.endc
.end
