Design review
=============

The plan was reviewed before any circuit existed, by reading alone. Each finding below was fixed in
the plan, and each has a bench, a test or a run in this project that shows how the circuit handles
it. A second reading of the plan and the specification found three more cases (R1 to R3); each was
run at one corner before it was entered here. Figures are from schematic runs of the bench named, at
the corner named; "sign-off" means ``signoff run signoff/sieboost.toml``.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - DR1
     - Dead time at the flying nodes makes a cross-coupled stage conduct backward
     - high
     - both clock drivers follow one latch output through matched paths, so c1 and c2 cross near mid-swing
     - boost bench, row pump_reverse (backward charge against load charge, 3.3 uA)
     - 2.88 % tt, 1.36 % ss_cold, 10.90 % ff_hot against 5 % (clean-clone CI run, extracted pump, replica measure)
     - open, in the pending list
   * - DR2
     - Booster drivers on the 2 VIN rail driven 0 to VIN never turn their PMOS off
     - high
     - drivers on r2 driven from a latching level shifter on r2; rail switches driven to 0 V inside their window; only NMOS and two 0.42/1 PMOS stand off VIN when parked
     - boost bench, row boost_swing; pdown
     - c1, c2 swing at least 1.03 V at every corner; r2 1.05 V at tt; power-down 87.6 nA at ff_hot (sign-off)
     - done; note the timing exception below
   * - DR3
     - LDO output pole is the output conductance over 50 pF, not gm/CL; Miller inside the amplifier leaves no margin
     - high
     - OTA with the Miller capacitor across the pass device (12.8 pF), unity gain near 15 kHz
     - ldo_ac, pm_deg at every unity crossing at 2, 4.5 and 7 uA
     - 72.9 to 78.1 deg tt, 70.0 to 75.0 deg ss_cold, 73.7 to 79.2 deg ff_hot, one crossing each (sign-off)
     - done
   * - DR4
     - A stiff VPUMP overstates the phase margin
     - medium
     - ldo_ac feeds VPUMP through the pump's Thevenin source fitted in the same run, and the reservoir
     - ldo_ac prints pump_voc_fit_v, pump_rout_fit_kohm, vout_v
     - tt 1.66 V and 23 kOhm, ss_cold 1.62 V and 45 kOhm, ff_hot 1.68 V and 21 kOhm; VOUT within 2 mV of 1.0 V (sign-off)
     - done
   * - DR5
     - Mixed threshold types at domain crossings: shifters never flip from a 0.50 V input
     - high
     - LVT pull-downs; pull-ups limited to 25 nA by a mirror from one IBIAS unit
     - lsh bench, rows lsh_flip_high and lsh_flip_low, VIN 0.50 V, VPUMP 0.55 and 1.78 V
     - en_h high at 100 % and low under 0.02 % of VPUMP at every corner (sign-off)
     - done
   * - DR6
     - ctrl and outbuf never reset while VPUMP rises; re-enable with VOUT at 0.3 V
     - high
     - por (release near 1.2 V, hysteresis, power-up state held by two capacitors) ANDed with en_h gates ldo, pgood and outbuf
     - wake (every PGOOD edge, VOUT at the first); reenable bench, row reenable_pgood
     - one rise and one fall per wake run; VOUT at the first PGOOD rise 0.939 to 0.976 V, also after a re-enable from 0.34 V (sign-off)
     - done for the circuit; the Icarus reset test waits for ctrl
   * - DR7
     - LDO in dropout at 4.5 and 7 uA at ss_cold with small flying capacitors
     - high
     - 53 pF flying capacitors (35 kOhm in booster and pump); PMOS refill switches in the doubler
     - ldo_ac and ldo_dc print vpump_min_8u3_v from the pump fit; row vpump_7ua (whole circuit)
     - 1.204 V at 8.3 uA in the fit, 1.161 V with 7 uA at VOUT in the whole circuit, ss_cold (sign-off)
     - done
   * - DR8
     - Start-up inrush sags the VIN pin to 0.50 V
     - medium
     - VIN domain designed for a 0.50 V pin
     - wake prints vin_min_v; row osc_freq_sag at VIN 0.50 V
     - the pin sags to 0.44 to 0.46 V at tt, 0.48 V at ss_cold and 0.42 to 0.44 V at ff_hot for a few us, below the 0.50 V design point; the whole circuit still starts at every corner, and the oscillator runs at 0.79 MHz at ss_cold with the pin at 0.50 V (sign-off)
     - open: the sag is deeper than the design point; no soft start yet
   * - DR9
     - Power-down leakage of wide LVT PMOS at ff_hot
     - high
     - wide stages parked so that only LVT NMOS (and two 0.42/1 PMOS) stand off VIN
     - pdown at ff_hot; single-device table in the datasheet
     - 87.6 nA against 200 nA (sign-off)
     - done
   * - DR10
     - Standard-Vt input pairs have no headroom at a 0.5 V common mode at ss, 0 C
     - high
     - LVT input pairs in ldo and pgood
     - ldo_dc prints tail_vds_v
     - LDO tail 0.10 to 0.12 V at ss_cold, 0.14 to 0.15 V at tt (sign-off, 20 samples); comparator tail 0.147 V at ss_cold (scratch run of pgood alone)
     - done
   * - DR11
     - The model leaves out start-up delays
     - medium
     - model parameters for the EN-to-clock delay, por release and slew
     - model bench, wake_err_pct
     - the model is not built
     - not built
   * - DR12
     - CI time of ldo_dc's pump fit and of the PGOOD ramp
     - medium
     - the fit starts near the settled point (24 us with the load stepped in at 10 us, two loads, in the same run); pgood is read unclocked
     - .ci/run prints the wall time
     - whole sign-off 10 min 36 s on 8 cores (.ci/run on a clean clone); one wake run about 1 minute
     - done
   * - DR13
     - Divider of narrow res_xhigh_po: 14 mV of 3-sigma ratio error
     - medium
     - 60 res_high_po units in series
     - rows pgood_rise and vout_mismatch with mismatch; row divider_noise
     - PGOOD rise 0.895 to 0.924 V at 3 sigma; divider thermal noise at the fb tap, divider alone, 75 to 103 nV/rtHz (sign-off)
     - done
   * - R1
     - With the load removed the pass device carries only the divider's 0.5 uA; a loop sized at 2 uA can oscillate, and no bench would show it
     - high
     - compensation sized for the divider-only current; the margin is taken at every unity crossing
     - row ldo_pm_noload (ldo_ac at noload = 1); row vout_noload (noload, VOUT min and max over the window)
     - 51.2 deg tt, 53.4 deg ss_cold, 49.7 deg ff_hot; VOUT 0.973 to 1.006 V (sign-off)
     - fixed
   * - R2
     - Flying capacitors sized without the ripple, so the pass device drops out each cycle at ss_cold
     - high
     - 53 pF per flying capacitor (35 kOhm in all) from the first cut
     - pump fit (vpump_min_8u3_v); row vpump_7ua
     - see DR7
     - already handled
   * - R3
     - PGOOD rises at VOUT 0.70 V if VREF settles after EN
     - medium
     - the pin table requires VREF and IBIAS settled before EN rises; the model will report a violation
     - scratch run of the wake bench at tt with VREF at 0.35 V until 60 us
     - PGOOD rose at 26 us with VOUT 0.69 V
     - rule in the pin table; the model's report is not built and stands in the pending list


Notes:

- DR2: four small PMOS in boost (MPU1, MPU2 at 2 um and MPF1, MPF2 at 3 um) take a 0-to-VIN gate
  (na, nb) while their sources sit on a doubler flying node. They are off only because their gate
  is high while that node sits at VIN; any overlap of na or nb with the node's high phase makes them
  conduct. Their widths keep such a crowbar small, and the boost bench's rail and swing figures
  include it, but a timing change in nov must be checked against it.
- The first LDO (a two-stage amplifier with nested Miller compensation) printed 95 to 100 deg of
  phase margin because its bench read only the first unity crossing. Its loop gain crossed 0 dB again
  near 200 kHz, and the whole circuit cycled VOUT between 0.35 and 1.15 V at tt. The bench now prints
  the margin at every crossing, and each is judged.
- DR1: the pump alone, driven by ideal complementary clocks, gives 2.6 % with 1 ns edges and 8.1 %
  with 3 ns edges (scratch runs), so the row needs edges near 1 ns with little skew. The attempts
  so far are listed in the failure notes.

Review of the first landing
---------------------------

A second review read the landed whole circuit (schematics, three corners) and ran cases that the rows
did not sample. Each finding was mended at its cause and has a row or a test that fails without the
mend. Figures are from ``signoff run signoff/sieboost.toml`` with the boost and pump core drawn and
extracted (capacitance only) and every other block schematic, unless a scratch run is named.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - L1
     - After EN low for 5 us while regulated (tt), PGOOD rose with VOUT at 0.721 V; after 2 us it rose at 0.905 V and stayed high while VOUT fell to 0.725 V
     - high
     - the comparator's first stage is held not good while rdy is low; por releases rdy only once the bias sink current charges a 128 fF node; the LDO has a start-up sense of its own; its bias-ready hold waits for a unit sink, restarts with every enable and releases the gate after an 18 fF delay; the controller clears PGOOD at once and raises it four clock edges after the comparator
     - reenable bench (EN low for 0.5, 2, 5, 10 and 20 us in one deck a corner), rows reenable_pgood, reenable_held, reenable_recovers; ctrl_tb's re-enable cases
     - VOUT at every PGOOD rise 0.997 to 1.048 V; lowest VOUT while PGOOD is high 0.991 V (ss_cold) to 1.001 V; every enable ends with PGOOD high (sign-off run)
     - met
   * - L2
     - A 2 to 7 uA step dropped VOUT to 0.865 V (tt) and 0.829 V (ss_cold), PGOOD fell, and the step back overshot to 1.14 V
     - high
     - the Miller capacitor (3.2 pF) feeds VOUT into a cascode's source instead of the pass gate, so the gate rides VPUMP; pass device 24/1
     - ldo_step bench (LDO, divider and pgood through the fitted pump, 2-7-2 uA with 100 ns edges), rows ldo_step_min, ldo_step_max, ldo_step_pgood; every phase-margin row
     - VOUT 0.965 to 1.038 V, no comparator fall at any corner; rejection from VPUMP to VOUT -56.2, -32.3 and -41.9 dB at 1 kHz, 100 kHz and 1 MHz (tt), -44.9 dB at 1 kHz at ff_hot; phase margin 77.9 to 78.4 deg at 2 to 7 uA and 76.5 deg or more with the divider only
     - met
   * - L3
     - The pump's PMOS were 6/0.5 um; the specification sets L 0.35 um
     - medium
     - pfet_01v8_lvt 2/0.35 and nfet_01v8_lvt 1/0.35 switches
     - the pump netlist; rows vpump_7ua, pump_voc, i_powerdown
     - VPUMP minimum 1.166 V with 7 uA at ss_cold; open circuit at most 1.761 V; power-down 88.0 nA at ff_hot
     - met
   * - L4
     - The MIM bottom-plate estimate (2 % of each capacitor) was three times the kit's extraction rules
     - medium
     - both cells drawn as arrays of 30 um units with one shared bottom plate each; the wire loads were dropped and the extraction decides
     - row iq_noload on the extracted core
     - c1 and c2 carry 0.41 pF each to VSS (0.77 % of 53 pF); no-load VIN current 11.69 uA at tt against 12 uA
     - met
   * - L5
     - CI took 180 CPU-minutes, 100 of them in ldo_dc's pump fit
     - medium
     - one transient from near the settled point: bias, flying nodes, rail and VPUMP preset, the second load stepped in after the first window, each window three whole clock periods (30 us simulated instead of 60); the re-enable sweep is one deck a corner
     - .ci/run prints its CPU time
     - 73.8 CPU-minutes and 742 s on 8 cores, drawn core included (.ci/run on a clean clone)
     - done
   * - L6
     - The PGOOD glitch count missed a glitch to 0.6 V
     - high
     - PGOOD counts as high above 0.3 V; every return above it after EN falls counts, and PGOOD still above it 1 us after EN falls counts
     - tests/test_wake_post.py (a 50 ns pulse to 0.5 V counts, a clean fall counts nothing, a late fall counts, a garbled file fails)
     - 0 glitches in every wake run
     - met
   * - L7
     - Efficiency was averaged over 18 clock cycles at ss_cold and 22 at ff_hot
     - low
     - exactly 20 periods of the run's own clock from 80 us
     - wake prints eff_window_us
     - 17.5 to 22.9 us windows; efficiency 20.7 % tt, 24.8 % ss_cold, 12.2 % ff_hot at VIN 0.55 V
     - met
   * - L8
     - Controller clock through a 25 nA shifter; Liberty below 1.28 V; the controller's current counts three times in iq_noload
     - medium
     - a clock shifter lshck of its own (dynamic set and reset nodes into a NAND latch, no static current); ctrl is four flip-flops cleared by the comparator and rdy; the whole-circuit runs simulate its routed netlist at VPUMP
     - lshck bench loaded by the routed netlist at VIN 0.50 V and VPUMP 1.15 and 1.78 V, rows lshck_edge, lshck_duty, lshck_ivpump, lshck_edges_to_pg; iq_noload and i_powerdown with both in
     - edges 0.22 to 1.42 ns, duty 47.6 to 58.0 %, 4 edges at every corner; VPUMP current 57.2 to 179.3 nA against 100 nA; iq_noload 11.74 uA at tt (CI run); power-down 90.3 nA at ff_hot once the shifter's VIN-side gates sit behind a header that EN turns off (222.2 nA before, sign-off run)
     - edges and power-down met; VPUMP current open, in the pending list
   * - L9
     - The model's pump fit covered only 3.3 and 8.3 uA
     - medium
     - the fit takes VIN at 0.60, 0.54, 0.48 V and the sagged level, IBIAS at 1 and 0.7 times, loads 0 to 12 uA, VPUMP down to 0.95 V; Rout carries a VIN term; the oscillator is a table against VIN; por, the LDO's dropout and start-up from a VPUMP-domain block run
     - the model bench prints the fit's residual and both runs' intervals (first clock, rdy, VOUT at 0.91 V, comparator, PGOOD)
     - pump residual 7 to 16 mV; wake_err_pct 0.1 % tt, 4.0 % ss_cold, 5.6 % ff_hot (CI run)
     - met
   * - L10
     - VOUT at 0.25 V before rdy (ff_hot); 1.08 V as EN falls; -0.09 V as rdy rises (ss_cold); f1 at -0.51 V at the first clock edge (ff_hot)
     - low
     - the new compensation no longer couples the gate's pull-up into VOUT
     - scratch start-up runs of the whole circuit
     - as EN falls VOUT stays at 1.001 V; the dip as rdy rises is -0.008 V at ss_cold and -0.05 V at ff_hot; VOUT stayed at 0 V before rdy at tt (ff_hot not rerun); f1's undershoot was not rerun
     - partly mended; the rest is listed in the failure notes


Review of the second landing
----------------------------

A third review read the landed design (boost and pump drawn and extracted, the controller routed,
the model and the datasheet), ran a clean-clone CI and whole-circuit cases that the rows did not
sample. Each finding is mended at its cause or listed in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - M1
     - PGOOD fell and rose again with VOUT at 1.0 V and EN, rdy and cmp high: 6 edges in CI's wake run at tt, VIN 0.55 V, and false edges in whole-circuit runs under EN, load and line sequences
     - high
     - spice/solver.spice, included by every deck that holds the controller: gear integration with a 3e-16 C charge tolerance, so the step control resolves the standard cells' edges (their nodes hold 1 to 5 fC, under ngspice's 10 fC default), and a 20 ns step limit in those decks
     - ctrl_hold bench (clock chain, pump, lshck and ctrl alone), row ctrl_hold at every corner; ``make solver-check`` (doc/solver.md) with trapezoidal, gear and tightened settings; rows pgood_once, reenable_edges, noload_edges
     - ctrl_hold at tt, VIN 0.55 V (doc/solver.md): 17 falls under trapezoidal defaults, 3 with trtol 1, none under gear and none under gear tightened, but 4 under gear at ss_cold (scratch run); wake at tt, VIN 0.55 V: 2 edges under gear where trtol 1 gave 10 (scratch runs); gear still lost states: 2 extra edges in a 380 us re-enable run at tt, and a lower charge tolerance with a 20 ns step limit held ctrl_hold but gave 36 to 46 edges in wake at ff_hot and 4 extra in reenable at ss_cold (scratch runs, doc/failures.md); in the clean-clone CI run of this design: pgood_once 2 to 6 edges, reenable_edges 2 extra at ss_cold, noload_edges 6 at ss_cold, reenable_recovers 1 at ss_cold; ctrl_hold 0 at every corner with an ideal step on rdy and cmp, 4 falls at ss_cold once the bench got 20 ns edges (scratch run)
     - open: rows that still miss stand in the pending list
   * - M2
     - f1 fell to -0.55 V at the first clock edge after EN rose (ff_hot, VIN 0.60 V), forward-biasing the switches' drains into the substrate
     - medium
     - the booster parks with both plates low, so the first edge lifts the flying nodes
     - core bench from the parked state, row core_fly_min (at least -0.3 V) in signoff/core.toml
     - lowest flying node -0.22, -0.23 and -0.20 V at tt, ss_cold and ff_hot (core bench, extracted core); power-down 97.4 nA at ff_hot (pdown, scratch run); pump_reverse rechecked below
     - met
   * - M3
     - pump_reverse gave no value on the drawn core: its bench read the switches by device name, which extraction renumbers
     - medium
     - replicas of the four switches driven by copies of f1, f2, VIN and VPUMP, which extraction keeps; checked against the device-name measure on the schematic pump (3.94242 % both, tt)
     - row pump_reverse on the extracted pump
     - 2.88 % at tt, 1.36 % at ss_cold, 10.90 % at ff_hot (pump_reverse, extracted pump, scratch runs); seven recorded attempts
     - measured; ff_hot open, in the pending list
   * - M4
     - CI took 203 to 236 CPU-minutes; the re-enable deck alone ran 18 minutes a corner
     - medium
     - shorter wake and re-enable runs, the model's transistor wake stopped 3 us after PGOOD, the mismatch runs' pump fit at a 20 ns step limit
     - ``.ci/run`` prints its CPU time
     - 166.3 CPU-minutes and 1594 s on 8 cores in the clean-clone CI run of this design
     - open, in the pending list
   * - M5
     - the corner crossings were never run
     - medium
     - ``make crossings`` on this design, its table in doc/crossings.md
     - doc/crossings.md
     - see doc/crossings.md
     - open: the run was stopped before it finished (see the pending list)
   * - M6
     - PGOOD high with VOUT above 1.05 V: 1.060 and 1.066 V at ff_hot about 2 us after PGOOD rose
     - high
     - tried: the LDO's start-up boost fades as VOUT nears 0.96 V instead of switching off near 1.05 V
     - rows vout_pgood_wake and vout_pgood_reenable (0.95 to 1.05 V whenever PGOOD is high)
     - VOUT after the first PGOOD rise peaks at 1.009 V (ff_hot, 0.60 V), 1.006 V (ff_hot, 0.55 V), 1.003 V (tt) and 1.004 V (ss_cold) where it reached 1.066, 1.060, 1.030 and 1.014 V (wake, scratch runs); reenable at ff_hot 0.985 to 1.009 V; with 7 uA at ss_cold VOUT still reaches 1.055 V with PGOOD high (no row covers that load); with the faded boost in a CI run: vout_pgood_wake 0.984 to 1.009 V and vout_pgood_reenable 0.979 to 1.009 V at every corner; with the landed LDO in the clean-clone run of this design: 1.069 V at ff_hot
     - open: the faded boost moved 4 of 40 mismatch samples of ldo_dc at ss_cold to 0.68 V in the DC bench and was taken out until that is rerun; rows vout_pgood_wake and vout_pgood_reenable stand in the pending list
   * - M7
     - the design-review table was kept apart from where the specification puts it
     - low
     - this table is doc/design_review.rst, and every document is in doc/
     - the file
     - ..
     - done
   * - M8
     - the model as shipped woke 22 % early at tt: its defaults predated the last fit
     - medium
     - ``make model-params`` generates the defaults and a parameter file for each corner from the block runs
     - row model_defaults_wake (the defaults within 15 % of the transistors at tt)
     - the regenerated defaults wake within 7.0 to 7.7 % of the transistors at tt, the old ones 16 to 22 % off (model bench, scratch runs); 4.8 % in the last clean-clone CI run, after the parameter files were regenerated on this design (12.5 % with files fitted on the faded-boost LDO)
     - met


Review of the third landing
---------------------------

A review of the third landing ran cases outside the rows (a load step, EN chatter and a rectifier step)
with the controller's stages saved, and a reader then checked the change below before it was built
(R1 to R4, in their own table). Figures are from the runs named; "CI" is the clean-clone ``.ci/run``
of this design.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - N1
     - the controller's transistors went wrong at rising clock edges too under gear at the decks' 5 ns
       step: a stage that missed its tied-high D, a stage that rose with its D low, two that fell with
       the clear released (load step at ss_cold); 5, 14 and 10 PGOOD edges in review cases
     - high
     - the clock stops at the shifter's VIN-side input while pg is high; the long decks run the routed
       netlist as logic (d_cosim with Icarus); its transistors are judged on ctrl_hold's sixteen fills
       under gear with reltol 1e-4 and trtol 1
     - rows pgood_fill_edges (wake, reenable, noload), ctrl_hold, ctrl_hold_fill, lshck_stop_edges,
       pgood_once, reenable_edges, noload_edges, reenable_recovers
     - ctrl_hold: 16 fills of 4 edges and 0 falls at tt, ss_cold and ff_hot; 4 fill edges in every
       enable of wake, reenable and noload, and 2 PGOOD edges in every wake run, at every corner (CI)
     - met
   * - N2
     - the faded LDO boost was withdrawn because ldo_dc read VOUT from an operating point hinted with
       stale inner-node values (4 of 40 samples at 0.68 V at ss_cold)
     - high
     - ldo_dc takes VOUT from a start from rest in the same run (benches/ldo_start.sp); ldo_ac and
       ldo_step take the start's end state as their hint and fail if it lands 5 mV away; the faded
       boost is back
     - rows vout_mismatch, ldo_start_settle, ldo_start_peak, vout_pgood_wake, vout_pgood_reenable
     - 120 of 120 samples regulated, 0.977 to 1.019 V; 3 sigma 0.962 to 1.033 V; the old hinted deck
       put 6 of the same 40 samples at ss_cold at 0.64 to 0.75 V (scratch runs of ldo_dc)
     - met
   * - N3
     - the solver check ran at tt alone, while the state losses appeared at ss_cold and ff_hot
     - medium
     - ``make solver-check`` runs wake at tt, ss_cold and ff_hot and both ends of VIN with the
       controller as logic and as transistors under the tight setting
     - doc/solver.md
     - PGOOD edges and fill edges identical at all six points, EN to PGOOD within 0.024 us, VOUT within
       0.1 mV; ctrl_hold at tt gave 9 stage falls under trapezoidal defaults and 47 under gear at
       reltol 1e-3, 0 under its own setting (make solver-check)
     - done
   * - N4
     - review cases where the controller held (VIN ramped under EN, the model's wake against the
       transistors at tt)
     - none
     - none needed
     - kept as review cases
     - ..
     - none needed

The change that answers N1 was read before it was built:

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - R1
     - the stopped shifter is not static: its set node s rests on about 3 fF with every device to it off,
       and leakage at ff_hot would trip the latch while PGOOD holds
     - high
     - a keeper MPKS (HVT, gated by pg's inverse) holds s at VPUMP while the clock is stopped and is off
       whenever it runs
     - rows lshck_park_s and lshck_park_edges (ff_hot)
     - s at 1.78 V from an operating point with no hint, no ckh edge over 500 us, 0.1 nA from VPUMP
       (lshck_park, ff_hot); with MPKS removed the same bench gave s at 0.95 V, ckh at 0.43 V, 2 edges
       and 2.7 uA (scratch netlist)
     - met
   * - R2
     - with the clock stopped after pg, the lshck bench's running rows had no cycles to measure
     - high
     - the bench measures in three windows: running with the clear held, the fill, the stop; then a
       clear and a refill
     - rows lshck_edge, lshck_duty (running), lshck_edges_to_pg, lshck_stop_edges (fill),
       lshck_ivpump (stop), lshck_min_pulse
     - at every corner and VPUMP 1.15 and 1.78 V: edges 0.24 to 1.50 ns, duty 47.8 to 59.4 %, 4 edges
       to pg in both fills, 0 after pg, 0.12 to 1.25 nA stopped (179.6 nA before), shortest pulse 402
       to 509 ns (lshck, scratch runs)
     - met
   * - R3
     - ctrl_hold counted falls after pg, which read 0 by construction once the clock stops, and no
       whole-circuit row would judge the transistor fill
     - high
     - ctrl_hold releases cmp sixteen times 6.3 us apart, walking through the clock's phase, and counts
       each fill and any stage falling while the clear is released, VPUMP from the pump
     - rows ctrl_hold and ctrl_hold_fill
     - 16 fills of 4 edges, 0 falls at tt, ss_cold and ff_hot; 9 CPU-minutes a corner (scratch runs)
     - met
   * - R4
     - the tight setting on the whole-circuit decks would cost two to three times their CPU time
     - high
     - the long decks run the controller as logic; the tight setting stays on ctrl_hold and lshck
     - CI time printed by ``.ci/run``; the ci_time row
     - a wake run at tt took 126 s of CPU with the controller as logic against 166 s as transistors,
       both under gear at reltol 1e-3 (scratch pair); CI took 179.3 CPU-minutes with ctrl_hold's
       fills (about 30 of them) and other runs on the machine
     - open: the ci_time row in the pending list

PGOOD in a brown-out
--------------------

The same review had seen PGOOD stay asserted through a fading field (N5) and the model late on a quick
re-enable (N6). A reader then checked the brown-out change before it was built (B1 to B5, in their own
table). Figures are from ``signoff sim`` runs of the benches named, on the schematics with the extracted
core, unless a scratch run is named; "CI" is the clean-clone ``.ci/run`` of this design.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - figure and run
     - status
   * - N5
     - PGOOD stayed asserted through a brown-out: with the rectifier's open circuit at 0.40 V for 40 us
       while regulated at 2 uA, VPUMP fell and VOUT followed it down while PGOOD followed VOUT; cmp and
       rdy stayed high down to VPUMP 0.4 V
     - high
     - por gains a brown-out level on VPUMP that acts through rdy (an HVT PMOS with its gate at VSS
       against a reference mirrored from por's 25 nA sink; a hold on the release detector while rdy is
       high; the level's trip resets the release detector, so a restart waits for the release; the level
       is armed once pg is high with VPUMP above it, since with 7 uA at ss_cold VPUMP was still below
       it, recovering from the LDO's start, as pg rose, and a level armed by pg alone restarted the
       macro there); the
       comparator's tap is fixed and its output falls to not good as VPUMP falls; outbuf's NAND
       pull-ups are LVT and a sense from VOUT, gated by VPUMP, cuts the pull-up and pulls PGOOD low
       once VPUMP has collapsed
     - rows pgood_brownout_vout, brownout_recovers, brownout_vout_good, brownout_edges (brownout
       bench, every corner); por_level, por_release, por_hyst, por_delay; brownout_chain_margin;
       outbuf_hold; fault por_level_std_pmos
     - before the change PGOOD read high down to VOUT 0.147 V at ss_cold (brownout bench, scratch
       run of the earlier cells); after it 0.931, 0.978 and 0.893 V at tt, ss_cold and ff_hot, one
       fall and one rise, PGOOD back 32 to 37 us after the field returns (CI); tightened once more
       (reltol 1e-4 on the same deck, scratch runs at tt, ss_cold and ff_hot) the same two edges, the
       lowest VOUT within 0.1 mV and the return within 0.9 us
     - met in the brown-out rows; por_level, por_release and por_hyst open: one mismatch sample at
       ss_cold gives no level (pending list)
   * - N6
     - the model raised PGOOD 32 % late after EN low for 2 us while regulated (tt), because it did not
       keep VPUMP's and VOUT's state through the pulse
     - medium
     - the model keeps por's state and VPUMP through a short EN-low, discharges VOUT as the LDO's
       pull-down does (a current and a conductance fitted from the block run) and restarts the LDO
       with a warm-start delay taken from the block run; the model bench's whole-circuit run drops
       EN for 2 us after PGOOD's rise and compares both
     - row model_reenable (every corner)
     - model_reenable 3.0 % at tt, 5.3 % at ss_cold, 3.4 % at ff_hot (CI); 43.2 against 33.3 us before
       the change at tt (model bench, scratch run)
     - met

The change that answers N5 was read before it was built:

.. list-table::
   :header-rows: 1

   * - id
     - finding
     - fix
     - shown by
     - figure and run
     - status
   * - B1
     - the comparator's tap switch is gated by cmp at VPUMP, so as VPUMP falls it freezes sel above
       VREF and cmp stays high
     - no tap switch: the rising tap feeds the pair directly and the hysteresis is positive feedback
       (a cmp-gated unit of the tail bias onto the first stage), so nothing between VOUT and the pair
       hangs on VPUMP; with VPUMP falling, the output falls to not good
     - rows pgood_fade_fall and pgood_fade_stays (pgood bench, two falling-supply windows)
     - VOUT at cmp's fall 0.912 / 0.900 V (tt), 0.931 / 0.916 (ss_cold), 0.881 / 0.870 (ff_hot) at
       25 / 45 mV/us, no rise after the fall (pgood bench, CI); with mismatch the lowest of 20 samples was
       0.841 V at ff_hot, which the row, judged without samples, does not see
     - met
   * - B2
     - a separate brown-out signal released at por's release would never re-arm under the loaded VPUMP
     - the level acts through rdy: a trip is a full restart with the LDO off while VPUMP recovers, and
       the restart waits for por's release
     - rows brownout_recovers and brownout_edges
     - one fall and one rise at every corner, PGOOD back 32 to 37 us after the field returns (brownout
       bench, CI)
     - met
   * - B3
     - with the controller co-simulated, bridge thresholds could decide instead of the circuit
     - the long decks' bridges switch at 0.2 V, near VSS; the brownout_chain bench runs por, the
       comparator, the clock shifter, the routed controller as transistors and outbuf under ctrl_hold's
       setting with VPUMP falling through the level
     - row brownout_chain_margin
     - PGOOD low 24 to 151 mV before VPUMP reaches the level less 50 mV at 25 and 45 mV/us, every
       corner (brownout_chain, CI)
     - met
   * - B4
     - a detector with its own reference would not fit the no-load margin
     - the level's reference is mirrored from por's 25 nA sink; por draws 90.7 nA at tt, 109.8 nA at
       ss_cold and 83 nA at ff_hot from VPUMP held at 1.7 V, the sink included (por bench), against 63
       and 29 nA for the previous cell at tt and ss_cold in the same bench (scratch run)
     - row iq_noload
     - 11.29 uA with the level in, 11.40 uA before (noload, CI)
     - met
   * - B5
     - with the comparator unable to act, PGOOD must fall within about 5 us at 45 mV/us
     - a 20 to 30 nA reference on a small node, and a release detector that the trip overrides at once
     - row por_delay (45 mV/us)
     - rdy falls 0.57 to 0.73 us after VPUMP crosses the static level (por bench, CI)
     - met
