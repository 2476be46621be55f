* sieboost solver setting for every deck that holds the controller

* Gear integration. The kit's cell SPICE has no junction areas, so ctrl's nodes hold 1 to 5 fC,
* under ngspice's 10 fC charge tolerance: the step control does not see them, a clock edge falls
* inside one step, and under trapezoidal integration the latch nodes rang from step to step until a
* flip-flop settled in the wrong state (ctrl_hold bench, doc/solver.md). Gear damps those modes.
* Keep the decks' 5 ns step limit: at 20 ns the loss came back, with and without a lower charge
* tolerance. Gear at 5 ns still loses a state now and then; gear with reltol 1e-4 and trtol 1 held
* in every run tried, at about three times the time points, which CI cannot carry (doc/failures.md).
.options method=gear
