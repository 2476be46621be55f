# ctrl through the OpenROAD flow

The PGOOD controller ctrl is taken from RTL to GDS by the kit's stock OpenROAD flow (ORFS, platform
sky130hd), and its routed layout is then timed at a slow and a fast Liberty corner. You run it with
`make flow`, which calls `python3 scripts/ctrl_flow.py`. The flow's stock scripts are used as they are,
configured by `flow/config.mk` and constrained by `flow/ctrl.sdc`. Every output goes under
`build/flow` (under the bench's own run folder when the sign-off runs it), so the flow's own folder
can stay read-only. `make netlists` runs the same flow and writes its final netlist
(`6_final.v`) as SPICE of the kit's cells (`scripts/ctrl_netlist.py`, build/ctrl/ctrl.spice): that
routed netlist, clock buffers included, is what every whole-circuit run simulates. Its wire
capacitance (a few fF on nets inside a 50 um square) is not carried into SPICE.

The script clears the last run, runs ORFS on one thread with the tools' HOME in `build/flow/home` and
TMPDIR set to `/tmp`, and then prints three figures:

| Figure | What it counts |
|---|---|
| `violations` | markers in the detailed router's DRC report (5_route_drc.rpt, checked against the route stage's metrics) plus nets that fail the antenna check after detailed routing (drt_antennas.log, counted by the route stage's metrics) |
| `slack_slow_ns` | the smaller of the worst setup and worst hold slack at the slow corner |
| `slack_fast_ns` | the same at the fast corner |

The slacks come from an OpenSTA session of the script's own, one for each corner with only that
corner's Liberty loaded. It reads the final database, `flow/ctrl.sdc` and the SPEF that OpenRCX wrote
in the flow's last step, with the clock propagated. A missing report, a figure that can't be read,
a crash or a time-out makes the script exit non-zero with a message, and no figure is printed.

## Corners and constraints

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v28 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

ORFS repairs timing at both corners (CORNERS = slow fast) with a hold margin of 0.1 ns. Synthesis
maps onto the platform's typical Liberty (tt_025C_1v80). Parasitics come from the platform's single
OpenRCX rule set and are used at both corners.

The clock is timed at 500 ns. The ring oscillator runs at 0.6 to 1.6 MHz, so its shortest period is
625 ns. Every cell and net delay is derated by 5 %, early by 0.95 and late by 1.05. The inputs cmp
and rdy are false paths. They are asynchronous and reach the chain only through its clear, and
release is safe on any clock edge because the first stage has D tied high while the others load the
zeros behind it. pg has an output delay of 50 ns (a tenth of the period) into a 10 fF load.

## Supply below the Liberty corners

The kit's Liberty stops at 1.28 V (ss_n40C_1v28 is its lowest voltage), while VPUMP falls to about
1.15 V at ss_cold under load. The flow's figures hold at the Liberty corners only. Below 1.28 V the
cells are judged by transistor runs of the whole circuit, which simulate ctrl as its routed netlist
of the kit's cells at VPUMP. Port buffers are off (DONT_BUFFER_PORTS) and the clock tree is built of
clkbuf_1 only (CTS_BUF_LIST): four flip-flops need no more, and every cell's switching current is
drawn from VPUMP at the ring's rate. The routed netlist has four dfrtp_1, an and2_1, a conb_1 and
three clkbuf_1.

## Last run

A run takes about 70 s of CPU and 70 s of wall time, on one thread. The last run (`make flow`,
with port buffers off and the clkbuf_1 tree) gave:

| Figure | Value |
|---|---|
| violations | 0 |
| slack_slow_ns | 1.876 (hold, chain stage 1 to stage 2) |
| slack_fast_ns | 0.202 (hold, chain stage 1 to stage 2) |

The paths are in `build/flow/sta_slow.log` and `build/flow/sta_fast.log`.
