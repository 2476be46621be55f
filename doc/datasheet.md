# sieboost datasheet

sieboost regulates a 1.0 V rail for a sensor tag's sensing domain from the rectified output of an RF
harvester, and flags the rail as good on PGOOD. You connect VIN to the rectifier, supply VREF and
IBIAS from the host, and enable the macro with EN. The boost and pump core is drawn in Magic; every
figure from a whole-circuit or core bench below simulates its extracted netlist (capacitance only),
with every other block as a schematic, unless the figure says schematic. In the long whole-circuit
runs the controller ctrl is simulated as logic: the routed netlist of its OpenROAD flow in Icarus, on
the kit's cell models, through ngspice's d_cosim. Its own benches (ctrl_hold, lshck) simulate that
netlist as the kit's cell SPICE. Figures from the real-number model say so. Unless a row says
otherwise, figures are from CI's run of the whole sign-off (`signoff run signoff/sieboost.toml` by
`.ci/run` on a clean clone with an empty HOME) of this design. The plots predate this design (see the
open rows).

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VIN | supply in | 0.50 to 0.60 V | the rectifier's rail (0.55 to 0.60 V open circuit behind 1 kOhm, 200 pF); the start-up inrush sags the pin to about 0.46 to 0.49 V for a few us (wake, extracted core) |
| VSS | ground | 0 V | one substrate ground |
| VOUT | supply out | 1.0 V, 2 uA rated, 7 uA for stability | 50 pF on the board side; discharged to VSS while EN is low |
| EN | in | 0 or VIN | host logic from the harvester rail, threshold near VIN/2 |
| VREF | in | 0.5 V | gate loads only. VREF must be settled at 0.5 V before EN rises, and held until EN falls |
| IBIAS | in | 100 nA into the pin | four diode-connected LVT NMOS hold the pin at 0.36 V (ff, 70 C) to 0.45 V (ss, 0 C), 0.41 V at tt (operating point of bias alone, scratch run), so the host source needs at least 0.5 V of compliance. IBIAS must be present before EN rises, and held until EN falls |
| PGOOD | out | 0 or VOUT | push-pull from VOUT; rises four ring-clock edges (about 4 us) after the comparator; pulled low at once when EN falls, the comparator falls or VPUMP falls under por's brown-out level; held low from VOUT once VPUMP has collapsed |

Host timing rules: VREF and IBIAS settled (within 2 %) for at least 1 us before EN rises, and held
while EN is high; EN may be pulsed low for any time, and PGOOD then rises again only once VOUT is
back (row reenable_pgood); EN chatter faster than four clock periods keeps PGOOD low (controller
bench). The model flags a violation of the first rule (`violation` output).

The macro itself cannot detect a late VREF; its model can. Both PGOOD thresholds and the regulated voltage scale with
VREF, so with VREF at 0.35 V the LDO regulates to 0.70 V and PGOOD still rises. A whole-circuit run
at tt with VREF held at 0.35 V until 60 us raised PGOOD at 26 us with VOUT at 0.69 V (scratch run of
the wake bench with a late VREF, not part of CI). This is why the two host inputs must be settled
first.

## Operation

With EN high, the bias block mirrors IBIAS into the ring oscillator, which runs near 1 MHz. The
two-phase buffer drives the booster's doubler, whose local rail r2 sits near 2 VIN, and the
booster's drivers swing the pump's 53 pF flying capacitors from 0 to 2 VIN. The pump charges its
30 pF reservoir to VPUMP. The power-on detector releases rdy once VPUMP passes its release level
(1.41 V at tt, 1.51 V at ss_cold and 1.26 V at ff_hot in the model bench's VPUMP-domain block run,
on the pump's own rising VPUMP; the plan's 1.1 V is not what was built) and EN has reached the VPUMP
domain through the level shifter. After a re-enable, rdy also waits
until the bias sink current has charged a 128 fF node in por, about 2 us. The LDO then starts: its
own small comparator of fb against VREF switches a boost sink at the Miller capacitor's cascode node
until VOUT nears 0.96 V, so the start-up does not depend on the PGOOD comparator, and the pass current
is limited by that sink over the 3.2 pF Miller capacitor. The comparator restarts in its not-good
state after every EN-low pulse. It sees VOUT above 0.91 V; the controller ctrl then raises PGOOD
after four rising edges of the ring's clock, which the clock shifter lshck brings into the VPUMP
domain with edges of 0.2 to 1.5 ns (lshck bench). Once PGOOD is high the clock stops at the shifter's
input, so nothing in the VPUMP domain switches while PGOOD holds (about 1 nA from VPUMP for shifter and
controller). A fall of the comparator or of rdy clears PGOOD at once, without waiting for the clock,
and the clock restarts at the next whole rising edge of the ring. rdy (en_h, por and the bias) holds the controller cleared
and outbuf low, so the controller's state while VPUMP rises cannot reach PGOOD.

After a re-enable the LDO's bias-ready hold keeps the pass gate at VPUMP until a unit sink of the
bias mirror carries current and an 18 fF node has charged (about 4.5 us at ss_cold), so the cascode
bias has settled before the loop takes the gate.

### PGOOD in a brown-out and in an overload

A fading field collapses VPUMP first; the LDO then drops out and VOUT follows VPUMP down. Three parts
of the macro make PGOOD fall in time and stay low:

- por's brown-out level. Once PGOOD is high, an HVT PMOS with its gate at VSS, against a reference
  mirrored from por's 25 nA sink, takes rdy low when VPUMP falls below 0.815 V at ff_hot, 0.939 V at tt and 1.033 V at ss_cold (por
  bench, static, nominal; 59 of 60 mismatch samples lie within 0.787 to 1.062 V in CI's run, and one at ss_cold gives
  no level, which stands open), within 0.57 to 0.73 us of crossing it at 45 mV/us. rdy low
  clears the controller at once, turns the LDO off and resets por's release detector, so the macro
  restarts as from power-up once VPUMP has recovered above the release (1.047 V at ff_hot, 1.219 V at tt, 1.351 V at
  ss_cold, static). The level is
  armed once PGOOD is high with VPUMP above it, and disarmed when PGOOD falls: with 7 uA at ss_cold
  the LDO's start pulls VPUMP down to about 0.96 V, and VPUMP is still below the level, recovering,
  when PGOOD rises (wake bench, vpump_7ua's run), so a level armed by PGOOD alone restarted the macro
  there. It sits under the lowest VPUMP of regulation (1.153 V with 7 uA at
  ss_cold) and over the VPUMP at which the comparator, the controller and outbuf still act
  (brownout_chain bench).
- The comparator has no tap switch: its input is the rising tap, and the hysteresis is positive
  feedback, so its output falls to not good as VPUMP falls (VOUT 0.87 to 0.93 V at cmp's fall with
  VPUMP and VOUT falling together at 25 and 45 mV/us, pgood bench) and never rises again in the fade.
- outbuf holds PGOOD low from VOUT whatever VPUMP does: with the VPUMP domain's outputs low and VPUMP
  swept from 0 to 1.8 V, PGOOD stays under 9.1 mV at every corner (outbuf bench, VOUT held at 1.0 and 0.85 V).

In the brown-out bench (regulated at 2 uA, the rectifier's open circuit stepped to 0.40 V for 40 us
and back, whole circuit):

| corner | lowest VOUT while PGOOD reads high | PGOOD edges from the fade on | field's return to PGOOD | VOUT while PGOOD is high after it |
|---|---|---|---|---|
| tt | 0.931 V | 2 | 34.0 us | 0.984 to 1.001 V |
| ss_cold | 0.978 V | 2 | 37.3 us | 0.980 to 1.000 V |
| ff_hot | 0.893 V | 2 | 32.0 us | 0.988 to 1.006 V |

The chain from the level to the pin, with the controller as transistors (brownout_chain bench), brings
PGOOD low 24 to 151 mV before VPUMP reaches the level less 50 mV at 25 and 45 mV/us. por draws
90.7 nA from VPUMP at 1.7 V at tt, 109.8 nA at ss_cold and 83 nA at ff_hot, its 25 nA sink included
(por bench), against 62.6 and 28.7 nA for the earlier cell at tt and ss_cold in the same bench (scratch
run); the no-load VIN current with the level in is 11.29 uA (noload, 11.40 uA before).

An overload behaves the same way. In a scratch run of the same deck at tt with the rectifier held and
the load stepped from 2 to 30 uA for 40 us (this design, not part of CI): the comparator fell at
93.44 us, 2.4 us after the step, and PGOOD with it, with VOUT at 0.821 V, since VOUT falls at about
0.6 V/us into 50 pF, faster than the comparator follows; rdy fell 0.4 us later (VPUMP under the
armed level), so the LDO restarted from por's release. While the load stayed, PGOOD stayed low (VOUT
at most 0.949 V, VPUMP down to 0.61 V), and it rose again 29.8 us after the load returned to 2 uA,
with VOUT at 0.988 V. In an earlier scratch run with 15 uA the macro stayed regulated (VPUMP down to
1.13 V, VOUT 0.98 V or more) and PGOOD stayed high.

### The LDO's structure

The error amplifier's first stage is the NMOS pair M1/M2 (20/4 um, LVT) on the tail MT, with NMOS
sinks MS1/MS2 at its drains x1/x2 and the cascodes MC1/MC2 (gate nc) into the PMOS mirror M3/M4
(8/20 um); its output is the pass gate g. The second stage is the pass device MP itself (PMOS LVT
24/1 um, common source from VPUMP into VOUT). The Miller capacitor CC (3.2 pF MIM) runs from VOUT to
x2, the source of the cascode MC2, so the compensating current enters g through MC2 (cascode, or
indirect, compensation) and the gate is not tied to VOUT. CG (0.2 pF) from g to VPUMP and CN
(0.5 pF) on nc damp the cascode. A small comparator of fb against VREF (MSF, MSR) switches a boost
sink (MBS, MBK) at x2 while VOUT is low, which sets the start-up slew. The boost fades rather than
switching off: the comparator's output s is loaded by a diode MSN that MBS mirrors 76 times, so the
boost falls away as VOUT nears 0.96 V, and VOUT stays at or below 1.006 V while PGOOD is high at every
corner (wake and reenable).

With EN low, the mirrors are clamped, the oscillator stops with its clock low, the buffer and booster
park so that only NMOS devices stand off VIN, the pass device is off and VOUT is discharged.

## Specification rows

`signoff run signoff/sieboost.toml` in the clean-clone CI run of this design: extracted boost and
pump core, the controller as logic in the whole-circuit runs and as the kit's cells in ctrl_hold and
lshck, other blocks schematic. The corners are tt (VIN 0.575 V open circuit, 27 C), ss_cold (0.55 V,
0 C, low resistors and capacitors) and ff_hot (0.60 V, 70 C, high resistors and capacitors).

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT at 2 uA, settled, VIN 0.55 and 0.60 V | 0.95 | 1.05 | V | 1.000 to 1.001 | 1.000 to 1.001 | 1.001 | wake |
| VOUT at 2 uA with mismatch, 3 sigma | 0.95 | 1.05 | V | 0.963 to 1.032 | 0.962 to 1.032 | 0.965 to 1.033 | ldo_dc (20 samples, schematic LDO started from rest through the pump fitted on the extracted core) |
| EN to PGOOD, VIN 0.55 and 0.60 V | | 100 | us | 42.8 to 43.5 | 45.7 to 50.4 | 40.2 to 40.3 | wake |
| efficiency, VIN 0.55 V, 20 clock periods | 10 | | % | 22.4 | 24.4 | 12.6 | wake |
| PGOOD rises after EN falls | | 0 | edges | 0 | 0 | 0 | wake |
| VIN current, no load, VIN 0.575 V | | 12 | uA | 11.29 | | | noload |
| VIN current, EN low, 70 C, VIN 0.60 V | | 200 | nA | | | 97.4 | pdown |
| pump open circuit, VIN 0.60 V | | 1.85 | V | 1.76 | 1.76 | 1.69 | pump_oc |
| oscillator frequency | 0.6 | 1.6 | MHz | 0.99 to 1.03 | 0.91 to 0.92 | 1.00 to 1.09 | osc |
| PGOOD rising threshold, 3 sigma | 0.88 | 0.94 | V | 0.901 to 0.931 over the corners | | | pgood (schematic) |
| PGOOD hysteresis, 3 sigma | 20 | | mV | at least 24.1 over the corners | | | pgood (schematic) |
| LDO phase margin, 2 to 7 uA | 45 | | deg | 77.9 to 78.3 | 77.9 to 78.3 | 77.9 to 78.2 | ldo_ac |
| model's wake-up against the transistors' | | 15 | % | 2.0 | 3.7 | 0.3 | model (model and whole circuit) |
| the model's own defaults against the transistors' | | 15 | % | 2.0 | | | model |
| controller bench: failed checks | | 0 | checks | 0 | | | ctrl_tb (Icarus, RTL) |
| controller: unknown outputs after reset | | 0 | outputs | 0 | | | ctrl_tb (Icarus, RTL) |
| controller routed: violations | | 0 | violations | 0 | | | ctrl_flow (OpenROAD) |
| controller slack, slow Liberty, 5 % derate | 0 | | ns | 1.876 (hold) | | | ctrl_flow |
| controller slack, fast Liberty, 5 % derate | 0 | | ns | 0.202 (hold) | | | ctrl_flow |
| efficiency at tt (stretch) | 20 | | % | 22.4 | | | wake |
| VOUT at 5 uA at tt (stretch) | 0.95 | | V | 1.000 | | | wake |

The controller's rows are judged at the flow's Liberty corners (ss_n40C_1v28 and ff_n40C_1v95) and
in Icarus, which no analog corner bears on. The kit's Liberty stops at 1.28 V while VPUMP falls to
1.15 V at ss_cold with 7 uA drawn (row vpump_7ua): below 1.28 V the cells are judged only by the
transistor benches ctrl_hold and lshck, which simulate the routed netlist at VPUMP from 1.15 V up.

The project adds rows of its own for cases the specification implies:

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT steady with the load removed | 0.95 | 1.05 | V | 1.002 | 1.001 | 1.006 | noload |
| PGOOD edges beyond EN's one rise, load removed | 0 | 0 | edges | 0 | 0 | 0 | noload |
| LDO phase margin, divider as the only load | 45 | | deg | 76.4 | 76.6 | 76.6 | ldo_ac |
| LDO from rest: time from rdy to within 10 mV, with mismatch | | 70 | us | 29 to 54 | 28 to 54 | 29 to 53 | ldo_dc |
| LDO from rest: highest VOUT, with mismatch | | 1.05 | V | 1.021 | 1.019 | 1.024 | ldo_dc |
| VOUT over a 2-7-2 uA load step | 0.90 | 1.10 | V | 0.970 to 1.035 | 0.972 to 1.032 | 0.967 to 1.040 | ldo_step |
| comparator falls during that step | | 0 | falls | 0 | 0 | 0 | ldo_step |
| VOUT at every PGOOD rise, EN-low pulses of 0.5 to 20 us | 0.88 | | V | 0.990 to 0.991 | 0.986 to 0.987 | 0.993 to 0.995 | reenable |
| lowest VOUT while PGOOD is high over those pulses | 0.85 | | V | 0.983 | 0.979 | 0.987 | reenable |
| VOUT whenever PGOOD is high over those pulses | 0.95 | 1.05 | V | 0.983 to 1.002 | 0.979 to 0.999 | 0.987 to 1.006 | reenable |
| PGOOD edges beyond the EN sequence's own over those pulses | 0 | 0 | edges | 0 | 0 | 0 | reenable |
| enables with no PGOOD rise | | 0 | enables | 0 | 0 | 0 | reenable |
| PGOOD edges in a wake run | | 2 | edges | 2 | 2 | 2 | wake |
| VOUT whenever PGOOD is high in a wake run | 0.95 | 1.05 | V | 0.982 to 1.003 | 0.981 to 1.001 | 0.985 to 1.006 | wake |
| clock edges from cmp and rdy high to PGOOD, every enable | 4 | 5 | edges | 4 | 4 | 4 | wake, reenable, noload |
| controller fills: edges from each of sixteen releases to pg | 4 | 5 | edges | 4 | 4 | 4 | ctrl_hold (clock chain, pump, lshck, routed ctrl as the kit's cells, gear, reltol 1e-4, trtol 1) |
| falls of ctrl's stages while cmp and rdy are high | | 0 | falls | 0 | 0 | 0 | ctrl_hold |
| VPUMP minimum with 7 uA at VOUT, VIN 0.55 V | 1.15 | | V | | 1.153 | | wake |
| oscillator frequency with the pin at 0.50 V | 0.6 | 1.6 | MHz | 1.09 | 0.79 | 1.17 | osc |
| the model's oscillator frequency | 0.6 | 1.6 | MHz | 1.007 | 0.908 | 1.018 | model_osc (block run of the model's fit) |
| smaller clock swing of c1, c2 at 3.3 uA | 0.95 | | V | 1.134 | 1.037 | 1.140 | boost |
| clock shifter edge, 10-90 %, VPUMP 1.15 and 1.78 V, running | | 10 | ns | 0.37 to 0.64 | 0.86 to 1.50 | 0.24 to 0.38 | lshck |
| clock shifter duty, running | 40 | 60 | % | 56.2 to 56.3 | 59.2 to 59.4 | 47.8 | lshck |
| VPUMP current of shifter and controller, clock stopped | | 100 | nA | 0.30 to 0.59 | 0.12 to 0.24 | 0.33 to 1.25 | lshck |
| clock edges from release to pg, fill and refill | 4 | 4 | edges | 4 | 4 | 4 | lshck (transistors of the routed netlist) |
| clock edges after pg, until the clear | | 0 | edges | 0 | 0 | 0 | lshck |
| shortest clock phase through fill, stop, clear and refill | 200 | | ns | 402 | 505 to 509 | 403 | lshck |
| stopped shifter's set node, operating point with no hint | 1.6 | | V | | | 1.78 | lshck_park |
| clock edges over 500 us stopped | | 0 | edges | | | 0 | lshck_park |
| backward charge in the pump | | 5 | % | 2.88 | 1.36 | 10.90, not met | pump_reverse (replicas of the switches on the extracted pump's nets) |
| divider thermal noise at the fb tap, 1 kHz (divider alone, VOUT held at 1.0 V by the bench; the closed loop's noise is not given) | 40 | 180 | nV/rtHz | 87.5 | 75.4 | 102.7 | divider_noise |

While the clock runs, with the clear held, the shifter and controller draw 27 to 99 nA from VPUMP
(lshck bench, ivpump_run_na); that lasts only for the four edges of a fill.

The one row not met stands in `signoff/pending` with its reason: the pump's backward charge at
ff_hot, mostly PMOS off current at L 0.35 um and 70 C (seven recorded attempts in the failure notes).
The corner crossings and the plots were not run on this design, and CI's CPU time is above its
target; the pending list says so.

The rejection from VPUMP to VOUT is plotted below (ldo_step bench, an earlier design). The no-load VIN
current at ff_hot, outside the row's corner, was 30.0 uA in the run before this design (noload bench),
most of it the pump's PMOS off current at L 0.35 um and 70 C.

## Using the model in a chip simulation

`model/sieboost_model.sv` is one module with the macro's pins: `vin` (V, the pin voltage from the
chip's harvester model), `en`, `vref` (V), `ibias` (A), `iload` (A drawn from VOUT), and the outputs
`vout` (V), `pgood`, `ivin` (A drawn from VIN, to load the harvester model), `violation` (VREF or
IBIAS not settled when EN rose, or moved while EN is high) and observation outputs. Real ports are
SystemVerilog variable ports; it runs in Icarus (`iverilog -g2012`) at a fixed 10 ns step and
instantiates rtl/ctrl.sv, so the four clock edges are the RTL's. Its parameters come from block
runs at each corner, committed as model/params_tt.svh, params_ss_cold.svh and params_ff_hot.svh by
`make model-params`; the module's defaults are the tt file's values, and row model_defaults_wake
holds their wake-up within 15 % of the transistors at tt. Include the file of the corner you
simulate. model/README.md has the equations, each parameter's block run and
the fit's residuals.

Wake-up against the transistors, EN to each event (us), as the model bench (`model`) printed it in
the clean-clone CI run of this design (tr_*_us, model_*_us, wake_err_pct): the whole circuit as
transistors (extracted boost and pump core, the controller as logic, the other blocks schematic)
and the model with the parameters fitted in the same run, each fed from the corner's open-circuit
VIN behind 1 kOhm with 2 uA drawn from VOUT. The error is that of EN to PGOOD (row model_wake).
With the committed parameter files in place of the run's own fit, the model raises PGOOD at 44.06,
52.30 and 40.31 us (scratch runs of model/wake_tb.sv through the bench's code), within 0.01 us of
the model's column.

| corner (open-circuit VIN) | first clock | rdy | VOUT at 0.91 V | comparator | PGOOD | error |
|---|---|---|---|---|---|---|
| tt (0.575 V), transistors / model | 4.00 / 3.93 | 7.01 / 6.68 | 37.74 / 38.53 | 39.52 / 40.26 | 43.19 / 44.07 | 2.0 % |
| ss_cold (0.55 V) | 5.36 / 5.75 | 13.40 / 14.73 | 44.08 / 46.44 | 46.26 / 48.52 | 50.40 / 52.29 | 3.7 % |
| ff_hot (0.60 V) | 2.67 / 2.64 | 5.15 / 4.47 | 34.87 / 35.24 | 36.54 / 36.84 | 40.19 / 40.31 | 0.3 % |

`make duty` records a duty-cycled run of the model against a finite harvest (doc/duty.md): with a
0.6 V source behind 100 kOhm into 47 nF and EN high for 100 us each 1 ms, six wakes succeed (EN to
PGOOD 35.9 to 42.1 us, 0.84 to 0.96 nC and 0.41 to 0.57 nJ each) and the seventh fails with VIN at
0.475 V. The model behind this record keeps VPUMP's and VOUT's state through EN low (row
model_reenable), so the warm wakes are shorter than the earlier model's.

## Area

The drawn core is 192,200 um2: the pump 86,700 um2 (two 53 pF flying capacitors as 6 x 5 arrays of
29.6 um units and the 30 pF reservoir) and the booster 105,500 um2 (two 53 pF doubler capacitors, the
20 pF rail reservoir and 40 transistors). Each array has one shared bottom plate, extracted at
0.41 pF to VSS. The LDO's 3.2 pF Miller capacitor adds about 1,600 um2.

The booster parks with both clock plates low, so the first clock edge after EN lifts the flying
nodes instead of pulling one below VSS: the lowest of f1 and f2 over a start from power-down is
-0.22 V at tt, -0.23 V at ss_cold and -0.20 V at ff_hot (core bench, extracted core, row
core_fly_min of signoff/core.toml, at least -0.3 V).

## Single-device currents

The VIN domain's devices and its power-down budget were chosen from these currents per um of
width (`make devices`, benches/devices.sp; on: |Vgs| = |Vds| = VIN, off: Vgs = 0).

| device | L (um) | on, ss, 0 C, 0.50 V | on, tt, 27 C, 0.575 V | on, ff, 70 C, 0.60 V | off, ff, 70 C, 0.60 V |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.15 | 15 nA | 0.85 uA | 7.6 uA | 39 pA |
| nfet_01v8_lvt | 0.35 | 75 nA | 1.46 uA | 5.4 uA | 13 pA |
| nfet_01v8_lvt | 0.5 | 97 nA | 1.50 uA | 4.8 uA | 13 pA |
| nfet_01v8_lvt | 1 | 116 nA | 1.29 uA | 3.3 uA | 8.7 pA |
| pfet_01v8_lvt | 0.35 | 655 nA | 5.7 uA | 13.8 uA | 110 nA |
| pfet_01v8_lvt | 0.5 | 190 nA | 2.5 uA | 7.0 uA | 19 nA |
| pfet_01v8_lvt | 1 | 40 nA | 0.80 uA | 2.7 uA | 2.1 nA |

The LVT PMOS threshold moves about 0.3 V between ss, 0 C and ff, 70 C, so its off current at ff_hot
is within two decades of its on current at ss_cold. That is why every wide VIN-domain stage is
parked with EN low so that only LVT NMOS devices stand off VIN.

## Plots

Each plot is made by `make plots` (scripts/plots.py), which runs its own simulations. The plots
below predate this design: they were drawn from an earlier sign-off run, before the controller's clock
stop, the controller run as logic in the whole-circuit decks and the faded LDO boost, and `make plots`
was not run on this design. The load curves (efficiency, VIN current and VOUT against load) were not
made.

![Start-up at three corners](plots/startup.png)

Start-up with 2 uA at VOUT at tt, ss_cold (VIN 0.55 V) and ff_hot (VIN 0.60 V): wake bench,
extracted core, an earlier design. The PGOOD dip at about 60 us at ss_cold is the flip-flop state loss that the controller's clock stop and its run as logic removed; the transistor runs' PGOOD times move by up to 2 us between runs of the same design (34.3 and 36.2 us at ff_hot), which the model rows show.

![Against the rectifier voltage](plots/vin.png)

Efficiency, VIN current and EN-to-PGOOD against the rectifier's open-circuit voltage at tt, 2 uA
(wake bench at 0.55, 0.575 and 0.60 V; the 0.50 V point was not run).

![LDO loop](plots/loop.png)

LDO loop gain and phase at tt through the pump's Thevenin source fitted in the same run (ldo_ac,
schematic LDO, pump fitted on the extracted core), at 2, 4.5 and 7 uA and with the divider only.

![Rejection](plots/rejection.png)

Rejection from VPUMP to VOUT at tt, 2 uA (ldo_step bench, AC around the settled point).

![Load step](plots/load_step.png)

VOUT over a 2-7-2 uA load step with 100 ns edges at tt (ldo_step bench).

![Line step](plots/line_step.png)

The rectifier's open-circuit voltage stepped from 0.55 to 0.60 V and back at tt, 2 uA (line_step,
whole circuit, extracted core).

![PGOOD thresholds](plots/pgood_thresholds.png)

PGOOD rising and falling thresholds over 20 mismatch samples at tt (pgood bench, schematic).

![Drawn core](plots/core_layout.png)

The boost and pump core as drawn by `layout/*.tcl` with the kit's Magic device generators (made by
`make layout-plot`).
