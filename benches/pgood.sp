pgood thresholds and falling supply
* measures the VOUT levels at which the comparator output rises and falls, then where it falls, and whether it rises again, as VPUMP and VOUT fade together
* VPUMP from 2.7 vdd (the pump near its open circuit) through 50 kOhm and 30 pF, ib_pg {ibias}/2 through an LVT mirror, VOUT ramped 0.8-1.0-0.8 V over 2 x 600 us; then twice VPUMP about 1.45 V falling at 25 and at 45 mV/us to 0.2 V with VOUT = min(1.0 V, VPUMP - 30 mV) through 1 kOhm
* prints vth_rise_v (V), vth_fall_v (V), hyst_mv (mV), vth_fade_v (V, once per fade: 25 then 45 mV/us), fade_rises (edges, both fades)

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6

* windows: slow ramps end at 1220 us; VPUMP about 1.45 V and VOUT 1.0 V from 1230 us; fades start at tf1, tf2
.param vreg=1.46 vlow=0.2
.param tf1=1260u te1='tf1 + (vreg - vlow) / 25e3' th1='te1 + 10u'
.param tf2='th1 + 50u' te2='tf2 + (vreg - vlow) / 45e3' th2='te2 + 10u'

* pump Thevenin source and reservoir; its open-circuit voltage drops to vreg after the slow ramps and fades twice
Vvoc voc 0 pwl(0 {2.7 * vdd} 1220u {2.7 * vdd} 1230u {vreg} {tf1} {vreg} {te1} {vlow} {th1} {vlow}
+ {th1 + 10u} {vreg} {tf2} {vreg} {te2} {vlow} {th2} {vlow})
Rout voc VPUMP 50k
XCres VPUMP 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

* host inputs
Vvref vref_host 0 {vref}
Rvref vref_host VREF 10k
Vhost host 0 1.0
Ibias host ibd {ibias / 2}

* bias block's LVT sink for ib_pg
XMbd ibd ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbm ib_pg ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ready held high
Rrdy VPUMP rdy 100k

* VOUT: the slow ramps, then 1.0 V; the LDO in dropout keeps it 30 mV under VPUMP, through 1 kOhm
Vramp ramp 0 pwl(0 0.8 10u 0.8 610u 1.0 620u 1.0 1220u 0.8 1230u 1.0)
Bdrop vsrc 0 V = min(V(ramp), V(VPUMP) - 0.03)
Rramp vsrc VOUT 1k

* cells
Xdiv VOUT 0 fb pg pgl divider
Xpg VPUMP 0 VREF pg rdy ib_pg cmp pgl pgood

* next stage: a NAND3 input of the output buffer and its wire
XMln nand_x cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
XMlp nand_y cmp VPUMP VPUMP sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cwcmp cmp 0 5f

* half of VPUMP for the crossings
Bhalf half 0 V = V(VPUMP) / 2

* window edges as nodes, for the control block
Vtf1 ntf1 0 {tf1}
Vth1 nth1 0 {th1}
Vtf2 ntf2 0 {tf2}
Vth2 nth2 0 {th2}

.tran 0.1u {th2}

.control
set num_threads=1
run
let tf1 = v(ntf1)[0]
let th1 = v(nth1)[0]
let tf2 = v(ntf2)[0]
let th2 = v(nth2)[0]

* slow ramps: VOUT at cmp's crossings of VPUMP/2
let rise_at = -1
let fall_at = -1
meas tran rise_at find v(VOUT) when v(cmp)=v(half) rise=1 from=0 to=1220u
meas tran fall_at find v(VOUT) when v(cmp)=v(half) fall=1 from=0 to=1220u
if rise_at < 0 | fall_at < 0
  echo "Error: the comparator output did not rise and fall over the slow ramps"
  quit 1
end
let vth_rise_v = rise_at
let vth_fall_v = fall_at
let hyst_mv = (vth_rise_v - vth_fall_v) * 1e3
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"

* each fade: the comparator high at its start, VOUT at its fall, then rises until the window ends (VPUMP at 0.2 V)
let above = v(cmp) > v(half)
let tt = time
let points = length(tt)
let fade_rises = 0
let w = 0
while w < 2
  if w = 0
    let ta = tf1
    let tb = th1
  else
    let ta = tf2
    let tb = th2
  end
  meas tran cmp_at find v(cmp) at=$&ta
  meas tran vpump_at find v(VPUMP) at=$&ta
  if cmp_at < vpump_at / 2
    echo "Error: the comparator output is low at the start of a fade"
    quit 1
  end
  let fall_t = -1
  let fade_at = -1
  meas tran fall_t when v(cmp)=v(half) fall=1 from=$&ta to=$&tb
  meas tran fade_at find v(VOUT) when v(cmp)=v(half) fall=1 from=$&ta to=$&tb
  if fall_t < 0 | fade_at < 0
    echo "Error: the comparator output did not fall in a fade"
    quit 1
  end
  let vth_fade_v = fade_at
  echo "vth_fade_v = $&vth_fade_v"
  let k = 1
  while k < points
    if tt[k] > fall_t & tt[k] <= tb
      if above[k-1] < 0.5 & above[k] > 0.5
        let fade_rises = fade_rises + 1
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
echo "fade_rises = $&fade_rises"
wrdata pgood_wave.txt v(VPUMP) v(VOUT) v(cmp) v(pg)
.endc

.end
