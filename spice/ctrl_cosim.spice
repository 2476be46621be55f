* ctrl as logic, for the whole-circuit decks

* The long decks run ctrl's routed netlist as logic (Icarus through ngspice's d_cosim). As transistors,
* its kit cells' 1 to 5 fC nodes sit under ngspice's charge tolerance, so its flip-flops can lose their
* state in a whole-circuit transient, and the solver setting that holds them costs two to three times
* the CPU time. The transistor netlist is judged on its own benches (ctrl_hold, lshck).
.include $ROOT/build/ctrl/ctrl_cosim_buf.spice

* Every deck that includes this sets xtrtol=7 in its control block: an A device otherwise lowers trtol
* to 1 for the whole circuit, which cost 1.65 times the CPU time of a wake run.

.subckt ctrl_cosim VPUMP VSS clk rdy cmp pg

* input pins: clkbuf_1 A on clk, and2_1 A on cmp and B on rdy (the kit's Liberty, tt)
cclk clk VSS 2.10f
ccmp cmp VSS 1.46f
crdy rdy VSS 1.50f

* Read every input at one level, 0.2 V above VSS, with in_low equal to in_high. A level near VSS leaves
* the decision to the circuit as VPUMP sags, and a bridge without an unknown band cannot hand Icarus a
* clock that passes 0, x, 1, which the kit's dfrtp model turns into an unknown Q.
ain [%vd(clk VSS) %vd(cmp VSS) %vd(rdy VSS)] [clk_d cmp_d rdy_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.2 in_high=0.2 rise_delay=1p fall_delay=1p

* routed netlist; inputs in its port order (clk, cmp, rdy); the cells' own delays are 1 ns each.
* The bridges delay by 1 ps (XSPICE's default is 1 ns), and pg's edge takes 0.1 ns. d_cosim delays pg
* by the decks' 5 ns step limit: with a shorter delay it cuts back an analog step that has passed pg's
* change, ngspice then steps behind Icarus's own time, and the shim stops on a time reversal error.
alogic [clk_d cmp_d rdy_d] [pg_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=5n

* Drive pg through the kit's buffer on VPUMP. A high level of 1.8 V, above VPUMP up to 1.78 V, keeps its
* PMOS off, and an unknown pg reads as low, as at time zero before the clear has acted.
aout [pg_d] [%vd(pg_in VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=0.1n t_fall=0.1n
xpg pg_in VSS VSS VPUMP VPUMP pg ctrl_cosim_buf
.ends ctrl_cosim
