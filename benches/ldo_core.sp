ldo loop and DC operating point
* measures the LDO loop gain, broken at the error amplifier's fb input (1 GH in series, 1 F from the AC source)
* VPUMP from a Thevenin source {voc} behind {rout} into the 30 pF MIM reservoir (as drawn in pump); divider cell; load {iload} (noload=1 leaves the divider only)
* prints pm_deg and ugf_khz at every unity crossing (deg, kHz), vout_v and vout_op_v (V, DC), iq_ua (uA, the amplifier's own VPUMP current), tail_vds_v (V)

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param voc=1.6 rout=50k noload=0

* pump Thevenin source and reservoir
Vvoc voc 0 {voc}
Rout voc VPUMP {rout}
XCres VPUMP 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

* host inputs
Vvref vref_host 0 {vref}
Rvref vref_host VREF 10k
Vhost host 0 1.0
Ibias host ibd {ibias}

* bias block's LVT sink for ib_ldo
XMbd ibd ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbm ib_ldo ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* enables: running
Vrdy rdy 0 {voc}
Vrdyb rdyb 0 0
Venb enb 0 0

* cells; Vpass senses the pass device's current
Xldo VPUMP 0 VREF fbg rdy rdyb enb ib_ldo vout_ldo ldo
Vpass vout_ldo VOUT 0
Xdiv VOUT 0 fb pg pgl divider

* loop break at the amplifier input
Lbreak fb fbg 1e9
Cbreak fbg ac_in 1
Vac ac_in 0 dc 0 ac 1

* load: 1 MOhm, a sink of iload - 1 uA that falls to zero at 0 V, 50 pF
Rload VOUT 0 {noload > 0.5 ? 1e15 : 1e6}
Bload VOUT 0 I = ({noload > 0.5 ? 0 : iload - 1u}) * tanh(max(V(VOUT), 0) / 0.05)
Cload VOUT 0 50p

* more Newton iterations; the bench script adds a .nodeset of every net of the LDO from the end of its start
* from rest (ldo_start.sp): with mismatch and a fixed hint on the loop's inner nodes, the solver settled on points
* with VOUT near 0.68 V that no start reaches
.options itl1=2000

.control
op
let vout_v = v(VOUT)
let iq_ua = (-i(Vvoc) - i(Vpass)) * 1e6
echo "vout_v = $&vout_v"
echo "vout_op_v = $&vout_v"
echo "iq_ua = $&iq_ua"
let tail_vds_v = v(Xldo.tail)
echo "tail_vds_v = $&tail_vds_v"

* v(fbg) is 1, so the loop gain is -v(fb): the margin is the phase of v(fb) at each unity crossing
* (a resonance can cross 0 dB again above the first crossing); every crossing's margin is printed
ac dec 50 1 100meg
let gain_db = vdb(fb)
let phase_deg = vp(fb) * 180 / pi
let points = length(gain_db)
let crossings = 0
let k = 1
while k < points
  if (gain_db[k-1] >= 0 & gain_db[k] < 0) | (gain_db[k-1] < 0 & gain_db[k] >= 0)
    let share = gain_db[k-1] / (gain_db[k-1] - gain_db[k])
    let pm_deg = phase_deg[k-1] + share * (phase_deg[k] - phase_deg[k-1])
    let ugf_khz = (frequency[k-1] + share * (frequency[k] - frequency[k-1])) / 1k
    echo "pm_deg = $&pm_deg"
    echo "ugf_khz = $&ugf_khz"
    let crossings = crossings + 1
  end
  let k = k + 1
end
echo "unity_crossings = $&crossings"
wrdata loop_gain.txt gain_db phase_deg
.endc

.end
