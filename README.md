# sieboost

sieboost is a SKY130 hard macro that turns the rectified rail of an RF energy harvester into a
regulated 1.0 V supply with a power-good flag. VIN comes from a rectifier of 0.55 to 0.60 V open
circuit behind 1 kOhm. A current-starved ring oscillator, a two-phase buffer, a capacitive clock
booster and a cross-coupled charge pump with a gain of three make VPUMP (about 1.5 V), and an LDO
regulates VOUT from it. PGOOD rises once VOUT has crossed 0.91 V. The clock chain, the booster and
the pump are simulated together as transistors in every whole-circuit run, so the pump's clock edges
are the ones its own buffer makes into its own flying capacitors.

```
 rectifier model: {vdd} --1k--+-- VIN (200 pF)
                              |
 IBIAS 100 nA -> bias -> osc (3-stage starved ring, 1 MHz)                 [VIN domain]
 EN ----------> bias -> en_i, enb       | ck
                                        v
                      nov (two phases, tapered buffer) -- b1, b2, na, nb (0..VIN)
                                        v
                      boost (doubler rail r2 = 2 VIN, drivers) -- c1, c2 (0..2 VIN)
                                        v
                      pump (cross-coupled stage, 2 x 53 pF, 30 pF reservoir) -- VPUMP
                                        |                                  [VPUMP domain]
 VREF 0.5 V -----> ldo (OTA, cascode Miller 3.2 pF, PMOS pass) -- VOUT (50 pF, 2 uA)
             |        ^ fb = VOUT/2           |
             |      divider (60 x res_high_po) +-- pg tap
             +-----> pgood (comparator, hysteresis) -- cmp --> ctrl (4 edges) -- pgq --> outbuf -- PGOOD
 ck -----------> lshck (clock shifter, ns edges) -- ckh ------^            [VOUT domain: outbuf]
 en_i, enb -> lsh -> en_h --> por (released above 1.05 to 1.35 V, brown-out below 0.83 to 1.06 V) -> rdy: ldo, pgood, ctrl clear, outbuf enable
 VOUT, VPUMP --> outbuf's collapse sense: PGOOD held low from VOUT once VPUMP has collapsed
```

The controller ctrl (rtl/ctrl.sv, SystemVerilog on sky130_fd_sc_hd) raises PGOOD once the
comparator has been high for four clock edges and clears it at once when the comparator or rdy
falls; its clock is the ring's, shifted into the VPUMP domain by lshck. While pg is high, a clock
gate at the shifter's VIN-side input (a latch transparent while the ring's clock is low, and a NOR)
holds the controller's clock low, so neither the shifter nor the flip-flops switch while PGOOD
holds; a clear restarts the clock at the next whole rising edge, and the chain refills in four
edges. The controller goes through the kit's OpenROAD flow (`flow/`).

PGOOD falls in a brown-out. A fading field collapses VPUMP first and VOUT follows it down through the
LDO's dropout, so PGOOD's deassertion cannot rest on the VPUMP domain alone. por's brown-out level
(an HVT PMOS with its gate at VSS against a reference mirrored from por's 25 nA sink) takes rdy low
while VPUMP still carries the comparator, the controller and outbuf: a trip clears PGOOD, turns the
LDO off and waits for por's release, a full restart. The level is armed once PGOOD is high with VPUMP
above it, so the LDO's start-up dip of VPUMP cannot trip it. The comparator has no tap switch (hysteresis by
positive feedback), so its output falls to not good as its supply falls, and outbuf holds PGOOD low
from VOUT once VPUMP has collapsed. A real-number SystemVerilog
model of the macro (`model/`) takes its parameters from block runs at each corner and is compared
with the transistors' wake-up.

The kit's cell SPICE carries no junction areas, so as transistors the controller's nodes hold only a
few fC, under ngspice's charge tolerance, and its flip-flops can lose their state when a clock edge
falls inside one step. The long whole-circuit decks (wake, noload, reenable, pdown, line_step and the
model bench's transistor runs) therefore run the flow's routed netlist as logic, in Icarus on the
kit's cell models through ngspice's d_cosim (`spice/ctrl_cosim.spice`), with the cells' input
capacitance on clk, rdy and cmp, input bridges that switch at 0.2 V so that the circuit decides as
VPUMP sags, and pg driven through the kit's buf_1 on VPUMP. They keep `spice/solver.spice` (gear at
the decks' 5 ns step), which damps ringing at the clock shifter's output. The routed netlist as
transistors is judged on ctrl_hold (sixteen fills with the clock and VPUMP from the chain and pump)
and lshck, under gear with reltol 1e-4 and trtol 1; `make solver-check` compares the two in wake runs
at three corners and writes [doc/solver.md](doc/solver.md).
The booster and the pump with its capacitors form the drawn core (`layout/`, Magic scripts run by
`make layout`), 192,154 um2 in two cells.

## Results

Every figure below is from `signoff run signoff/sieboost.toml` as CI's `.ci/run` ran it on a clean
clone of this design, at the specification's corners: tt (0.575 V, 27 C), ss_cold (0.55 V, 0 C, low
passives) and ff_hot (0.60 V, 70 C, high passives). The boost and pump core is drawn in Magic and
simulated as its extracted netlist (capacitance only); the controller is its routed netlist, as logic
in the whole-circuit runs and as the kit's cells in ctrl_hold and lshck; every other block is a
schematic. The model's rows compare the real-number model with a transistor run. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has every row.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VOUT at 2 uA, settled window, VIN 0.55 and 0.60 V | 0.95 to 1.05 V | 1.000 to 1.001 V | 1.000 to 1.001 V | 1.001 V | wake |
| VOUT whenever PGOOD is high, VIN 0.55 and 0.60 V | 0.95 to 1.05 V | 0.982 to 1.003 V | 0.981 to 1.001 V | 0.985 to 1.006 V | wake |
| VOUT at 2 uA with mismatch, 3 sigma | 0.95 to 1.05 V | 0.963 to 1.032 V | 0.962 to 1.032 V | 0.965 to 1.033 V | ldo_dc |
| EN to PGOOD, VIN 0.55 and 0.60 V | at most 100 us | 42.8 to 43.5 us | 45.7 to 50.4 us | 40.2 to 40.3 us | wake |
| PGOOD edges in a wake run | at most 2 | 2 | 2 | 2 | wake |
| clock edges from release to PGOOD, every enable | 4 or 5 | 4 | 4 | 4 | wake, reenable, noload |
| efficiency at VIN 0.55 V | at least 10 % | 22.4 % | 24.4 % | 12.6 % | wake |
| VIN current, no load | at most 12 uA | 11.29 uA | | | noload |
| VIN current, EN low | at most 200 nA | | | 97.4 nA | pdown |
| pump open circuit, VIN 0.60 V | at most 1.85 V | 1.76 V | 1.76 V | 1.69 V | pump_oc |
| LDO phase margin, 2 to 7 uA | at least 45 deg | 77.9 to 78.3 deg | 77.9 to 78.3 deg | 77.9 to 78.2 deg | ldo_ac |
| PGOOD rising threshold, mean and 3 sigma | 0.88 to 0.94 V | 0.901 to 0.931 V over the corners | | | pgood |
| oscillator frequency | 0.6 to 1.6 MHz | 0.99 to 1.03 MHz | 0.91 to 0.92 MHz | 1.00 to 1.09 MHz | osc |
| model's wake-up against the transistors | at most 15 % | 2.0 % | 3.7 % | 0.3 % | model |
| the model's own defaults against the transistors | at most 15 % | 2.0 % | | | model |
| controller fills, sixteen releases: edges; stage falls | 4 or 5; 0 | 4; 0 | 4; 0 | 4; 0 | ctrl_hold |
| shifter and controller VPUMP current, clock stopped | at most 100 nA | 0.30 to 0.59 nA | 0.12 to 0.24 nA | 0.33 to 1.25 nA | lshck |
| controller bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | ctrl_tb (Icarus) |
| controller routed: violations; slack slow, fast | 0; at least 0 ns | 0; 1.876, 0.202 ns | | | ctrl_flow (OpenROAD) |
| VOUT over a 2-7-2 uA load step | 0.90 to 1.10 V | 0.970 to 1.035 V | 0.972 to 1.032 V | 0.967 to 1.040 V | ldo_step |
| brown-out (0.40 V for 40 us): lowest VOUT while PGOOD reads high | at least 0.83 V | 0.931 V | 0.978 V | 0.893 V | brownout |
| brown-out: PGOOD edges; field's return to PGOOD | 2; at most 100 us | 2; 34.0 us | 2; 37.3 us | 2; 32.0 us | brownout |
| PGOOD low before VPUMP reaches the level less 50 mV | at least 0 mV | 43 to 55 mV | 24 to 36 mV | 139 to 151 mV | brownout_chain |
| por brown-out level, nominal (one ss_cold sample open) | 0.75 to 1.11 V | 0.939 V | 1.033 V | 0.815 V | por |
| model's re-enable against the transistors | at most 15 % | 3.0 % | 5.3 % | 3.4 % | model |

The one row that is not met is the pump's backward charge at ff_hot (10.9 % against 5 %), with
seven recorded attempts. The other open items, listed with their figures and reasons in
`signoff/pending` (which CI prints), are por's brown-out rows, open on one ss_cold mismatch sample,
the VIN pin's start-up sag, the corner crossings and the plots, which were not run on this design,
and CI's CPU time: 635.3 CPU-minutes and 6672 s of wall
time for the clean-clone `.ci/run` behind these figures on 8 cores (281.8 CPU-minutes and 3045 s in an earlier
session's run of the same circuits), above the target of about 120.
The core's own configuration, `signoff/core.toml` (DRC, LVS and rows on the booster and pump alone,
the lowest flying node among them), is signed off.

## Use

Two commands do all the set-up and work. Both need the SKY130 kit under `$PDK_ROOT`, xschem,
Magic, KLayout, ngspice, Yosys, Icarus Verilog, OpenROAD with the kit's OpenROAD flow under
`$FLOW_HOME`, Python 3 with matplotlib and pytest, and the project's sign-off command `signoff`.

    make sim     # the whole circuit at the typical corner: EN-to-PGOOD, VOUT, efficiency and VIN
                 # current on the terminal, run folder in build/signoff/sim
    make test    # the tests of the project's own measurement code, then the whole sign-off
                 # (signoff/core.toml, then signoff/sieboost.toml)

`signoff` is a tool this project needs; it is installed on the build machine and is not part of
the repository. A change is signed off only when the last line of `signoff run
signoff/sieboost.toml` reads SIGNOFF PASS. While rows stand in `signoff/pending` the verdict is
SIGNOFF OPEN, which is not a sign-off.

While designing, run one bench at one corner:

    make netlists
    signoff sim signoff/sieboost.toml wake --corner tt --out build/signoff/mine

Longer runs stay outside CI, and each writes what it found into the repository:

    make crossings      # each block's bench at the corner crossings: doc/crossings.md
    make solver-check   # wake with the controller as logic against its transistors, three corners: doc/solver.md
    make model-params   # the model's parameter file at each corner and its defaults: model/
    make plots          # the datasheet's plots from their own runs: doc/plots/
    make duty           # a duty-cycled record of the model at tt: doc/duty.md

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic per leaf cell, each device with the reason for its size |
| layout/ | Magic scripts that draw the boost and pump core with the kit's device generators |
| spice/ | the top netlist `sieboost`, which only wires leaves, `front` (bias to pump) for block benches, `ctrl_cosim.spice`, the controller as logic for the long decks, and `solver.spice`, the decks' solver setting |
| benches/ | one ngspice deck per bench, named as the rows name them |
| rtl/ | the controller ctrl and its two Icarus benches (alone, and inside the model) |
| flow/ | the controller's OpenROAD flow configuration and constraints |
| model/ | the real-number SystemVerilog model, its parameter file at each corner (generated by `make model-params`), the rectifier model, the wake and duty benches |
| scripts/ | the pump's Thevenin fit, the LDO and model command benches, the controller's bench and flow scripts and its SPICE netlist writer, the PGOOD edge analysis, the datasheet plots |
| signoff/ | `sieboost.toml`, the locked `sieboost.limits.toml`, `core.toml` (the drawn core), `pending` |
| tests/ | tests of the measurement code (`cases/`), planted faults (`faults/`) |
| doc/ | datasheet, design review table (`design_review.rst`), failure notes, the corner crossings, the solver check, plots |
