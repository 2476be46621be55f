ldo load step and supply rejection
* measures VOUT over a 2-7-2 uA load step (100 ns edges) and the PGOOD comparator's falls during it, then the VPUMP-to-VOUT transfer
* VPUMP from a Thevenin source {voc} behind {rout} into the 30 pF MIM reservoir (as drawn in pump); divider and pgood cells; rdy held high, EN high throughout
* prints vout_op_v (V, at the start of the run), vout_min_v, vout_max_v (V, from the step on), cmp_falls (count), rej_1k_db, rej_100k_db, rej_1m_db (dB of VOUT/VPUMP, negative is attenuation)

.param vdd=0.575 vref=0.5 ibias=100e-9 iload=2e-6
.param voc=1.6 rout=50k istep=5e-6

* pump Thevenin source and reservoir; the AC source rides on it
Vvoc voc 0 dc {voc} ac 1
Rout voc VPUMP {rout}
XCres VPUMP 0 sky130_fd_pr__cap_mim_m3_1 W=29.6 L=20.85 MF=24 m=24

* host inputs
Vvref vref_host 0 {vref}
Rvref vref_host VREF 10k
Vhost host 0 1.0
Ibias host ibd {ibias}
Ibias_pg host ibd_pg {ibias / 2}

* bias block's LVT sinks for ib_ldo and ib_pg
XMbd ibd ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbm ib_ldo ibd 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbdp ibd_pg ibd_pg 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XMbmp ib_pg ibd_pg 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* enables: running
Vrdy rdy 0 {voc}
Vrdyb rdyb 0 0
Venb enb 0 0

* cells
Xldo VPUMP 0 VREF fb rdy rdyb enb ib_ldo VOUT ldo
Xdiv VOUT 0 fb pg pgl divider
Xpg VPUMP 0 VREF pg rdy ib_pg cmp pgl pgood

* next stage of the comparator: a NAND3 input of the output buffer and its wire
XMln nand_x cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
XMlp nand_y cmp VPUMP VPUMP sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Cwcmp cmp 0 5f

* load: 1 MOhm, a sink that falls to zero at 0 V, 50 pF; the sink steps by istep
Vstep step 0 pwl(0 0 20u 0 20.1u 1 60u 1 60.1u 0)
Rload VOUT 0 1e6
Bload VOUT 0 I = ({iload - 1u} + {istep} * V(step)) * tanh(max(V(VOUT), 0) / 0.05)
Cload VOUT 0 50p

* regulated operating point as a hint, and more Newton iterations: without both, the operating point fell back
* to gmin stepping at tt and ff, 70 C, and ended unsettled with VOUT 50 mV high; the bench script adds the LDO's
* own nets from the end of its start from rest (ldo_start.sp)
.nodeset v(cmp)={voc}
.options itl1=2000

.control
set num_threads=1
save VOUT VPUMP cmp step
tran 20n 100u

* VOUT of the operating point, which the bench script compares with the start's
let vout_op_v = v(VOUT)[0]
echo "vout_op_v = $&vout_op_v"

* comparator high before the step, else the fall count means nothing
meas tran cmp_before find v(cmp) at=20u
meas tran vpump_before find v(VPUMP) at=20u
if cmp_before < vpump_before / 2
  echo "Error: the comparator output is low before the step"
  quit
end

* VOUT from the step on
meas tran vout_min min v(VOUT) from=20u to=100u
meas tran vout_max max v(VOUT) from=20u to=100u
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"

* falls of the comparator output through VPUMP/2
let above = v(cmp) > v(VPUMP) / 2
let points = length(above)
let cmp_falls = 0
let k = 1
while k < points
  if above[k-1] > 0.5 & above[k] < 0.5
    let cmp_falls = cmp_falls + 1
  end
  let k = k + 1
end
echo "cmp_falls = $&cmp_falls"
wrdata step_wave.txt v(VOUT) v(VPUMP) v(step)

* VPUMP-to-VOUT transfer around the settled operating point
ac dec 20 100 10meg
let rej_db = vdb(VOUT) - vdb(VPUMP)
meas ac rej_1k find rej_db at=1k
meas ac rej_100k find rej_db at=100k
meas ac rej_1m find rej_db at=1meg
echo "rej_1k_db = $&rej_1k"
echo "rej_100k_db = $&rej_100k"
echo "rej_1m_db = $&rej_1m"
wrdata rejection.txt rej_db
quit
.endc

.end
