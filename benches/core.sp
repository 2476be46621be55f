* sieboost core: clock booster and pump under load
* booster and pump alone, driven at {fclk} by buffer-like sources (30 ohm plates, 1 kOhm pulses, 3 ns edges) from VIN; 3.3 uA drawn from VPUMP from 15 us
* parked as the buffer leaves them with EN low (b1, b2, na, nb at VIN) until {t_start}, then clocked as the buffer starts: b1 and na fall first
* prints vpump_v (V, mean over 30 to 45 us), vpump_min_v (V, minimum over the window), c_swing_v (V, smaller peak-to-peak swing of c1, c2), node_max_v (V, highest of f1, f2, VPUMP over the run), fly_min_v (V, lowest of f1, f2 over the run, start from the parked state included)

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param fclk=0.6e6 t_start=1u t_load=15u t_stop=45u
.param period={1/fclk} edge=3n gap=10n

* rectifier model
vrect rect 0 {vdd}
rrect rect vin 1k
cvin vin 0 200p

* two-phase buffer: b1, b2 complementary plates, na, nb pulses inside each half period, all 0 to VIN
vphase_b2 phase_b2 0 pulse(0 1 {t_start} {edge} {edge} {period/2 - edge} {period})
vphase_b1 phase_b1 0 pulse(1 0 {t_start} {edge} {edge} {period/2 - edge} {period})
vphase_nb phase_nb 0 pulse(0 1 {t_start + gap} {edge} {edge} {period/2 - 2*gap - 2*edge} {period})
vphase_na phase_na 0 pulse(0 1 {t_start + period/2 + gap} {edge} {edge} {period/2 - 2*gap - 2*edge} {period})

* parked: all four high until the first edge; nb stays high into its first pulse
vpark park 0 pwl(0 1 {t_start} 1 {t_start + edge} 0)
vpark_nb park_nb 0 pwl(0 1 {t_start + gap + edge} 1 {t_start + gap + 2*edge} 0)
bdrive_b1 drive_b1 0 v = v(vin) * max(v(phase_b1), v(park))
bdrive_b2 drive_b2 0 v = v(vin) * max(v(phase_b2), v(park))
bdrive_na drive_na 0 v = v(vin) * max(v(phase_na), v(park))
bdrive_nb drive_nb 0 v = v(vin) * max(v(phase_nb), v(park_nb))
rdrive_b1 drive_b1 b1 30
rdrive_b2 drive_b2 b2 30
rdrive_na drive_na na 1k
rdrive_nb drive_nb nb 1k

* booster and pump
xboost vin 0 b1 b2 na nb c1 c2 boost
xpump vin 0 c1 c2 vpump pump

* VPUMP load: the LDO, divider and pgood quiescent current with 2 uA out; it falls to zero at 0 V
vload_wave load_wave 0 pwl(0 0 {t_load} 0 {t_load + 1u} 1)
bload vpump 0 i = 3.3u * v(load_wave) * (1 - exp(-max(v(vpump), 0) / 0.05))

* parked, the VPUMP domain's leakage holds VPUMP near VSS (0.1 mV in the whole circuit with EN low)
bpark_load vpump 0 i = 100n * v(park) * (1 - exp(-max(v(vpump), 0) / 0.05))

.tran 5n {t_stop}
.save v(vpump) v(vin) v(c1) v(c2) v(xpump.f1) v(xpump.f2)

.control
set num_threads=1
run

* preset every figure, so that a failed meas leaves its marker behind
let vpump_mean = -1e9
let vpump_low = -1e9
let c1_pp = -1e9
let c2_pp = -1e9
let f1_max = -1e9
let f2_max = -1e9
let vpump_max = -1e9
let f1_min = -1e9
let f2_min = -1e9

* settled window, 30 to 45 us
meas tran vpump_mean avg v(vpump) from=30u to=45u
meas tran vpump_low min v(vpump) from=30u to=45u
meas tran c1_pp pp v(c1) from=30u to=45u
meas tran c2_pp pp v(c2) from=30u to=45u

* highest node of the run, open circuit included
meas tran f1_max max v(xpump.f1)
meas tran f2_max max v(xpump.f2)
meas tran vpump_max max v(vpump)

* lowest flying node over the run, from the parked state through the start
meas tran f1_min min v(xpump.f1)
meas tran f2_min min v(xpump.f2)

* stop with an error when any figure kept its marker
let marks = (vpump_mean lt -1e8) + (vpump_low lt -1e8) + (c1_pp lt -1e8) + (c2_pp lt -1e8)
let marks = marks + (f1_max lt -1e8) + (f2_max lt -1e8) + (vpump_max lt -1e8)
let marks = marks + (f1_min lt -1e8) + (f2_min lt -1e8)
if marks gt 0
  echo "core: a measurement failed"
  quit 1
end

let c_swing_v = c1_pp
if c2_pp lt c1_pp
  let c_swing_v = c2_pp
end
let node_max_v = f1_max
if f2_max gt node_max_v
  let node_max_v = f2_max
end
if vpump_max gt node_max_v
  let node_max_v = vpump_max
end
echo "vpump_v = $&vpump_mean"
echo "vpump_min_v = $&vpump_low"
echo "c_swing_v = $&c_swing_v"
let fly_min_v = f1_min
if f2_min lt fly_min_v
  let fly_min_v = f2_min
end
echo "node_max_v = $&node_max_v"
echo "fly_min_v = $&fly_min_v"
.endc
.end
