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
