# sieboost datasheet

sieboost regulates a 1.0 V rail for a sensor tag's sensing domain from the rectified output of an RF
harvester, and flags the rail as good on PGOOD. You connect VIN to the rectifier, supply VREF and
IBIAS from the host, and enable the macro with EN. The boost and pump core is drawn in Magic; every
figure from a whole-circuit or core bench below simulates its extracted netlist (capacitance only),
with every other block as a schematic, unless the figure says schematic. None is from the model,
which is not built yet.

## Pins

| pin | direction | range | notes |
|---|---|---|---|
| VIN | supply in | 0.50 to 0.60 V | the rectifier's rail (0.55 to 0.60 V open circuit behind 1 kOhm, 200 pF); the start-up inrush sags the pin to 0.42 to 0.48 V for a few us (schematic, wake) |
| VSS | ground | 0 V | one substrate ground |
| VOUT | supply out | 1.0 V, 2 uA rated, 7 uA for stability | 50 pF on the board side; discharged to VSS while EN is low |
| EN | in | 0 or VIN | host logic from the harvester rail, threshold near VIN/2 |
| VREF | in | 0.5 V | gate loads only. VREF must be settled at 0.5 V before EN rises, and held until EN falls |
| IBIAS | in | 100 nA into the pin | four diode-connected LVT NMOS hold the pin at 0.36 V (ff, 70 C) to 0.45 V (ss, 0 C), 0.41 V at tt (operating point of bias alone, scratch run), so the host source needs at least 0.5 V of compliance. IBIAS must be present before EN rises, and held until EN falls |
| PGOOD | out | 0 or VOUT | push-pull from VOUT; pulled low at once when EN falls |

The macro cannot detect a late VREF. Both PGOOD thresholds and the regulated voltage scale with
VREF, so with VREF at 0.35 V the LDO regulates to 0.70 V and PGOOD still rises. A whole-circuit run
at tt with VREF held at 0.35 V until 60 us raised PGOOD at 26 us with VOUT at 0.69 V (scratch run of
the wake bench with a late VREF, not part of CI). This is why the two host inputs must be settled
first.

## Operation

With EN high, the bias block mirrors IBIAS into the ring oscillator, which runs near 1 MHz. The
two-phase buffer drives the booster's doubler, whose local rail r2 sits near 2 VIN, and the
booster's drivers swing the pump's 53 pF flying capacitors from 0 to 2 VIN. The pump charges its
30 pF reservoir to VPUMP. The power-on detector releases rdy once VPUMP passes about 1.2 V (1.03 to
1.34 V over the corners for a slow ramp, scratch runs of por alone) and EN has reached the VPUMP
domain through the level shifter. After a re-enable, rdy also waits
until the bias sink current has charged a 128 fF node in por, about 2 us. The LDO then starts: its
own small comparator of fb against VREF switches a boost sink at the Miller capacitor's cascode node
until VOUT nears 0.9 V, so the start-up does not depend on the PGOOD comparator, and the pass current
is limited by that sink over the 3.2 pF Miller capacitor. The comparator restarts in its not-good
state after every EN-low pulse. PGOOD rises when the comparator sees VOUT above 0.91 V.

With EN low, the mirrors are clamped, the oscillator stops with its clock low, the buffer and booster
park so that only NMOS devices stand off VIN, the pass device is off and VOUT is discharged.

## Specification rows

`signoff run signoff/sieboost.toml`, extracted boost and pump core, other blocks schematic. The
corners are tt (VIN 0.575 V open circuit, 27 C), ss_cold (0.55 V, 0 C, low resistors and
capacitors) and ff_hot (0.60 V, 70 C, high resistors and capacitors).

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT at 2 uA, settled, VIN 0.55 and 0.60 V | 0.95 | 1.05 | V | 1.000 to 1.002 | 1.000 to 1.001 | 0.999 to 1.002 | wake |
| VOUT at 2 uA with mismatch, 3 sigma | 0.95 | 1.05 | V | 0.964 to 1.033 | | | ldo_dc (20 samples, schematic LDO through the pump fitted on the extracted core) |
| EN to PGOOD, VIN 0.55 and 0.60 V | | 100 | us | 29.0 to 30.7 | 25.4 to 37.4 | 25.6 to 26.9 | wake |
| efficiency, VIN 0.55 V, 20 clock periods | 10 | | % | 22.4 | 24.8 | 12.2 | wake |
| PGOOD rises after EN falls | | 0 | edges | 0 | 0 | 0 | wake |
| VIN current, no load, VIN 0.575 V | | 12 | uA | 11.7 | | | noload |
| VIN current, EN low, 70 C, VIN 0.60 V | | 200 | nA | | | 88.0 | pdown |
| pump open circuit, VIN 0.60 V | | 1.85 | V | 1.76 | 1.76 | 1.69 | pump_oc |
| oscillator frequency | 0.6 | 1.6 | MHz | | 0.91 (lowest) | 1.09 (highest) | osc |
| PGOOD rising threshold, 3 sigma | 0.88 | 0.94 | V | 0.896 to 0.924 over the corners | | | pgood (schematic) |
| PGOOD hysteresis, 3 sigma | 20 | | mV | at least 28.3 over the corners | | | pgood (schematic) |
| LDO phase margin, 2 to 7 uA | 45 | | deg | 77.9 to 78.4 | 77.9 to 78.3 | 78.1 to 78.4 | ldo_ac |
| efficiency at tt (stretch) | 20 | | % | 22.4 | | | wake |
| VOUT at 5 uA at tt (stretch) | 0.95 | | V | 0.9999 to 1.001 | | | wake |

The mismatch row above was taken at tt in a separate run after the operating-point hints of the DC
bench were added (`signoff sim signoff/sieboost.toml ldo_dc --corner tt`); the other corners are
judged by CI. Without those hints a few mismatch samples settled on an operating point with VOUT
near 0.6 V that no transient reaches.

The project adds rows of its own for cases the specification implies:

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT steady with the load removed | 0.95 | 1.05 | V | 1.001 to 1.007 over the corners | | | noload |
| LDO phase margin, divider as the only load | 45 | | deg | 76.5 | 76.6 | 76.9 | ldo_ac |
| VOUT over a 2-7-2 uA load step | 0.90 | 1.10 | V | 0.970 to 1.035 | 0.972 to 1.032 | 0.965 to 1.038 | ldo_step |
| comparator falls during that step | | 0 | falls | 0 | 0 | 0 | ldo_step |
| VOUT at every PGOOD rise, EN-low pulses of 0.5 to 20 us | 0.88 | | V | 0.909 lowest over the corners | | | reenable |
| lowest VOUT while PGOOD is high over those pulses | 0.85 | | V | met | 0.717, not met | 0.755, not met | reenable |
| enables with no PGOOD rise | | 0 | enables | 0 | 0 | 0 | reenable |
| PGOOD edges in a wake run | | 2 | edges | 2 | 4 at VIN 0.60 V, not met | 2 | wake |
| VPUMP minimum with 7 uA at VOUT, VIN 0.55 V | 1.15 | | V | | 1.166 | | wake |
| oscillator frequency with the pin at 0.50 V | 0.6 | 1.6 | MHz | | 0.79 (lowest) | 1.17 (highest) | osc |
| smaller clock swing of c1, c2 at 3.3 uA | 0.95 | | V | | 1.046 (lowest) | 1.133 (highest) | boost |
| backward charge in the pump | | 5 | % | 3.2 | 4.1 | 10.3, not met | scratch runs on the extracted pump; the CI bench cannot read it there |
| fb tap noise at 1 kHz | 40 | 180 | nV/rtHz | | 75.4 (lowest) | 102.8 (highest) | divider_noise |

The rows not met stand in `signoff/pending` with their reasons. The re-enable and start-up sags come
from the LDO's cascode node, which starts from 0 V when the pass gate is released. The rejection from
VPUMP to VOUT is -56.2 dB at 1 kHz, -32.3 dB at 100 kHz and -41.9 dB at 1 MHz at tt (-44.9 dB at
1 kHz at ff_hot, ldo_step). The no-load VIN current at ff_hot, outside the row's corner, is 30.2 uA
(noload bench), most of it the pump's PMOS off current at L 0.35 um and 70 C.

## Area

The drawn core is 190,800 um2: the pump 86,700 um2 (two 53 pF flying capacitors as 6 x 5 arrays of
29.6 um units and the 30 pF reservoir) and the booster 104,100 um2 (two 53 pF doubler capacitors, the
20 pF rail reservoir and 39 transistors). Each array has one shared bottom plate, extracted at
0.41 pF to VSS. The LDO's 3.2 pF Miller capacitor adds about 1,600 um2.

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

![Start-up at tt](plots/wake_tt.png)

Start-up of the whole circuit at tt with 2 uA at VOUT (wake bench, made by `make plots`). The plot
was made before the core was drawn and the LDO's compensation changed, and has not been remade.

![LDO loop at tt](plots/loop_tt.png)

LDO loop gain and phase at tt through the pump's Thevenin source fitted in the same run (ldo_ac
bench, made by `make plots`), from the first LDO with the Miller capacitor on the pass gate; it has
not been remade for the cascode compensation.

![Drawn core](plots/core_layout.png)

The boost and pump core as drawn by `layout/*.tcl` with the kit's Magic device generators (made by
`make layout-plot`).
