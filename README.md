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
             |      divider (60 x res_high_po) +-- pg, pgl taps
             +-----> pgood (comparator, hysteresis) -- cmp --> ctrl (4 edges) -- pgq --> outbuf -- PGOOD
 ck -----------> lshck (clock shifter, ns edges) -- ckh ------^            [VOUT domain: outbuf]
 en_i, enb -> lsh -> en_h --> por (VPUMP above about 1.3 V) -> rdy: ldo, pgood, ctrl clear, outbuf enable
```

The controller ctrl (rtl/ctrl.sv, SystemVerilog on sky130_fd_sc_hd) raises PGOOD once the
comparator has been high for four clock edges and clears it at once when the comparator or rdy
falls; its clock is the ring's, shifted into the VPUMP domain by lshck. It goes through the kit's
OpenROAD flow (`flow/`), and every whole-circuit run simulates the flow's routed netlist as the kit's
cell SPICE. A real-number SystemVerilog model of the macro (`model/`) takes its parameters from block
runs at each corner and is compared with the transistors' wake-up.
The booster and the pump with its capacitors form the drawn core (`layout/`, Magic scripts run by
`make layout`), 190,800 um2 in two cells.

## Results

Every figure below is from `signoff run signoff/sieboost.toml` at the specification's corners: tt
(0.575 V, 27 C), ss_cold (0.55 V, 0 C, low passives) and ff_hot (0.60 V, 70 C, high passives). The
boost and pump core is drawn in Magic and simulated as its extracted netlist (capacitance only); every
other block is a schematic. The datasheet, [docs/datasheet.md](docs/datasheet.md), has every row.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VOUT at 2 uA, settled window, VIN 0.55 and 0.60 V | 0.95 to 1.05 V | 1.000 to 1.002 V | 1.000 to 1.001 V | 0.999 to 1.002 V | wake |
| EN to PGOOD, VIN 0.55 and 0.60 V | at most 100 us | 29.0 to 30.7 us | 25.4 to 37.4 us | 25.6 to 26.9 us | wake |
| efficiency at VIN 0.55 V | at least 10 % | 22.4 % | 24.8 % | 12.2 % | wake |
| VIN current, no load | at most 12 uA | 11.7 uA | | | noload |
| VIN current, EN low | at most 200 nA | | | 88.0 nA | pdown |
| pump open circuit, VIN 0.60 V | at most 1.85 V | 1.76 V | 1.76 V | 1.69 V | pump_oc |
| LDO phase margin, 2 to 7 uA | at least 45 deg | 77.9 to 78.4 deg | 77.9 to 78.3 deg | 78.1 to 78.4 deg | ldo_ac |
| PGOOD rising threshold, mean and 3 sigma | 0.88 to 0.94 V | 0.896 to 0.924 V | | | pgood |
| oscillator frequency | 0.6 to 1.6 MHz | | 0.91 MHz (lowest) | 1.09 MHz (highest) | osc |
| VOUT over a 2-7-2 uA load step | 0.90 to 1.10 V | 0.970 to 1.035 V | 0.972 to 1.032 V | 0.965 to 1.038 V | ldo_step |

The rows that are not met yet, and the parts not built yet, are listed with their figures and
reasons in `signoff/pending`, which CI prints. Three rows stand there now: the pump's backward charge
(which its bench cannot read on the extracted pump), and two re-enable and start-up cases at ss_cold
and ff_hot where VOUT sags with PGOOD already high. The core's own configuration,
`signoff/core.toml` (DRC, LVS and a row on the booster and pump alone), is signed off.

`.ci/run` prints its CPU time (user plus system): 73.8 CPU-minutes and 742 s of wall time on 8 cores for the last clean-clone run, drawn core included. `make crossings` runs each block's bench at the
corner crossings outside CI and writes docs/crossings.md; it has not been run on this design yet,
so the corners are not closed.

## Use

Two commands do all the set-up and work. Both need the SKY130 kit under `$PDK_ROOT`, xschem,
Magic, KLayout, ngspice, Python 3 with matplotlib and pytest, and the project's sign-off command `signoff`.

    make sim     # the whole circuit at the typical corner: EN-to-PGOOD, VOUT, efficiency and VIN
                 # current on the terminal, and the start-up plot in build/plots/wake_tt.png
    make test    # the tests of the project's own measurement code, then the whole sign-off
                 # (signoff/core.toml, then signoff/sieboost.toml)

`signoff` is a tool this project needs; it is installed on the build machine and is not part of
the repository. A change is signed off only when the last line of `signoff run
signoff/sieboost.toml` reads SIGNOFF PASS. While rows stand in `signoff/pending` the verdict is
SIGNOFF OPEN, which is not a sign-off.

While designing, run one bench at one corner:

    make netlists
    signoff sim signoff/sieboost.toml wake --corner tt --out build/signoff/mine

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic per leaf cell, each device with the reason for its size |
| layout/ | Magic scripts that draw the boost and pump core with the kit's device generators |
| spice/ | the top netlist `sieboost`, which only wires leaves, and `front` (bias to pump) for block benches |
| benches/ | one ngspice deck per bench, named as the rows name them |
| scripts/ | the pump's Thevenin fit, the LDO command bench, the PGOOD edge analysis, the datasheet plots |
| signoff/ | `sieboost.toml`, the locked `sieboost.limits.toml`, `core.toml` (the drawn core), `pending` |
| tests/ | tests of the measurement code (`cases/`), planted faults (`faults/`) |
| docs/ | datasheet, design review table, failure notes, plots |
