* sieboost solver setting for the whole-circuit decks and the controller's benches

* Gear integration. Under trapezoidal integration the clock shifter's output rang into runt double
* edges a few ns apart (7 to 10 in a wake run at tt and ff_hot), one inside a fill; gear damps them.
* The long decks run the controller as logic (ctrl_cosim.spice). Its transistors, whose 1 to 5 fC
* nodes sit under ngspice's charge tolerance, hold their state only with reltol 1e-4 and trtol 1 as
* well, which ctrl_hold and lshck add in their own decks (doc/solver.md, doc/failures.md).
.options method=gear
