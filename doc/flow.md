# Rotator flow

The rotator (rtl/rotator.sv) is placed and routed with the stock OpenROAD-flow-scripts on the ihp-sg13g2
platform, from RTL to a routed GDS, and the routed result is timed with OpenSTA at the kit's slow and
fast corners. The flow runs outside the repository, in a folder that its script is given. The flow bench,
measure/flow.py, runs the flow and the timing and prints the figures that the rows rotator_setup_slack,
rotator_hold_slack and rotator_route_violations hold.

| File | Contents |
|---|---|
| flow/config.mk | the design's flow settings |
| flow/rotator.sdc | the constraints, read by the flow and by the timing |
| flow/run.sh | runs the flow into a run folder, through to 6_final.odb and 6_final.gds |
| flow/drivers.tcl | maps the output drivers onto sg13g2_buf_2 during synthesis |
| flow/tracks.tcl, flow/fastroute.tcl | routing tracks and global routing layers |
| flow/post_cts.tcl | reads the SDC again after the clock tree is built, then repairs timing |
| flow/timing.tcl | times one corner of the routed result and counts unrouted nets and cells |
| layout/plot.py | draws the routed layout to a PNG (`make flow-picture`) |
| measure/flow.py | the flow bench |

## Constraints

The clock and every port are constrained in flow/rotator.sdc.

| Item | Value |
|---|---|
| Clock clk on CLK | 15.625 ns (64 MHz) |
| Clock uncertainty | 0.2 ns for setup, 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| Input drive | sg13g2_buf_4 on CLK, EN and MODE |
| Output load | 10 fF on every output |
| Output delay, every output | 13.625 ns max, 0 min |
| EN and MODE input delay | 0 |
| EN and MODE path delay | 3 ns max with -ignore_clock_latency, no hold check |

S1..S4 and the twelve stage 2 lines feed the switch drivers, which start the break-before-make sequence
from them, and SAMPLE and MERGE feed the SAR and stage 2. The output delay leaves the rotator 2 ns from the
clock edge at its registers to the outputs, so that the phase gap and the charge sharing keep the rest of
the period. The load covers the NAND gate of one switch driver phase and its wire.

EN clears the synchroniser asynchronously, and its release is taken into the clock domain by the two
synchroniser flops. A recovery or removal check of EN against clk is therefore meaningless. In its place
the delay from EN to the synchroniser is bounded to 3 ns and the hold check is dropped. The ring's own
reset comes from the second synchroniser flop and is timed as a normal synchronous path.

MODE is a static input with no relation to clk, taken by the mode flop in reset and at the wrap from R8
to R1. It gets the same 3 ns bound as EN in place of setup and hold checks against clk, which would assume
a launch tied to the clock.

Port delays count from the mean clock arrival at the registers. The SDC sources /opt/signoff/sdc.tcl for
at_mean_arrival, which gives the clock alone before the tree is built and the register nearest the mean
as reference pin after it. The file must exist wherever the SDC is read.

## Flow settings

Every other setting is the platform's default.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND, SYNTH_BLACKBOXES | slang, rotator_drive | the drivers stay whole through elaboration |
| SYNTH_CANONICALIZE_TCL | flow/drivers.tcl | rotator_drive becomes sg13g2_buf_2, as in synth/rotator.ys |
| CORNERS | slow fast | the flow repairs both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES, TYP_LIB_FILES | the kit's Liberty in $PDK_ROOT | the platform's copies are an older revision |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin for the difference between the flow's estimates and the extracted timing |
| DIE_AREA, CORE_AREA | 95 x 95 um, core 60 x 60 um | the stock power grid's TopMetal1 straps need a core at least 54 um wide (PDN-0185 below that) |
| MAKE_TRACKS | flow/tracks.tcl | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| BUFFER_PORTS_ARGS | -inputs | the outputs are already driven by their kit buffers |
| GPL_TIMING_DRIVEN | 0 | timing-driven placement starts with remove_buffers, which removes the output drivers |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 also binds the clock tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets need the built tree before timing repair |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

flow/run.sh runs the flow's Makefile from the run folder with WORK_HOME set to it, so that nothing is
written under $FLOW_HOME. It uses 3 cores unless NUM_CORES is set. The flow's own `make lvs` is not run.

## Timing and violations

Each corner is timed in its own OpenROAD session by flow/timing.tcl. The session reads the corner's kit
Liberty (sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C), 6_final.odb, the flow's
extraction 6_final.spef and the SDC with the clock tree marked as built. The platform has one set of
OpenRCX rules, so both corners read the same SPEF and the parasitics do not follow the corner. The session
fails if check_setup reports an unconstrained or unclocked path, or if any output port is not driven by
exactly one sg13g2_buf_2.

The violation count is the sum of:

- the entries of the detailed router's DRC report (5_route_drc.rpt), which must equal the router's last
  count in its log,
- the nets with antenna violations from the last antenna check in the routing log,
- the signal nets of two or more pins that have no wire in 6_final.odb.

Slew, capacitance and fanout violations are printed on their own (electrical_violations). KLayout DRC is
not run.

A missing report, an unread line, a slack that no path stands behind, a failed flow step or a failed
timing session ends the bench with a message on stderr, a non-zero status and no figure.

## Running

The bench is run with

```
signoff sim signoff/native_if_filter.toml flow --out build/sim_flow
```

or by hand with `make flow`, which runs the same command in build/flow. `flow/run.sh FOLDER` runs the flow
alone. `make flow-picture` draws doc/rotator_layout.png from the GDS in build/flow. tests/test_flow.py
tests the reading of the reports and the error paths.

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack of both corners, held by rotator_setup_slack (at least 0) |
| hold_slack_ns | worst hold slack of both corners, held by rotator_hold_slack (at least 0) |
| violations | DRC, antenna and unrouted nets, held by rotator_route_violations (at most 0) |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | slack at each corner |
| drc_violations, antenna_violations, unrouted_nets | the parts of violations |
| electrical_violations | slew, capacitance and fanout violations at the worse corner |
| cell_count, cell_area_um2 | standard cells without fillers, and their area |
| die_area_um2 | die area |
| run_time_s | wall time of the flow and both timing sessions |

Setup and recovery checks, output delays and the EN path delay count as setup, and hold and removal
checks as hold.

## Results

The last run of `signoff sim signoff/native_if_filter.toml flow --out build/sim_flow` took 83 s of wall
time (run_time_s 82) and met all three rows. Other jobs shared the machine.

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow (1.08 V, 125 C) | 0.769 ns | mode_state to T5 | 0.312 ns | ring[6] to ring[7] |
| fast (1.32 V, -40 C) | 1.367 ns | mode_state to T5 | 0.100 ns | ring[1] to ring[2] |

| Figure | Value |
|---|---|
| DRC violations | 0 (26 after the router's first iteration) |
| Antenna violations | 0 |
| Unrouted nets | 0 |
| Electrical violations | 0 |
| Standard cells | 78 |
| Cell area | 1413 um2 |
| Die area | 9025 um2 |

| Cell | Count | Use |
|---|---|---|
| sg13g2_dfrbpq_1 | 16 | synchroniser, ring, mode and registered line flops |
| sg13g2_buf_2 | 23 | 18 output drivers and five clock tree buffers |
| sg13g2_dlygate4sd3_1 | 5 | hold repair after the clock tree |
| sg13g2_buf_1 | 4 | input buffers on EN and MODE, and two fanout buffers on run |
| sg13g2_and2_1, sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_a21oi_2, sg13g2_mux2_1, sg13g2_mux2_2 | 14 | line decode and next-state logic |
| sg13g2_or2_1, sg13g2_or2_2, sg13g2_nand2b_1, sg13g2_nor4_2 | 6 | stage 1 lines and ring feedback |
| sg13g2_inv_1, sg13g2_inv_2 | 6 | complements of the set flops, the mode and MODE |
| sg13g2_tiehi | 4 | constant input of the synchroniser and the unused resets |

The worst setup path runs from the mode flop through the mode's inverter, which most lines that follow
the mode share, and a multiplexer to T5. The hold buffers were inserted because five endpoints were below
the 0.1 ns margin after the clock tree, with placement parasitics.

![Routed rotator, top metals hidden](rotator_layout.png)
