# sieboost datasheet

sieboost regulates a 1.0 V rail for a sensor tag's sensing domain from the rectified output of an RF
harvester, and flags the rail as good on PGOOD. You connect VIN to the rectifier, supply VREF and
IBIAS from the host, and enable the macro with EN. All figures here are from schematic simulations
(no block is drawn yet) of the run named beside them; none is from an extracted layout or from the
model, which is not built yet.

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
domain through the level shifter. The LDO then
starts: while VOUT is below the PGOOD threshold, a 0.4 uA boost pulls the pass gate down and a clamp
keeps the gate a diode drop under VPUMP, so VOUT ramps at about 0.05 V/us without emptying the
reservoir. PGOOD rises when the comparator sees VOUT above 0.91 V.

With EN low, the mirrors are clamped, the oscillator stops with its clock low, the buffer and booster
park so that only NMOS devices stand off VIN, the pass device is off and VOUT is discharged.

## Specification rows

Schematic, `signoff run signoff/sieboost.toml`. The corners are tt (VIN 0.575 V open circuit, 27 C),
ss_cold (0.55 V, 0 C, low resistors and capacitors) and ff_hot (0.60 V, 70 C, high resistors and
capacitors).

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT at 2 uA, settled, VIN 0.55 and 0.60 V | 0.95 | 1.05 | V | 0.999 to 1.002 | 0.993 to 1.009 | 0.986 to 0.993 | wake |
| VOUT at 2 uA with mismatch, 3 sigma | 0.95 | 1.05 | V | 0.987 to 1.014 | 0.987 to 1.014 | 0.985 to 1.010 | ldo_dc |
| EN to PGOOD, VIN 0.55 and 0.60 V | | 100 | us | 34.2 to 39.7 | 38.3 to 47.2 | 32.0 to 37.3 | wake |
| efficiency, VIN 0.55 V | 10 | | % | 18.9 | 21.1 | 11.6 | wake |
| PGOOD rises after EN falls | | 0 | edges | 0 | 0 | 0 | wake |
| VIN current, no load, VIN 0.575 V | | 12 | uA | 14.9, not met | | | noload |
| VIN current, EN low, 70 C, VIN 0.60 V | | 200 | nA | | | 87.6 | pdown |
| pump open circuit, VIN 0.60 V | | 1.85 | V | 1.74 | 1.74 | 1.68 | pump_oc |
| oscillator frequency | 0.6 | 1.6 | MHz | 0.99 to 1.03 | 0.91 to 0.92 | 1.00 to 1.09 | osc |
| PGOOD rising threshold, 3 sigma | 0.88 | 0.94 | V | 0.896 to 0.923 | 0.897 to 0.924 | 0.895 to 0.922 | pgood |
| PGOOD hysteresis, 3 sigma | 20 | | mV | 28.5 | 28.4 | 28.4 | pgood |
| LDO phase margin, 2 to 7 uA | 45 | | deg | 72.9 to 78.1 | 70.0 to 75.0 | 73.7 to 79.2 | ldo_ac |
| efficiency at tt (stretch) | 20 | | % | 18.9, not met | | | wake |
| VOUT at 5 uA at tt (stretch) | 0.95 | | V | 0.997 to 1.002 | | | wake |

The project adds rows of its own for cases the specification implies:

| row | min | max | unit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| VOUT steady with the load removed | 0.95 | 1.05 | V | 0.983 to 1.006 | 0.973 to 1.006 | 0.974 to 1.000 | noload |
| LDO phase margin, divider as the only load | 45 | | deg | 51.2 | 53.4 | 49.7 | ldo_ac |
| VOUT at the first PGOOD rise, also after a re-enable from 0.3 V | 0.88 | | V | 0.956 | 0.976 | 0.939 | reenable |
| VPUMP minimum with 7 uA at VOUT, VIN 0.55 V | 1.15 | | V | | 1.161 | | wake |
| oscillator frequency with the pin at 0.50 V | 0.6 | 1.6 | MHz | 1.09 | 0.79 | 1.17 | osc |
| en_h high from a 0.50 V pin, VPUMP 0.55 and 1.78 V | 90 | | % of VPUMP | 100 | 100 | 100 | lsh |
| en_h low after EN falls, same conditions | | 10 | % of VPUMP | 0.0 | 0.0 | 0.0 | lsh |
| backward charge in the pump, share of the load charge | | 5 | % | 15.6, not met | 8.2, not met | 17.6, not met | boost |
| smaller clock swing of c1, c2 at 3.3 uA | 0.95 | | V | 1.11 | 1.03 | 1.09 | boost |
| fb tap noise at 1 kHz | 40 | 180 | nV/rtHz | 87.5 | 75.4 | 102.7 | divider_noise |

The no-load VIN current and the pump's backward charge are not met yet, and stand in
`signoff/pending` with their figures. About 6 uA of the no-load current charge the bottom plates of
the four 53 pF flying capacitors at 1 MHz, an estimate of 2 % of each capacitor that the drawn core
will replace.

## Area

Before layout, the MIM capacitors set the area of the boost and pump core: four 53 pF flying
capacitors (162.6 um square each), the 30 pF reservoir and the 20 pF booster rail reservoir,
131,000 um2 in all. The LDO's 12.8 pF Miller capacitor adds 6,400 um2.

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

Start-up of the whole circuit at tt with 2 uA at VOUT, schematic (wake bench, made by `make plots`).
VOUT overshoots to about 1.03 V after the start-up boost ends, and jumps to about 1.08 V for under
1 us as EN falls, when the pass gate is pulled up through the Miller capacitor.

![LDO loop at tt](plots/loop_tt.png)

LDO loop gain and phase at tt for 2, 4.5 and 7 uA and with the divider as the only load, through the
pump's Thevenin source fitted in the same run, schematic (ldo_ac bench, made by `make plots`).
