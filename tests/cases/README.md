# Test cases

Small waveform tables written by hand for the measurement tests. Each has the layout of the tone bench's table (a header of vector names, then one time point a line) and is broken in one way.

| File | Fault |
|---|---|
| tone_garbled.dat | a row with a field missing |
| tone_text.dat | a value that is not a number |
| tone_no_output.dat | the output columns are absent |

The ideal-filter tables are not stored: tests/ideal_filter.py writes them at test time.

Two simulator logs, cut down to the lines that matter, check the operating-point guard of the tone
measurement: run_direct_op.log ends an analysis from a direct operating point and reports its transient CPU time,
and run_transient_op.log shows ngspice's fallback to a transient operating point, which must be refused.

The model_*.params files are parameter files of the real-number model. model_ideal and model_tt are the
lossless and typical cases, and each other file is broken in the one way named on its first line. The trim
search tests scale the bank values of model_tt at test time.

Three logs of the rotator's Icarus testbench check the reading of its failures line: rotator_passed.log
is a clean run, rotator_garbled.log has a count that is not a number, and rotator_cut_short.log is a run
stopped by the testbench's cycle bound, which prints no failures line. The RTL copies with the ring's
reset removed are written by tests/test_rotator.py at test time.

The flow_* files check the reading of the flow bench's reports. flow_timing_slow.txt and flow_timing_fast.txt
are timing summaries of the two corners as flow/timing.tcl writes them. flow_timing_garbled.txt has a setup
slack that is not a number, and flow_timing_no_path.txt has the hold slack that OpenSTA gives when no path
was timed. flow_route.log is cut from a detailed router's log that ended with no violation, and
flow_route_unfinished.log from the same log stopped in its second iteration. flow_route_drc.rpt holds the first
two entries of the router's DRC report after its first iteration.

The gm_*.table files are Gm transfer tables of the model. gm_linear is a straight line of 125 uS, and each
other file is broken in the one way named on its first line. The tanh and cubic tables of the tests are
written at test time.

run_stalled.log is the end of a replay's log in which ngspice stopped on a time step too small and then
reported an empty netlist. The trim driver must name the stall, not the later error.
