# Design failures

Each failure met while sieboost was designed, with its symptom, its cause and the fix. Figures are from
schematic runs at the corner named.

| block | symptom | cause | fix |
|---|---|---|---|
| pump | 27 to 70 % of the load charge flowed back from VPUMP each cycle (tt) | c1 rose before c2 fell, so both flying nodes sat at one level and the cross-coupled PMOS conducted backward | the two driver phases come from one generator and cross near mid-swing; the NMOS gates are cross-driven from the opposite flying node |
| pump | VPUMP drooped by the ripple of the booster's local 2 VIN rail | the drivers on the 2 VIN rail had no reservoir of their own | 20 pF MIM reservoir on the 2 VIN rail |
| pump | switches weaker than sized, VPUMP low at tt | doubler NMOS bodies on VSS saw 0.5 to 1 V of body bias | doubler NMOS bodies on VIN |
| boost | the chain locked with the 2 VIN rail at VIN after a refill PMOS was added | the refill PMOS's gate never went low enough while the rail was low | the refill PMOS was removed |
| pump, benches | ringing in the measured VPUMP mean and wrong reverse charge | trapezoidal integration rang on the switch edges | the chain runs with method=gear |
| nov | 'could not find a valid modelname' | one device above about 1000 um of total width has no model bin | wide devices are split into fingers of at most 1000 um |
| boost | no start at ss_cold: the 2 VIN rail stuck at VIN, c1 and c2 near 0.5 V | the old level shifter's pull-up had its gate on the doubler's flying node, so it could not conduct while the rail sat at VIN; both drivers then crowbarred the rail | a latching level shifter on the 2 VIN rail that works with the rail at VIN |
| boost | power-down current about 350 nA at ff_hot (budget 120 nA) | na = nb = VIN turned on both devices of each driver at once | parked state with the driver input low and c1 = c2 = the rail, so only NMOS stand off VIN |
| boost | c1 and c2 both high for about 10 ns at each edge, 3.8 pC a cycle back through the pump's NMOS | the latch pull-up was slower than its pull-down | latch pull-up widened (1 um series, 2 um cross-coupled) |
| boost, pump | VPUMP and the 2 VIN rail collapsed at ss_cold when 8.3 uA was drawn (r2 at 0.7 V) | the doubler's refill NMOS got only VIN less the other flying node's droop of gate drive, 0.13 uA/um at ss and 0 C | PMOS refill switches (120 um) whose gates swing 0 to 2 VIN from a small inverter sourced from their own flying node; VPUMP minimum 1.195 V at 8.3 uA |
| lsh | en_h never rose at ss_cold with VPUMP at 1.55 V or more, and stuck high at 1.2 V | a cross-coupled standard PMOS pair with VPUMP of gate drive beat an LVT pull-down with 0.50 V of gate drive | each pull-up is limited to 25 nA by a PMOS mirror from one IBIAS unit |
| ldo | VOUT cycled between 0.35 and 1.15 V in the whole circuit at tt; the LDO alone oscillated near 170 kHz after a slow start, with 830 mV peak to peak at 2 uA | the nested-Miller loop's gain rose above 0 dB again near 200 kHz (its inner loop was far faster than the output pole at light load), and the phase-margin measure read only the first unity crossing | the amplifier became one OTA stage with a 12.8 pF Miller capacitor across the pass device, sized for the divider-only load; ldo_core prints the margin at every unity crossing |
| osc fault | a planted fault that tied the ring's NMOS sources to VSS moved the frequency only from 1.0 to 1.07 MHz | the period is set by the starved PMOS charging the timing capacitors | the fault plants a slip in the IBIAS diode instead, which moves every mirror |
| wake bench | efficiency and EN-to-PGOOD printed as 'failed' | `.meas` with `par()` expressions needs vectors that `.save` dropped, and the netlist measures were evaluated twice | every measure of the whole-circuit benches runs in the control block |
| ldo | VOUT took 90 to 150 us to reach 0.92 V after rdy | the OTA slews only its 200 nA tail into the 12.8 pF Miller capacitor | a 0.4 uA boost pulls the pass gate down while the comparator output is low |
| ldo | VOUT overshot to 1.27 V at tt after the boost was added | VPUMP recovered from its start-up dip while the Miller capacitor held the pass gate, so the pass device was overdriven | a clamp holds the gate a diode drop under VPUMP while the boost runs, so the gate rides VPUMP; 1.09 V peak remains at no load, gone by 80 us |
| ldo | VOUT jumps from 1.00 to about 1.08 V for under 1 us as EN falls | the pass gate is pulled up to VPUMP at once, and the 12.8 pF Miller capacitor couples that step into VOUT; gating the boost by rdy did not remove it | open; the discharge NMOS takes VOUT down within 2 us, and PGOOD is already low |
| ldo | VOUT dips to about -0.09 V for a few us as rdy rises at ss_cold | the boost pulls the gate down by a threshold before the pass device conducts, and the Miller capacitor couples that step into VOUT | open; the dip is too small to forward-bias a junction |
| wake bench | VOUT pulled to -0.3 V while EN was low and during start-up | '{iload - 1u} * (1 - exp(...))' is substituted without parentheses, so the sink read iload - 1u * (...) and drew iload at 0 V | the sink's amplitude is parenthesised in every bench |
| ldo bench | no phase margin at ss_cold: the pump fit collapsed to 0.3 V at 8.3 uA | the fit applied its full load from time zero, before the clock chain had started at ss, 0 C | the fit's load steps in at 10 us, and the window runs from 18 to 30 us |
| pgood, divider_noise benches | rows not measured in the sign-off: the deck never uses {vdd} | the pgood bench fed VPUMP from a fixed 1.5 V | VPUMP's source is 2.7 vdd behind 50 kOhm; the divider noise row says why {vdd} does not reach it |
| wake bench | VOUT at ss_cold 1.0515 V at the start of the 60 us window | the start-up overshoot had not decayed when the window began at ss_cold, where PGOOD rises at 50 us | the settled window runs from 80 to 115 us, and EN falls at 120 us |
| nov | the booster's b plates sagged 70 to 140 mV under load at ss_cold | the 24 um output pull-up at VIN drive could not carry the rail current | pull-ups widened to 192 um |
| pump | wider pump NMOS (8 to 12 um) lowered VPUMP at ss_cold to 1.12 V and cost 3 to 5 uA at tt | more backward conduction at the c1, c2 crossings | NMOS kept at 4 um, only the PMOS widened to 4 um |
| boost | power-down rose to 225 nA once the refill held r2 at VIN | the 1/0.35 um latch pull-ups leak about 100 nA each at ff, 70 C | 4/1 um, 32 nA |
| pgood | rising threshold sigma 15 mV on VOUT, 3 sigma up to 0.956 V | input pair (4 um2) and mirror (2 um2) too small | pair 10/4, mirror 4/8: sigma 4.2 mV |
| pgood | hysteresis grew to 50 to 65 mV | a large second-stage gate slowed node o1 | second stage back to 2/2 |
| pgood | double edges at ff_hot (no hysteresis in 9 of 20 samples) | o2 dwelt at the NAND threshold, and the crowbar current sagged VPUMP by 160 mV through 50 kOhm, so cmp went back | a snap-through feedback pair and an output inverter at L = 1 um; the sag is now 20 mV |
| ldo (first cut) | VOUT sigma 34 mV | weak-inversion buffer sinks at twice the pair current dominated the offset | replaced with the OTA of 20/4 pairs and 2/8 mirrors; 2.7 mV sigma on VOUT at tt |
| por | at ff_hot rdy rose at VPUMP 0.43 V, 2 us after EN, and the hysteresis held it | VPUMP rose before the 25 nA sink had started, so ib_por was coupled up, while detb's weak standard pull-up could not act at 0.4 V | 200 fF from ib_por to VSS and 50 fF from detb to VPUMP set the power-up state; rdy now rises near 1.3 V at ff_hot |
| ldo | at ff_hot VOUT rose to 0.25 V before rdy | the 1 um pull-up on the pass gate could not lift the gate, with its 12.8 pF Miller capacitor, as fast as VPUMP rose, so the pass device conducted | pull-up widened to 4 um at L 1 um; the early rise stays, smaller |
| boost | 66 % of the load charge flowed back through the pump's NMOS at tt | the c2 driver followed q2, which lags q1 by the latch delay, so c1 and c2 were high together at every other edge | both drivers follow q1 through matched paths: 16.5 % at tt |
| boost | power-down 234 nA at ff_hot after that change | parked c2 sits low, and its 50 um PMOS stood off the rail | a series PMOS (200/1) gated by na AND nb: 110 nA |
| pump | pump PMOS leakage at ff_hot, about 0.3 uA each, counted as backward charge | L 0.35 um | 6/0.5 um at first; the specification sets L 0.35 um, so the pump is back at 0.35 um with narrower switches (below) |
| ldo | start-up into 7 uA takes 86 us at ss_cold and does not finish within 120 us at ff_hot | the start-up clamp limits the pass current to about 10 uA, which leaves little above a 7 uA load | open; the rated load is 2 uA and the 5 uA stretch row starts at every corner |
| ldo bench | only the last phase margin of a run reached the sign-off | the command bench kept one value per figure name | every value of each name is forwarded, so each unity crossing is judged |
| ldo bench | VPUMP went negative in the pump fit when the pump collapsed | the fit's load was an ideal current sink | the sink falls to zero at 0 V, as the bench load does |
| pgood | after EN low for 5 us while regulated (tt), PGOOD rose with VOUT at 0.721 V; after 2 us it rose at 0.905 V and stayed high while VOUT fell to 0.725 V | nothing set the comparator's first stage while rdy was low, so it restarted in its old state, and rdy returned before the bias mirrors had settled | o1 held high and o2 low while rdy is low, so the comparator restarts not good; por releases rdy only once the bias sink current charges a 128 fF node (about 2 us after a re-enable): VOUT at every PGOOD rise 0.956 to 0.957 V at tt (reenable, schematic, before the LDO and core changes below) |
| ldo | a 2 to 7 uA step dropped VOUT to 0.865 V (tt) and 0.829 V (ss_cold), PGOOD fell, and the step back overshot to 1.14 V | the 12.8 pF Miller capacitor held the pass gate to VOUT while VPUMP, the pass source, sagged under the step, and the 200 nA tail slewed the gate at 16 mV/us | the Miller capacitor (now 3.2 pF) feeds VOUT into a cascode's source, so the gate rides VPUMP through 0.2 pF; pass device 24/1: step 0.965 to 1.038 V at every corner (ldo_step, sign-off run with the extracted core) |
| ldo | the loop crossed unity again near 1.2 MHz at 7 uA | the cascode's resonance was barely damped | more cascode current, 0.2 pF from the gate to VPUMP and 0.5 pF on the cascode bias |
| ldo | VOUT sigma 16 mV with the cascode compensation | the mirror and sinks carried five times the pair current | mirror 8/20 and bias units at L 20 um: 8.6 mV (scratch runs, 30 seeds) |
| ldo | start-up to 0.87 V took 95 us once the comparator no longer gated the boost | the tail alone slewed the Miller capacitor | a VOUT-low sense of its own (fb against VREF, about 15 nA) switches a boost sink until VOUT nears 0.9 V |
| ldo | re-enable overshoot to 1.3 V | the sense turned the boost on before its own bias was up | the sense's pull-up mirrors its own diode |
| ldo | a clamp gated by a second sense output never released at ff_hot, and VOUT cycled between 0.9 and 0.97 V | current-ratio thresholds move over the corners | clamp dropped; the start-up ramp is set by the boost sink over the Miller capacitor |
| ldo | whole-circuit start-up overshoot to 1.26 V | the cascode bias came up about 15 us after the sinks and left the gate floating low | the gate is held at VPUMP until the cascode bias is up: 1.05 V peak |
| ldo | at ss_cold with VIN 0.60 V, PGOOD rose at 30.2 us, fell at 34.2 us as VOUT sagged to 0.68 V, and rose again at 39.9 us; after re-enables at ss_cold and ff_hot, VOUT overshot to 1.1 to 1.2 V and then sagged to 0.72 V while PGOOD was high | the gate was released while the cascode bias nc was still moving: after a re-enable its source is up at once but nb takes about 5 us, so nc overshoots to 0.89 V, x2 follows it through MC2 and takes CC's charge from the gate, and the pass current surges; at first start the hold tripped while nc was still charging | the bias-ready hold also waits for a unit sink (MKB), is reset while rdy is low (MKR) and releases the gate after an 18 fF delay on ok (CK): reenable_held 0.987 to 1.001 V, pgood_once 2 edges at every corner (schematic LDO, extracted core, scratch runs of reenable and wake without the controller) |
| ldo benches | ldo_step failed only under the sign-off's ngspice set-up | the operating point fell back to gmin stepping, which the command bench treats as a failure | node sets and itl1=2000 in ldo_step and ldo_core |
| pump | PMOS at L 0.35 um gave 15.9 % backward charge at ff_hot at 4 um | off current from VPUMP into the low flying node | PMOS 2 um, NMOS 1 um: 3.2, 4.1 and 10.3 % at tt, ss_cold and ff_hot (extracted pump, scratch runs with the extracted device names) |
| pump_fit | the one-transient fit printed VPUMP near 0 V at the second load | ngspice's pwl() in a B source extrapolates past its last point, so the load kept ramping | the load step is written as a clamped ramp |
| wake bench | a PGOOD glitch to 0.6 V after EN fell was not counted | the count needed a rise past 70 % of the run's highest VOUT (0.76 V with VOUT spiking to 1.08 V) | PGOOD counts as high above 0.3 V: every return above it after EN falls counts, and PGOOD still above it 1 us after EN falls counts |
| wake bench | efficiency was averaged over 18 clock cycles at ss_cold and 22 at ff_hot | a fixed 20 us window | exactly 20 periods of the run's own clock from 80 us |
| layout (pump) | Magic's device generators failed with 'wrong # args: should be switch' | a Tcl procedure named switch replaced Tcl's own, which the generators use | renamed |
| layout (pump, boost) | metal1 minimum area on unused gate pads; via.5a under narrow finger stripes; 138 'VIA1: no room for contacts' on writing GDS | pads too small; a 0.23 um stripe under a 0.26 um via1; pad corners snapped to the grid separately | pads enlarged; a 0.26 x 0.32 um metal1 pad under each via1; pad centres snapped, then half sizes added |
| layout (boost) | LVS found 2 extra NMOS, 2 extra PMOS and 6 extra nets, then d1 and d2 open from the flying capacitors | the source bar of multi-finger devices stopped one stripe short; the metal4 jog sat outside the top-plate bar | bars end at the last stripe; the top-plate bar reaches the jog |
| layout (both) | the first generated device was missing, and a second gencell with the same parameters was refused | the box was undefined before the first gencell in batch mode; Magic will not place a cell on an exact copy of itself | box set before each gencell; each device created at its own offset, then moved |
| boost, pump benches | the backward-charge measure found nothing on the extracted pump | it reads the switches' drain currents by device name, and the extracted netlist renumbers devices | the measure moved to its own bench, pump_reverse, which stands in the pending list with the figures of scratch runs on the extracted pump |
| pump | the flying node f1 fell to -0.51 V at the first clock edge after EN rose (ff_hot, first landing), forward-biasing MN1's drain junction into the substrate | the flying capacitor starts discharged, so c1's first fall pulls f1 below VSS before the NMOS refill acts | mended in the booster's parked state (see the boost row below on the drawn core) |
| ldo bench | 66 of 120 mismatch runs of ldo_dc gave no value; once that was mended, a few samples at tt settled at VOUT 0.59 to 0.64 V | ngspice's warning that gmin stepping failed was read as fatal, although source stepping then converged; with no hint on the loop's inner nodes the solver could settle on a point that no transient reaches | convergence-aid warnings are not fatal (an aborted analysis still is); node sets on g, d, nc, x1, x2, the tail and s: VOUT 0.964 to 1.033 V at 3 sigma at tt |
| pump fit | one mismatch sample at ss_cold found no fourth clock edge in the second window | the window ended 5 us after its settling time, too short for three periods of a slowed clock | windows up to 6 us |
| ldo benches | the benches' reservoir was one 122.3 um square, not the 24 units drawn in pump | left from before the pump was drawn | W 29.6, L 20.85, m 24, as in pump |
| ctrl, whole-circuit decks | in the wake bench at tt, PGOOD fell six times with VOUT at 1.0 V; cmp, rdy and the controller's clear never left VPUMP | the controller's flip-flops (the kit's cell SPICE, which carries no junction areas) lost their stored state between clock edges under ngspice's default truncation-error tolerance (trtol 7, reltol 1e-3); with reltol 1e-4 or trtol 1 the same run holds PGOOD | .options trtol=1 in every deck that holds the controller (wake, noload, pdown, reenable, line_step and the model bench's transistor decks), about 45 % more CPU time for those runs; method=gear alone still lost one state |
| ctrl netlist | the kit's cell SPICE with its special_nfet_01v8 renamed to nfet_01v8 gave 'could not find a valid modelname' | the latch devices are 0.36 um wide, under the nfet_01v8 bins; the special device is defined by the combined models' corner files | the kit's device names are kept |
| ctrl flow | the routed netlist had three clkbuf_8 and a clkdlybuf4s50_1 on each port, none of which the simulated netlist had | the flow's defaults buffer ports and build the clock tree of large buffers | port buffers off and a clock tree of clkbuf_1 only, and every whole-circuit run simulates the flow's final netlist |
| ctrl flow | the flow stopped at synthesis with STA-0110 | OpenSTA's set_timing_derate takes one of -early and -late a call | two commands |
| sign-off configuration | every deck that instantiated the controller stopped with 'schematic of ctrl: there is no file build/xschem/ctrl.spice', while command benches ran | the [[cell]] entry for ctrl gave only a netlist key, and the library's schematic pattern then named a file that does not exist | the entry gives the routed netlist as its schematic too |
| ldo_step bench | the step waveform for the datasheet was not written: 'no such vector step' | the deck saves only the vectors it measures | the step source is saved as well |
| plots | the PGOOD-threshold plot found no threshold in the pgood runs | ngspice's measure output pads the name with spaces, which the plot script's pattern did not allow | the pattern allows spaces around '=' |
| lshck bench | rdy and cmp were driven straight from ideal sources | the bench had no source impedance on the controller's inputs | 10 kOhm behind each source, 20 ns edges: edge, duty, current and edge count unchanged at ss_cold 1.15 V, tt 1.78 V and ff_hot 1.78 V (scratch runs of the bench) |
| lshck | a ratioed latch (pull-downs against weak pull-ups) could not serve both ends: a pull-up weak enough to lose to a 0.50 V LVT gate at ff_hot and 1.78 V took about 770 ns to rise at ss_cold and 1.15 V | LVT NMOS give about 100 nA per um at 0.50 V, ss, 0 C | two dynamic nodes, each armed only in the state its edge ends and pulled down with its pull-up off, set and reset a NAND latch |
| lshck | the first shifter chattered at ff_hot and 1.78 V, drawing 550 nA | a node was re-armed while both input phases were high, and released before the latch had flipped | non-overlapping phases from cross-coupled NOR gates, and each node released through the latch's own output |
| lshck | power-down VIN current at ff_hot rose from 88.0 to 222.2 nA when the shifter joined the top, 134 nA of it into the shifter's VIN pin (pdown with a 0 V source in that pin, scratch run) | its VIN-side gates park with ck low, so LVT PMOS at L 0.35 um stand off VIN | the VIN-side gates run from a local rail behind a 4/1 LVT PMOS header that enb turns off, with 0.5 pF of MIM on that rail: 90.3 nA (pdown, ff_hot); edges, duty and edge count unchanged at ss_cold 1.15 V and ff_hot 1.78 V |
| lshck bench | 3 rising edges counted to pg at ff_hot instead of 4 | a fast flip-flop's pg crossed mid-supply before ckh did | edges are counted at their 10 % point |
| model | the pump fit with Rout a function of the clock frequency alone left about 50 mV of residual | the switches' on resistance follows VIN as much as the frequency | Rout = r_ssl / f + r_edge f / (VIN - v_knee): residual 7 to 16 mV |
| model | the model's rdy came 2.6 us late at ff_hot | the re-enable bias delay was applied to cold starts too, and the pump started only at the first clock | the delay applies only when VPUMP is already high at EN, and the pump starts at the ring's release edges |
| model | the model's VOUT rose slowly at ff_hot | the 140 kOhm dropout resistance was applied as a current limit | it caps the LDO's target voltage instead |
| model | the violation for a VREF not settled before EN never fired | the history of VREF and IBIAS was cleared in the step that read it | read first, then cleared |
| model | the controller bench around the model counted PGOOD unknown for the first 10 ns | PGOOD was assigned only in the model's step loop | it starts low |
| model bench | the rdy interval read 0.17 us at tt | the threshold was half of a VPUMP still near 0 V | a 0.3 V floor |
| ctrl, whole-circuit decks | with trtol 1 (the previous fix) PGOOD still fell and rose again with VOUT at 1.0 V: 6 edges at tt, VIN 0.55 V in CI's wake run, 10 in a rerun, and 4 with 5 and 7 uA | a short bench of the clock chain, pump, lshck and the routed ctrl alone (ctrl_hold) showed it: the kit's cell nodes hold 1 to 5 fC, under ngspice's 10 fC charge tolerance, so the step control never saw the controller's edges; a falling clock edge fell inside one 4 ns step, the latch nodes came out of it at mid-supply and rang from step to step under trapezoidal integration until the flip-flop settled low. In other events all four stages fell at once at a falling clock edge crossed in one step, with cmp, rdy and the clear steady | open. spice/solver.spice, included by every deck that holds the controller, sets gear integration at the decks' 5 ns step limit: ctrl_hold at tt, VIN 0.55 V gave 17 falls of the stages under trapezoidal defaults, 3 with trtol 1, none with gear and none with gear tightened to reltol 1e-4 and trtol 1, which takes 3.5 times the time points (doc/solver.md, the bench with 20 ns edges on rdy and cmp; with the earlier ideal step the same four settings gave 21, 1, 4 and 0), but gear gave 4 at ss_cold. In CI's run with gear, pgood_once reached 8 edges (tt, VIN 0.60 V) and reenable_edges 8 extra edges (ss_cold). Gear with a 3e-16 C charge tolerance held ctrl_hold at a 20 ns step limit but gave 36 to 46 PGOOD edges in wake at ff_hot and 4 extra in reenable at ss_cold (scratch runs) |
| ctrl (extracted) | the controller extracted from its routed layout with Magic (132 devices with junction areas, 74 fF of wire and diffusion capacitance) lost its state as often as the kit's netlist: 9 PGOOD falls in ctrl_hold under trapezoidal integration (scratch run) | its nodes gain only 1 to 2 fF each, still under the charge tolerance | not taken: the solver setting above holds both netlists (scratch run of the extracted controller with gear: no fall), and the routed netlist stays what the decks simulate |
| boost, pump | f1 fell to -0.55 V at the first clock edge after EN rose (ff_hot, VIN 0.60 V, extracted core) | parked, c1 sat high at r2 near VIN while f1, f2 sat at VSS with VPUMP, so c1's first fall took f1 a full VIN below VSS | parked with both plates low: MPE2 cuts both pull-ups and MNP1 2/0.35 holds c1 at 0, so the first edge lifts f2 and MN1 refills f1: lowest flying node -0.22, -0.23 and -0.20 V (core bench from the parked state, tt, ss_cold, ff_hot, extracted), row core_fly_min |
| pump_reverse bench | no value on the extracted pump | extraction renumbers the switches; a sense at the pump's ports cannot serve, since the reservoir is inside the pump cell and the two halves conduct opposite ways at each crossing | four replicas of the pump's switches driven by copies of f1, f2, VIN and VPUMP, which extraction keeps: the same 3.94242 % as the device-name measure in one run on the schematic pump (tt); tests/test_pump_reverse_bench.py holds the replicas to pump.sch |
| pump_reverse bench | the first replica version read 111 % at tt | series sense sources carried the replicas' capacitive currents, which ring under trapezoidal integration | [id] of each replica, its direction from the nets |
| pump_reverse bench | the figure moved from 1.8 to 3.9 % at tt when probes were added | the NMOS pulses at the c1, c2 crossings last a few ns, and reltol 1e-3 resolves them differently as the deck changes | reltol 1e-4 in the deck: 2.42 %, and 2.41 % at 1e-5 |
| ldo | PGOOD high with VOUT above 1.05 V: VOUT peaked at 1.066 V (ff_hot, VIN 0.60 V) and 1.060 V (0.55 V) about 2 us after PGOOD rose, decaying over 40 to 60 us | the VOUT-low sense tripped at 0.93 V (ff_hot), but its output s, a high-impedance node fed by a few nA, took about 2 us to swing below MBS's threshold while VOUT ramped at 75 mV/us; the boost was fully off only near 1.05 V, and the 8.7 kHz loop then took tens of us to pull the excess back | the boost fades: s is loaded by a diode MSN that MBS mirrors 76 times, and the sense mirror is 2.5:1 at L 8 um, so the boost falls off as VOUT nears 0.96 V; VOUT while PGOOD is high 0.986 to 1.006 V at ff_hot (wake waveforms, VIN 0.55 and 0.60 V), start-up peak at most 1.024 V with mismatch (ldo_dc) |
| ldo_dc bench | with the faded boost, 4 of 40 mismatch samples at ss_cold settled at VOUT 0.68 to 0.73 V, and a transient from one such point regulated at 0.997 V | the operating point was hinted with fixed values of the regulated loop's inner nets (s, d, g and others); with the faded boost s sits a diode drop up, so the hint no longer matched and Newton settled on a point that no start reaches (the old deck put 6 of the same 40 samples at 0.64 to 0.75 V) | VOUT is taken where the LDO arrives from rest: ldo_start.sp starts it from 0 V with EN, the pump's fitted source and rdy in order, and reads VOUT once settled; ldo_ac and ldo_step take their operating point with the start's end state as the hint and fail if it lands more than 5 mV from the start: 120 of 120 samples regulated, 0.977 to 1.019 V, at the same CPU time a run |
| ctrl, whole-circuit decks | under gear at the decks' 5 ns step the controller still went wrong at rising clock edges too: a stage that missed its tied-high D, a stage that rose with its D low, two stages that fell together with the clear released (load step at ss_cold, stages saved) | the same 1 to 5 fC nodes under the charge tolerance; a setting that step-controls them costs two to three times the CPU time of the whole-circuit decks, and ngspice applies it to the whole run | the controller's clock stops while pg is high, so it has no state to lose while PGOOD holds; the long decks run its routed netlist as logic (d_cosim with Icarus, spice/ctrl_cosim.spice); its transistors are judged on ctrl_hold's sixteen fills and the lshck bench under gear with reltol 1e-4 and trtol 1 |
| lshck | parked with its input low, the set node s rested on about 3 fF with every device to it off; in the stop, with pg high for as long as PGOOD holds, leakage would move it | the shifter's pull-ups and pull-downs each act only in the state they end, so none holds s between edges | the keeper MPKS (HVT, gated by pg's inverse) holds s at VPUMP while the clock is stopped and is off whenever it runs: lshck_park at ff_hot gives s at 1.78 V from an operating point with no hint and no ckh edge over 500 us; with MPKS removed (scratch netlist) the same bench gave s at 0.95 V, ckh at 0.43 V, 2 edges and 2.7 uA from VPUMP |
| whole-circuit decks | a wake run with the controller as logic took 208 s of CPU against 126 s | ngspice lowers trtol to 1 for the whole circuit once a deck holds an XSPICE A device | `set xtrtol=7` in the control block of every deck that includes the top |
| ctrl_cosim | every co-simulated run at ss_cold failed with "time reversal" in Icarus's VPI shim | a d_cosim delay below the step limit cuts back an analog step that has passed pg's change, and ngspice then steps behind Icarus's time | d_cosim delay 5 ns, the decks' step limit; pg lags the logic by 5 ns |
| whole-circuit decks | without gear, runt double edges a few ns apart on ckh (7 to 10 in a wake run at tt and ff_hot, one inside a fill) | trapezoidal integration rings at the clock shifter's output | gear kept in the long decks (0 to 2 such samples, all while the clear is asserted) |
| lshck bench | with the clock stopped after pg, the running rows (edge, duty, VPUMP current over five cycles after pg) had no cycles to measure | the bench measured the running clock after the fill | three windows: running with the clear held (edge, duty, running current), the fill (edges to pg, none after it), the stop (VPUMP current), then a clear and a refill with the shortest pulse measured across them |
| ctrl_hold bench | once the clock stops after pg, counting falls after pg reads 0 by construction, and the long decks no longer simulate the controller's transistors | the bench judged only the hold | sixteen releases of cmp, 6.3 us apart so that they walk through the clock's phase, each counted to pg (4 or 5 edges), with no stage falling while the clear is released, under gear with reltol 1e-4 and trtol 1 |
| wake bench | vpump_7ua read 1.060 V at ss_cold once the settled window was moved to 65 us to save CPU time | the start-up into 7 uA at ss_cold is slow: VPUMP falls to about 0.95 V while VOUT starts and is still recovering at 65 us | the window stays at 80 to 105 us; EN falls at 110 us and the run ends at 120 us (it ended at 140 us) |
| model | a chip bench using the module's defaults woke 22 % early at tt (31.3 against 40.2 us) | the defaults were typed in from an older fit and never followed later fits (t_ldo_delay 11.6 against 16.5 us, ldo_i_limit 16.5 against 7.5 uA) | `make model-params` writes the defaults block and model/params_CORNER.svh from the block runs; row model_defaults_wake runs the defaults against the tt transistor wake run |
| model bench | the same wake deck gave PGOOD at 39.2 us when run by hand and 37.3 us inside signoff | signoff runs ngspice with its own .spiceinit through SPICE_USERINIT_DIR; without it the run is a different simulation | a deck is rerun by hand only with SPICE_USERINIT_DIR set to the run's spice/ folder |
| ctrl_hold bench | the bench held at every corner in CI's run, yet whole-circuit runs lost states at ss_cold | rdy and cmp rose as an ideal step behind 10 kOhm and 5 fF, and ckh carried no wire load, unlike the top | 20 ns edges on rdy and cmp and 5 fF on ckh, as in the lshck bench: 4 falls of the stages at ss_cold (gear at 5 ns), 0 at tt and ff_hot; row ctrl_hold stands in the pending list |
| por, pgood, outbuf | PGOOD followed VOUT down to 0.147 V in a brown-out at ss_cold (rectifier at 0.40 V for 40 us while regulated, brownout bench) | por's falling level rested on a hysteresis path whose pull-up on detb was about 0.1 pA into 50 fF coupled to VPUMP, so rdy stayed high down to VPUMP 0.4 V; the comparator's tap switch, gated by cmp at VPUMP, froze sel above VREF | a brown-out level in por (HVT PMOS against a reference from its sink), a comparator with a fixed tap and positive-feedback hysteresis, outbuf's collapse sense; 0.89 to 0.98 V (brownout bench) |
| por | the first brown-out level took 3.2 us to act at 45 mV/us | the 200 fF on ib_por took 9 nA of the 25 nA sink as VPUMP fell, so the mirrored reference dropped by a third, and a hold on detb gated by rdy alone sank microamps against the trip | 50 fF on ib_por (bok already holds rdy low until the sink runs) and a hold of one reference unit; 0.37 to 0.49 us (por bench) |
| por | the level's mirrors carried about four times their ratio, 124 nA from VPUMP at tt | L 1 um mirrors with 1.3 V of drain against their diode's 0.85 V: drain-induced barrier lowering in weak inversion | the PMOS mirror at L 2 um; 107 nA for the whole cell at tt, sink included |
| por | with 7 uA at ss_cold the macro restarted in a loop and PGOOD never rose (wake, vpump_7ua's run) | the LDO's start pulls VPUMP to about 0.96 V, under the level; armed by rdy, then by pg alone, the level tripped, since VPUMP is still recovering as pg rises | the level is armed once pg is high with VPUMP above it (a latch on pg and x) |
| outbuf | with cmp and rdy low and VPUMP at 0.56 V, PGOOD rose to VOUT at ss_cold (outbuf bench) | the NAND's standard PMOS pull-ups cannot lift nandb below about 0.9 V of VPUMP, so M5's gate sat low | LVT pull-ups, and a sense from VOUT gated by VPUMP that cuts M5's source and pulls PGOOD low; under 10 mV at every corner |
| pgood | with the tap fixed, cmp fell only at VOUT 0.82 to 0.84 V at 45 mV/us | the second stage's LVT PMOS (2/2 um) tripped far from o1's resting low level, so o1 had to slew far | a standard PMOS of 1/0.5 um in the second stage; 0.87 to 0.92 V (pgood bench) |
| brownout_chain bench | the level was not measured at tt | the comparator cleared PGOOD first, which disarmed the chain's por, so its rdy never fell in the slow window | the level is read from a copy of por armed by its own rdy in the same deck |
| model | PGOOD 32 % late after EN low for 2 us at tt (43.2 against 33.3 us) | the model restarted por and the pump from rest and discharged VOUT through a resistor that drew too much near 1 V | por's and the pump's state kept through EN low, a current-and-conductance pull-down and a warm LDO restart, each from a block run; 3.0 to 5.3 % (model bench) |
| por | with the arming latch held by rdy alone, 14 then 28 of 60 mismatch samples gave no level (por bench) | as rdy fell through mid-level during a trip, the latch let go, MPX stopped pulling detb and the hold took it back: rdy settled between the rails | the latch holds while rdy is high or VPUMP is under the arming level (NOT x2), which stays true through the whole trip; one sample at ss_cold still gives no level (pending) |
| por | the trip took 1.45 to 1.65 us at 45 mV/us after an inverter on x was added | the inverter's 0.42/8 um NMOS put about 27 fF of gate on x, which a 10 nA reference moves slowly | the latch reads NOT x2 from a minimum inverter on x2, which falls about 40 mV before x; 0.57 to 0.73 us |
| por | 330 nA from VPUMP at ff_hot | a 1/0.35 um LVT PMOS with its gate at VPUMP leaks about 250 nA at ff, 70 C | L 1 um, then the inverter moved to x2 at minimum size; 83 nA |
| por | ngspice stopped at ss_cold with 'Pclm is not positive' | the kit's HVT PMOS bin at 0.42/8 um fails its parameter check at ss | two 0.42/4 um devices in series (MH2, MH2B) |
| ctrl_hold, reenable, brownout benches | in a clean-clone CI run two of ctrl_hold's three runs were stopped at signoff's 30-minute time-out, so rows ctrl_hold and ctrl_hold_fill had no value and the verdict was FAIL; reenable's runs took 22 to 26 minutes and brownout's 16 to 20 | eight runs at once on the 8 cores of a slower machine: ctrl_hold at tt and ss_cold took 16 and 17 CPU-minutes run with two others, and more than 30 minutes of wall time beside seven | the three benches set their own time-out in signoff/sieboost.toml; minutes = 20 was tried first and stopped every run of ctrl_hold and reenable at 20 minutes, since minutes sets the time-out itself, so minutes = 60; the runs and their rows are unchanged |

## Attempts on rows still missed

Each attempt below is a schematic run of the bench named, at tt unless a corner is given.

| row | attempt | change | figure |
|---|---|---|---|
| iq_noload | 1 | booster with a latching level shifter and parked drivers | 16.4 uA (noload) |
| iq_noload | 2 | both clock drivers from one latch output, matched paths; pump PMOS 6/0.5 | 15.0 uA |
| iq_noload | 3 | rail switches driven to 0 V inside their window, smaller refill switches and buffer pull-ups | 14.9 uA |
| iq_noload | 4 | boost and pump drawn as MIM arrays with one bottom plate each (0.77 % of each capacitor, not 2 %), pump switches 1/0.35 and 2/0.35, LDO quiescent 0.34 uA | 11.69 uA, met (extracted core) |
| pump_reverse | 1 | PMOS refill switches, wider buffer and rail switches | 65.4 % (boost bench) |
| pump_reverse | 2 | both clock drivers from one latch output through matched paths | 16.5 %; 11.8 % at ss_cold, 31.3 % at ff_hot |
| pump_reverse | 3 | as above with less leakage in the booster | 15.6 %; 8.2 % at ss_cold, 17.6 % at ff_hot |
| pump_reverse | 4 | pump switches back at L 0.35 um, narrowed to 1 um NMOS and 2 um PMOS; core drawn | 3.2 %; 4.1 % at ss_cold, 10.3 % at ff_hot (scratch runs of the measure on the extracted pump with its extracted device names) |
| pump_reverse | 5 | each PMOS as a stack of 2 x 4/0.35 (scratch, extracted) | 2.73 %; 1.34 % at ss_cold, 5.52 % at ff_hot |
| pump_reverse | 6 | each PMOS as a stack of 3 x 6/0.35 (scratch, extracted) | 2.75 %; 1.46 % at ss_cold, 4.93 % at ff_hot; iq_noload 11.92 uA, vpump_7ua 1.1555 V; not taken, since a stack acts as a longer channel than the specification's 0.35 um |
| pump_reverse | 7 | one PMOS of 1.5/0.35 (scratch, extracted) | 2.41 %; 1.21 % at ss_cold, 8.48 % at ff_hot; vpump_7ua 1.124 V, missed |
| reenable_held, pgood_once | 1 | x2 pre-charged from VREF while rdy is low | start-up cured, re-enable slowed past other rows |
| reenable_held, pgood_once | 2 | the hold's pull-up MK2 at L 1 um instead of 8 | not met |
| reenable_held, pgood_once | 3 | the hold waits for a unit sink, restarts with every enable and releases after an 18 fF delay | 0.987 to 1.001 V, 2 edges at every corner: met (scratch runs before the controller joined the top) |
| lshck_ivpump | 1 | shifter logic in pfet_01v8 | the shifter alone 126 nA at ff_hot, 1.78 V (lshck bench) |
| lshck_ivpump | 2 | hvt PMOS throughout, smaller output driver | 175.2 nA with ctrl at ff_hot, 1.78 V (shifter 88.8 nA), 145.4 nA at tt, 1.78 V; 57.6 to 96.3 nA at ss_cold |
| lshck_ivpump | 3 | ctrl's clock stopped once pg is high: an integrated clock gate (dlclkp_1) enabled by pg's inverse ahead of its clock tree, in a scratch copy of the routed netlist | 105.5 nA at ff_hot, 1.78 V against 182.1 nA without the gate in the same setting (lshck bench, scratch); the controller's share falls from 86 to 9 nA and the shifter's 96.2 nA is left, so the row is still missed; not taken into the RTL |
| lshck_ivpump | 4 | the clock stopped at the shifter's VIN-side input while pg is high (a latch transparent while ck is low and a NOR), a keeper on s | 0.29 to 1.25 nA at every corner with the clock stopped; 27 to 99 nA while it runs with the clear held (lshck bench): met |

The floor of pump_reverse was measured with the pump alone driven by ideal complementary clocks
(scratch runs, not in CI): 2.6 % with 1 ns edges and 8.1 % with 3 ns edges. The PMOS conducts
backward until its flying node passes VPUMP, which happens only in the slow tail of each clock
edge, so the row needs edges near 1 ns with under 0.1 ns of skew. That costs driver current,
which iq_noload could not spare while the bottom plates were estimated at 2 %. Drawn, the plates are
0.77 % of each capacitor, the no-load current is met, and narrower switches brought the backward
charge under 5 % at tt and ss_cold. At ff_hot the remainder is the PMOS off current at L 0.35 um
(about 60 nA/um at 70 C) from VPUMP into the low flying node, which no width removes without losing
VPUMP at 7 uA at ss_cold.

The clock shifter's row (lshck_ivpump, 100 nA, the plan's VPUMP budget for ctrl, lsh and por) was
missed at 1.78 V while the controller's clock ran: about 39 fF switched a cycle by four dfrtp_1 and
three clkbuf_1, and 30 to 42 fF by the shifter's own nodes. Stopping the controller's clock inside the
routed netlist (attempt 3) left the shifter's share. Stopping it at the shifter's VIN-side input
(attempt 4) leaves nothing on VPUMP switching while PGOOD holds, and the row is met with a wide margin.
