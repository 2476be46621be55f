# Design review

The plan was reviewed before any circuit existed, by reading alone. Each finding below was fixed in
the plan, and each has a bench, a test or a run in this project that shows how the circuit handles
it. A second reading of the plan and the specification found three more cases (R1 to R3); each was
run at one corner before it was entered here. Figures are from schematic runs of the bench named, at
the corner named; "sign-off" means `signoff run signoff/sieboost.toml`.

| id | failing case | severity | fix | shown by | figure and run | status |
|---|---|---|---|---|---|---|
| DR1 | Dead time at the flying nodes makes a cross-coupled stage conduct backward | high | phases complementary at the flying nodes; break-before-make only inside each driver | benches/boost.sp, reverse_pct | pending, see the note below | open |
| DR2 | Booster drivers on the 2 VIN rail driven 0 to VIN never turn their PMOS off | high | drivers on r2 driven from a latching level shifter on r2; only NMOS stand off VIN when parked | benches/boost.sp, c_swing_v and r2_v | pending, see the note below | open |
| DR3 | LDO output pole is the output conductance over 50 pF, not gm/CL; Miller inside the amplifier leaves no margin | high | OTA with the Miller capacitor across the pass device (12.8 pF), unity gain near 15 kHz | ldo_ac, pm_deg at every unity crossing at 2, 4.5 and 7 uA | tt 68.6 to 74.8 deg, ff_hot 73.5 to 79.0 deg (sign-off); ss_cold not measured, the pump fit collapses | open at ss_cold |
| DR4 | A stiff VPUMP overstates the phase margin | medium | ldo_ac feeds VPUMP through the pump's Thevenin source fitted in the same run, and the reservoir | ldo_ac prints pump_voc_fit_v, pump_rout_fit_kohm, vout_v | tt 1.72 V and 65 kOhm, ff_hot 1.65 V and 22 kOhm; VOUT 0.999 to 1.000 V | done |
| DR5 | Mixed threshold types at domain crossings: shifters never flip from a 0.50 V input | high | LVT pull-downs, pull-ups limited to 25 nA by a mirror from one IBIAS unit | lsh bench, rows lsh_flip_high and lsh_flip_low, VIN 0.50 V, VPUMP 0.55 and 1.78 V | en_h high 99.99 to 100 %, low under 0.02 % at tt, ss_cold and ff_hot (sign-off) | done |
| DR6 | ctrl and outbuf never reset while VPUMP rises; re-enable with VOUT at 0.3 V | high | por (release near 1.2 V, hysteresis) ANDed with en_h gates ldo, pgood and outbuf | wake (every PGOOD edge, VOUT at the first); reenable bench, row reenable_pgood | tt: two PGOOD edges, VOUT 0.975 V at the first; re-enable from 0.34 V: VOUT 0.978 V at PGOOD, VPUMP stays above 1.39 V | done for the circuit; the Icarus reset test waits for ctrl |
| DR7 | LDO in dropout at 4.5 and 7 uA at ss_cold with small flying capacitors | high | 53 pF flying capacitors (35 kOhm in booster and pump) | ldo_ac and ldo_dc print vpump_min_8u3_v from the pump fit | ss_cold: VPUMP collapses at 8.3 uA (sign-off) | open |
| DR8 | Start-up inrush sags the VIN pin to 0.50 V | medium | VIN domain designed for a 0.50 V pin | wake prints vin_min_v; row osc_freq_sag at VIN 0.50 V | tt 0.476 to 0.498 V, ss_cold 0.518 V, ff_hot 0.42 to 0.44 V (the ff_hot chain current is too high) | open at ff_hot |
| DR9 | Power-down leakage of wide LVT PMOS at ff_hot | high | wide stages parked so that only LVT NMOS stand off VIN | pdown at ff_hot; single-device table in the datasheet | 37 nA against 200 nA (sign-off) | done |
| DR10 | Standard-Vt input pairs have no headroom at a 0.5 V common mode at ss, 0 C | high | LVT input pairs in ldo and pgood | ldo_dc prints tail_vds_v | see the sign-off values of ldo_dc.tail_vds_v | done |
| DR11 | The model leaves out start-up delays | medium | model parameters for the EN-to-clock delay, por release and slew | model bench, wake_err_pct | the model is not built | not built |
| DR12 | CI time of ldo_dc's pump fit and of the PGOOD ramp | medium | the fit starts near the settled point (20 us at two loads, in the same run); pgood is read unclocked | .ci/run prints the wall time | an ldo_ac run takes about 18 s at tt | done |
| DR13 | Divider of narrow res_xhigh_po: 14 mV of 3-sigma ratio error | medium | res_high_po units, 60 in series | rows pgood_rise and vout_mismatch with mismatch; divider_noise | pgood rise 3 sigma 0.898 to 0.923 V at tt; fb noise 87.5 nV/rtHz at tt | done |
| R1 | With the load removed the pass device carries only the divider's 0.5 uA; a loop sized at 2 uA can oscillate, and no bench would show it | high | compensation sized for the divider-only current; phase margin taken at every unity crossing | row ldo_pm_noload (ldo_ac at noload = 1); row vout_noload (noload, VOUT min and max over the window) | tt 49.0 deg, ff_hot 49.6 deg; VOUT 0.979 to 1.021 V at tt | done at tt and ff_hot |
| R2 | Flying capacitors sized without the ripple, so the pass device drops out each cycle at ss_cold | high | 53 pF per flying capacitor (35 kOhm in all) | pump fit at 8.3 uA in ldo_ac and ldo_dc (vpump_min_8u3_v) | ss_cold: the pump collapses at 8.3 uA | open |
| R3 | PGOOD rises at VOUT 0.70 V if VREF settles after EN | medium | the pin table requires VREF and IBIAS settled before EN rises; the model will report a violation | scratch run of the wake bench at tt with VREF at 0.35 V until 60 us | PGOOD rose at 26 us with VOUT 0.69 V | rule in the pin table; the model's check is not built |

Notes:
- The first LDO (a two-stage amplifier with nested Miller compensation) printed 95 to 100 deg of
  phase margin because its bench read only the first unity crossing. Its loop gain crossed 0 dB again
  near 200 kHz, and the whole circuit cycled VOUT between 0.35 and 1.15 V at tt. The bench now prints
  the margin at every crossing, and each is judged.
- DR1 and DR2: the booster's reverse charge and swing are measured by benches/boost.sp, which is
  being written with the booster's fix for ss_cold.
