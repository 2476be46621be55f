# sieboost real-number model

`sieboost_model.sv` is a real-number SystemVerilog model of the macro for the tag's chip
simulations. It is one module with the macro's pins, written as the equations below and integrated
by forward Euler at a fixed step of 10 ns (`step_ns`). Real-valued ports are SystemVerilog variable
ports (`input real`, `output real`), which Icarus 13 accepts with `-g2012`. The controller is the
RTL itself (`rtl/ctrl.sv`), clocked by the model's own clock through a model of the clock shifter's gate
(a latch transparent while clk is low holding NOT pg, and an AND), so its clock stops while pg is high and
its four edges are the RTL's.

Every parameter is taken from a block run at the corner by `scripts/model_bench.py`, which also
runs the transistors' and the model's wake-up and compares them (row model_wake), then in the same
whole-circuit run a quick re-enable (row model_reenable), and runs the model alone in the brown-out
bench's fading field (row model_brownout_vout). The module's
parameter defaults are the typical corner's fit, and each corner's fit is a committed parameter
file beside the model (see "Parameters at each corner").

## Ports

| port | direction | type | unit | meaning |
|---|---|---|---|---|
| vin | in | real | V | VIN pin voltage, from the chip's harvester model |
| en | in | logic | | EN |
| vref | in | real | V | VREF |
| ibias | in | real | A | current into the IBIAS pin |
| iload | in | real | A | current the chip draws from VOUT |
| vout | out | real | V | VOUT |
| pgood | out | logic | | PGOOD |
| ivin | out | real | A | current the macro draws from VIN |
| violation | out | logic | | VREF or IBIAS not settled when EN rose, or moved while EN is high |
| vpump | out | real | V | VPUMP (observation) |
| clk | out | logic | | the ring's clock; the controller's is gated from it (observation) |
| clk_first | out | logic | | high from the first clock after EN rises (observation) |
| rdy | out | logic | | por released and EN high (observation) |
| cmp | out | logic | | the PGOOD comparator (observation) |

## Use in a chip simulation

Compile the model with the controller and, for the VIN source, `rectifier.sv`:

    iverilog -g2012 -I model -o chip.vvp chip_tb.sv model/sieboost_model.sv model/rectifier.sv rtl/ctrl.sv

The model does not hold VIN itself. Feed `vin` from the harvester model and load that model with
`ivin`. `rectifier.sv` is the specification's source: `voc_v` behind `r_source_ohm` (1 kOhm) with
`c_pin_f` (200 pF) on the pin, integrated at the same step. VOUT's capacitance is the parameter
`c_out_f` (the specification's 50 pF); the chip supplies `iload` as a function of `vout`. Run the
chip's time step at the model's, or slower blocks will see the model's one-step lag.

## Parameters at each corner

Pick the parameter file of the corner you simulate, and include it inside the instance's
parameters (`-I model` puts it on the include path):

    sieboost_model #(
    `include "params_ss_cold.svh"
    ) macro (.vin(vin), .en(en), ...);

| corner | file | without a file |
|---|---|---|
| tt (0.575 V, 27 C) | `params_tt.svh` | the module's defaults are the same values |
| ss_cold (0.55 V, 0 C, low passives) | `params_ss_cold.svh` | tt's values: PGOOD 12.4 % early (44.17 against 50.40 us) |
| ff_hot (0.60 V, 70 C, high passives) | `params_ff_hot.svh` | tt's values: PGOOD 6.6 % late (42.82 against 40.19 us) |

An instance with no file, `sieboost_model macro (...)`, is the tt corner. The errors in the last
column are the defaults' wake-up against the transistors' at that corner, from the clean-clone CI run
under "Figures of the last run".
A file sets every fitted parameter; set one of your own (`step_ns`, `settle_share`,
`settle_window_s`) after the include, behind a comma: `` `include "params_tt.svh" `` then
`, .settle_share(0.05)`.

The files and the module's defaults block are generated: do not edit them. After a change to a
circuit, remake them from the block runs at the three corners (about 15 minutes, one corner after
the other, run folders in `build/model/params_CORNER`, or under `PARAMS_OUT=DIR`) and commit what
changed:

    make model-params

It runs `scripts/model_bench.py params` at each corner through `signoff sim`, then `scripts/model_bench.py
publish`, which writes `params_CORNER.svh` and rewrites the defaults between the `// begin defaults` and
`// end defaults` lines of `sieboost_model.sv` from tt's values. Row model_defaults_wake keeps them
honest: at tt the model bench also runs the model with its own defaults, no parameter file, against
the same transistor wake-up, and the error (`defaults_wake_err_pct`) must stay within 15 %. The model
bench's own comparison (row model_wake, every corner) uses the parameters it has just fitted, which
it writes to `model_params.svh` in its run folder, the file `wake_tb.sv` and `duty_tb.sv` include.

## Equations

Times are measured from EN's rise. f is in MHz where a coefficient says so.

| block | equation |
|---|---|
| oscillator | f = table(VIN) (IBIAS / osc_ibias_ref_a)^osc_k_ibias, linear between the table's points and flat beyond them; no clock while VIN < osc_vin_stop_v |
| start | the pump moves charge from pump_t_start_s (the ring's release edges), the clock output runs from t_first_clock_s; both scale as osc_ibias_ref_a / IBIAS |
| pump charge state | dx/dt = (1 - x) / pump_tau_fill_s while the pump runs; x holds while EN is high and the clock has stopped, and decays with the reservoir's own time constant vpump_r_off_ohm c_res_f while EN is low |
| pump source | Voc = x (pump_voc0_v + pump_voc_per_vin VIN + pump_voc_per_mhz_v f), Rout = pump_r_ssl_ohm_mhz / f + pump_r_edge_ohm_v_per_mhz f / (VIN - pump_v_knee_v), Ipump = max(0, (Voc - VPUMP) / Rout) |
| VIN current | ivin = pump_gain Ipump + pump_isw0_a + pump_isw_a_per_v_mhz VIN f + pump_c_fill_f dVPUMP/dt (rising only), while the pump runs, else 0 |
| VPUMP | c_res_f dVPUMP/dt = Ipump - Ipass - ldo_iq_a (EN high) or - VPUMP / vpump_r_off_ohm (EN low) |
| por | its comparator on VPUMP keeps its state whatever EN does: released when VPUMP reaches por_rise_v, dropped once VPUMP has stayed below the brown-out level por_fall_v for t_por_fall_s while the level is armed. The level is armed once pg is high with VPUMP at or above por_fall_v, and stays armed until rdy is low with VPUMP back above the level; the cell arms about 40 mV above its level (a second HVT branch), which the model leaves out, so the model can trip where the cell would not while VPUMP recovers under load just after PGOOD's rise (with 7 uA at ss_cold; no model row runs that case). rdy = EN and released; if it was already released when EN rose (a warm start), rdy also waits t_rdy_bias_s |
| LDO | off while rdy is low; from t_ldo_delay_s after rdy (t_ldo_restart_s after a warm start) the target ramps from VOUT at ldo_slew_v_per_s to ldo_k_reg VREF, and stays below VPUMP - (iload + VOUT / div_r_ohm) ldo_r_dropout_ohm; Ipass = c_out_f (target - VOUT) / ldo_tau_s + iload + VOUT / div_r_ohm, limited to 0 to ldo_i_limit_a |
| VOUT | c_out_f dVOUT/dt = Ipass - iload - VOUT / div_r_ohm - Idis; with EN low the LDO's pull-down draws Idis = max(0, ldo_i_discharge_a + ldo_g_discharge_s VOUT) (1 - exp(-VOUT / 0.05 V)), else Idis = 0 |
| comparator | rises t_cmp_s after VOUT reaches pg_k_rise VREF, falls at once below pg_k_fall VREF; held low while rdy is low |
| controller | rtl/ctrl.sv on clk gated by NOT pg (latched while clk is low), rdy and cmp; PGOOD = pg and EN. rdy low (EN low or a brown-out) clears it, so PGOOD falls, and a brown-out restarts the wake from por's release: rdy, the LDO's delay and ramp, the comparator, four clock edges |

Where a phenomenon has no block run behind it, the model says so here. `ldo_tau_s` (0.5 us) is a
numerical follower time constant, not a fitted figure, because the LDO's loop dynamics belong to
ldo_ac and ldo_step. The model's VIN current is zero with EN low (the power-down current is at most
200 nA, row i_powerdown). The pull-down's rounding below about 0.05 V stands for its transistor leaving
saturation; it is not fitted, and only matters once VOUT is nearly discharged. The LDO's restart after a
warm start is its start from rest with its own delay: the VOUT step of about 0.1 V at the restart that
the reenable bench shows is not modelled as a step but taken into that delay, which the fit measures
from VOUT near 0 V (the VPUMP-domain run's 10 us EN-low); after a short EN-low VOUT restarts from about
0.3 V, where the step is larger. The model's comparator falls at its threshold whatever VPUMP
does; the transistors' comparator with VPUMP and VOUT falling together is the pgood bench's
falling-supply window (row pgood_fade_fall).

## Parameters and their block runs

Every run below is a transistor run through the corner's models and the project's netlists, in
the model bench's run folder.

| parameters | block run (deck) | how |
|---|---|---|
| osc_vin0_v .. osc_vin7_v, osc_f0_hz .. osc_f7_hz, osc_vin_stop_v | osc_run: bias, osc loaded by nov, VIN from the rectifier model stepped down from 0.60 to 0.42 V | mean frequency over whole periods of each window; the stop level is midway between the lowest running and the highest stopped point |
| osc_k_ibias | osc_run: IBIAS at 0.7 and 1.3 times at the corner's VIN and at 0.52 V | least squares of log frequency against log IBIAS. The fit moves the pump's clock frequency through IBIAS as well, because the ring's frequency follows IBIAS and hardly VIN |
| t_first_clock_s | osc_run | EN's rise to the first rising edge after the ring's first fall |
| pump_voc*, pump_r_*, pump_v_knee_v, pump_isw* | pump_run: bias, osc, nov, boost and pump with the reservoir; VIN held at 0.60, 0.54, 0.48 V and the lowest running level (0.42 V or above), IBIAS at 1 and 0.7 times, loads 0 to 12 uA | mean VPUMP and VIN current over whole clock periods after settling; least squares over the points with VPUMP of 0.95 V or more, v_knee on a grid |
| pump_t_start_s, pump_tau_fill_s, pump_c_fill_f | pump_run's cold start from the rectifier model | start at 5 % of the settled VPUMP; time constant so that the model's VPUMP crosses por's release level when the run's does; the extra VIN charge over the rise of VPUMP |
| c_res_f | vpump_run | source current over VPUMP's slope between 0.3 and 0.9 V |
| por_rise_v, t_rdy_bias_s | vpump_run: the top without nov, boost and pump, VPUMP from the fitted Thevenin source and the reservoir, ramped up, EN off for 10 us and on again, then ramped down to 0.2 V | VPUMP at rdy's rise; EN to rdy with VPUMP high. rdy must also fall on the way down (printed as por_fall_ramp_v, beside por_fall_ramp_predicted_v, where por_fall_v and t_por_fall_s put that fall at the ramp's slope): a por whose rdy holds fails the bench |
| por_fall_v, t_por_fall_s | por_run: the project's por bench (benches/por.sp) at the corner, through the corner's header and netlists | its level_v (VPUMP at rdy's fall, VPUMP falling at 2 mV/us) and delay_us (VPUMP crossing that level to rdy's fall, VPUMP falling at 45 mV/us). A run in which rdy never falls has no level, and fails the bench with "rdy never fell in the por run" |
| t_ldo_delay_s, t_ldo_restart_s, ldo_slew_v_per_s, ldo_i_limit_a, ldo_k_reg, ldo_iq_a, ldo_r_dropout_ohm, ldo_i_discharge_a, ldo_g_discharge_s, vpump_r_off_ohm, t_cmp_s | vpump_run | rdy to VOUT at 0.05 V; rdy's rise after EN's return to the start of a ramp at ldo_slew_v_per_s from VOUT's lowest value that reaches 0.3 V above it when VOUT does (so the step VOUT takes as the LDO restarts is part of the delay); mean slope from 0.05 to 0.91 V; largest pass current over 0.5 us of the start; VOUT over VREF and the source current less the load and divider at regulation; VOUT 20 mV low on the way down; with EN low, the current of VOUT's fall through 0.95 to 0.80 V and through 0.75 to 0.60 V times 50 pF, less the load's and the divider's, as a line in VOUT (slope at least zero); VPUMP over the source current with EN low; VOUT's crossing of the rising threshold to the comparator's rise |
| pg_k_rise, pg_k_fall, div_r_ohm | pgood_run: bias, divider and pgood, VOUT ramped 0.85 to 0.97 V and back over 80 us each way | VOUT at the comparator's crossings, over VREF; VOUT over the ramp source's current |

## Violation check

While EN is low the model keeps the last `settle_window_s` (1 us) of VREF and IBIAS. When EN rises
it sets `violation` and prints a message if either spread over more than `settle_share` (2 %) of
its value, and again if either moves by more than 2 % while EN is high. The flag holds until the
next rise of EN. Because VOUT and both PGOOD thresholds scale with VREF, a VREF still at 0.35 V
when EN rises lets PGOOD rise near VOUT 0.7 V: tests/test_model_bench.py runs that case
(tests/cases/model_vref_tb.sv) and finds the rise at VOUT 0.705 V and the report when VREF moves.

## Figures of the last run

The figures below come from the model bench (`model`) in the clean-clone CI run of this design, at
each corner: the controller's routed netlist as logic, every analog block a schematic except the
extracted boost and pump core. "Transistors" is the whole-circuit run of the same bench, "model" the
model's run in Icarus with that corner's freshly fitted parameters, the same rectifier at the
corner's open-circuit VIN, load and EN at 5 us. The wake-up intervals of that run, transistors
against model from EN to each event, stand in the datasheet, section "Using the model in a chip
simulation".

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_err_pct (row model_wake, at most 15 %) | 2.05 | 3.74 | 0.31 |
| the module's defaults (tt's) at this corner: EN to PGOOD, error | 44.06 us, 2.03 % (row model_defaults_wake, at most 15 %) | 44.17 us, 12.4 % | 42.82 us, 6.56 % |
| osc_fit_resid_pct | 0.71 | 2.40 | 1.44 |
| pump_fit_resid_mv (points used) | 7.4 (18) | 16.4 (10) | 7.4 (18) |
| pump_isw_resid_ua | 1.78 | 0.88 | 2.49 |
| CPU time of the transistor run, wake-up and re-enable (wake_cpu_s) | 460 s | 426 s | 445 s |
| CPU time of the bench (model_cpu_s) | 1112 s | 1029 s | 1067 s |

CPU seconds depend on the machine and its load: the tt transistor run took 168 s in the scratch
runs of the next section (an earlier session) and 369 s in a run of the bench in the session of the
CI run, with the three corners at once and nothing else running.

At ss_cold the pump is weak at VIN 0.48 V: of its 15 windows, 3 are left out because VPUMP was
still moving and 2 because VPUMP fell below 0.95 V, so the fit rests on 10 points, and at 0.48 V
only on the unloaded ones. The model reaches rdy 1.3 us late there, and the lag grows to 2.4 us at
VOUT 0.91 V.

## Quick re-enable and brown-out

The bench's whole-circuit run goes on after the wake-up: 8 us after PGOOD first rises (VOUT regulated)
EN falls for 2 us, and the run stops 3 us after PGOOD rises again. A timer in the deck (1 V a us on
1 pF, counting while PGOOD is high and on from EN's fall) places the pulse, so it follows each corner's
own wake-up. The model then runs with EN low over the same two edges, as read from the transistor run,
and `reenable_err_pct` (row model_reenable, at most 15 %) is the model's time from EN's return to
PGOOD's rise against the transistors'. Both must be regulated when EN falls, or the bench fails.

`brownout_vout_v` (row model_brownout_vout, at least 0.83 V) is the model alone in the fade of
benches/brownout.sp, whose `.param` values and `pwl()` points the bench reads from the deck: EN at 5 us,
the rectifier's open circuit at the corner's vdd, at 90 us down to 0.40 V in 1 us, held, back in 1 us
at 131 us, and 110 us more; the load is the deck's. It is the lowest VOUT while PGOOD reads high
(above half of VOUT) from the fade on. `brownout_recover_us` is the time from the field's return
(131 us) to PGOOD's rise, for the datasheet; `brownout_fall_vout_v` and `brownout_fall_vpump_v` are
VOUT and VPUMP at PGOOD's fall. A model whose PGOOD is not high when the fade starts, or does not rise
again after the return, fails the bench.

Scratch runs of the bench in this form (`signoff sim signoff/sieboost.toml model --corner CORNER --out
DIR -j 1`, one corner a core), with the por cell then in the tree (its brown-out level in place):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN's return to PGOOD, transistors (us) | 31.45 | 32.18 | 31.89 |
| EN's return to PGOOD, model (us) | 32.39 | 33.87 | 32.98 |
| reenable_err_pct (row model_reenable, at most 15 %) | 2.99 | 5.25 | 3.43 |
| VOUT's lowest in the re-enable, transistors / model (V) | 0.297 / 0.250 | 0.304 / 0.260 | 0.262 / 0.195 |
| VPUMP at EN's return, transistors / model (V) | 1.610 / 1.569 | 1.524 / 1.456 | 1.576 / 1.508 |
| wake_err_pct (row model_wake, at most 15 %) | 2.03 | 3.75 | 0.31 |
| por_fall_v, t_por_fall_s (por run) | 0.954 V, 0.43 us | 1.056 V, 0.38 us | 0.831 V, 0.49 us |
| rdy's fall on the VPUMP-domain run's ramp, seen / from level and delay (V) | 0.939 / 0.945 | 1.040 / 1.055 | 0.812 / 0.812 |
| brownout_vout_v (row model_brownout_vout, at least 0.83 V) | 0.930 | 0.982 | 0.882 |
| PGOOD's fall: VOUT, VPUMP (V); by | 0.929, 0.937; por | 0.981, 1.032; por | 0.882, 0.902; the comparator |
| brownout_recover_us | 39.2 | 42.8 | 37.3 |
| CPU time of the transistor run, wake-up and re-enable (wake_cpu_s) | 168 s | 142 s | 168 s |
| CPU time of the bench (model_cpu_s) | 415 s | 382 s | 387 s |

The same bench at tt before the re-enable and the por run were added (same machine, the cells then
in the tree) took 83 s in its transistor wake run and 310 s in all: the re-enable adds about 85 s to the
transistor run, and the por run and the model's two added Icarus runs about 20 s. CPU seconds on
this machine move by some 20 % from run to run with its load (the same tt deck took 191 s in an
earlier run beside another one). The re-enable's remaining error is mostly the VOUT step at the
LDO's restart (0.12 to 0.13 V from VOUT near 0.3 V in the transistors, smaller from VOUT near 0 V
where t_ldo_restart_s is fitted), and at ff_hot the model's VOUT fell 0.07 V lower before the
restart.

`make duty` writes [the duty-cycled record](../doc/duty.md) from the model alone at tt.
