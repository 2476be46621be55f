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
 VREF 0.5 V -----> ldo (OTA, PMOS pass, 12.8 pF Miller) -- VOUT (50 pF, 2 uA)
             |        ^ fb = VOUT/2           |
             |      divider (60 x res_high_po) +-- pg, pgl taps
             +-----> pgood (comparator, hysteresis) -- cmp --> outbuf -- PGOOD  [VOUT domain]
 en_i, enb -> lsh -> en_h --> por (VPUMP above about 1.2 V) -> rdy: ldo, pgood, outbuf enable
```

The controller that will hold PGOOD for four clock edges is not built yet. Until it is, the
comparator drives outbuf directly, gated by rdy (en_h and por).

## Results

Every figure below is from a schematic run of the whole circuit or a block (no part is drawn yet),
made by `signoff run signoff/sieboost.toml` (or `signoff sim` of the bench named) with the
specification's corners: tt (0.575 V, 27 C), ss_cold (0.55 V, 0 C, low passives) and ff_hot
(0.60 V, 70 C, high passives). The datasheet, [docs/datasheet.md](docs/datasheet.md), has every row.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VOUT at 2 uA, settled window | 0.95 to 1.05 V | 0.999 to 1.004 V | 0.62 to 1.08 V (VIN 0.55 V), 0.997 to 1.063 V (0.60 V) | 0.988 to 0.995 V | wake |
| EN to PGOOD | 100 us | 25.6 to 31.3 us | 43 to 73 us | 25 to 32 us | wake |
| efficiency at VIN 0.55 V | 10 % | 18.5 % | 16.8 % | 8.7 % | wake |
| VIN current, no load | 12 uA | 15.8 uA | | | noload |
| VIN current, EN low | 200 nA at ff_hot | | | 37 nA | pdown |
| LDO phase margin, 2 to 7 uA | 45 deg | 68.6 to 74.8 deg | not measured | 73.5 to 79.0 deg | ldo_ac |
| PGOOD rising threshold, 3 sigma | 0.88 to 0.94 V | 0.898 to 0.923 V | | | pgood |
| oscillator frequency | 0.6 to 1.6 MHz | 0.99 to 1.02 MHz | 0.91 to 0.92 MHz | 1.00 to 1.09 MHz | osc |

The rows that are not met yet, and the parts not built yet, are listed with their figures and
reasons in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up and work. Both need the SKY130 kit under `$PDK_ROOT`, xschem,
ngspice, Python 3 with matplotlib and pytest, and the project's sign-off command `signoff`.

    make sim     # the whole circuit at the typical corner: EN-to-PGOOD, VOUT, efficiency and VIN
                 # current on the terminal, and the start-up plot in build/plots/wake_tt.png
    make test    # the tests of the project's own measurement code, then the whole sign-off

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
| spice/ | the top netlist `sieboost`, which only wires leaves, and `front` (bias to pump) for block benches |
| benches/ | one ngspice deck per bench, named as the rows name them |
| scripts/ | the pump's Thevenin fit, the LDO command bench, the PGOOD edge analysis, the start-up plot |
| signoff/ | `sieboost.toml`, the locked `sieboost.limits.toml`, `pending` |
| tests/ | tests of the measurement code (`cases/`), planted faults (`faults/`) |
| docs/ | datasheet, design review table, failure notes, plots |
