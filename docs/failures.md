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
| boost, pump | VPUMP and the 2 VIN rail collapse at ss_cold when 8.3 uA is drawn | the doubler's refill NMOS gets only VIN of gate drive, 0.13 uA/um at ss and 0 C | open, see the pending list |
| lsh | en_h never rose at ss_cold with VPUMP at 1.55 V or more, and stuck high at 1.2 V | a cross-coupled standard PMOS pair with VPUMP of gate drive beat an LVT pull-down with 0.50 V of gate drive | each pull-up is limited to 25 nA by a PMOS mirror from one IBIAS unit |
| ldo | VOUT cycles between 0.35 and 1.15 V in the whole circuit at tt; the LDO alone oscillates near 170 kHz after a slow start | the loop gain has a second peak near 200 kHz that the phase-margin measure at the first unity crossing never saw, and the first stage slews 100 nA into a 2.9 pF compensation capacitor | see the LDO entry below |
| osc fault | a planted fault that tied the ring's NMOS sources to VSS moved the frequency only from 1.0 to 1.07 MHz | the period is set by the starved PMOS charging the timing capacitors | the fault plants a slip in the IBIAS diode instead, which moves every mirror |
| wake bench | efficiency and EN-to-PGOOD printed as 'failed' | `.meas` with `par()` expressions needs vectors that `.save` dropped, and the netlist measures were evaluated twice | every measure of the whole-circuit benches runs in the control block |
