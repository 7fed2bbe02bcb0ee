Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below is a failing case that they worked through by hand or with a per-phase charge model. The fix
is part of the plan, and the last column names the test or run that covers the finding in this project, or
the later part that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phases made as the state AND the clock leave the Gm charging CH alone for half a clock, so every
       sample carries an unshared term and a per-clock model reads 0.5 to 1.0 dB below the transistors.
     - blocks model agreement
     - break-before-make phases in sw_driver with a self-timed gap of 0.2 to 1.5 ns; the model steps per
       phase
     - rows phase_gap_min and phase_gap_max (gap bench, 0.32 to 0.60 ns over the three corners); the
       model's test on an ideal pole and the trim bench's model_error_db come with the model
   * - 2
     - A Gm sized for the lossless pole gives 12.7 to 14.9 dB of cascade gain at ss_cold.
     - blocks the gain row
     - 125 uS per side at tt, measured from the input pin through the coupling capacitors
     - gm bench (gm_us, 125.8 uS per side at tt); tone bench gain_db at ss_cold at code 16; the trim
       bench's gain at ss_cold comes with the model
   * - 3
     - A plain one-hot ring keeps an illegal state forever when EN is high at power-up or in an operating
       point.
     - blocks the function
     - self-correcting ring whose first flop takes NOR(S1, S2, S3)
     - row rotator_one_hot (ring bench from the illegal state 1111 with EN high); tone bench from an
       operating point with EN high, whose measurement refuses a transient fallback; the rotator's
       Icarus bench forcing all 16 states comes with the logic's bench
   * - 4
     - A VCM of 0.40 V made as IREF times rppd leaves 0.10 V of switch overdrive at ss_cold.
     - costs margin
     - VCM of 0.30 V that tracks Vth,n and VDD
     - gm bench (vcm_out, 0.283 V at ss_cold) and share bench (ron_kohm, 0.61 kOhm at ss_cold with
       4/0.13 um switches, since 2/0.13 um gave 1.40 kOhm); a headroom deck printing overdrive and the
       Gm's Vds - Vdsat is not written yet
   * - 5
     - Back-to-back tone windows read the old tone's decay.
     - costs margin
     - 0.5 us discarded after each tone change
     - measurement test test_switched_tone_needs_the_discard
   * - 6
     - An all-pole fit without a delay biases fc by a third of the margin.
     - costs margin
     - fit with a free complex gain and delay
     - measurement test test_ideal_pole_with_delay (fc within 0.2% with delays of 7 and 40 ns)
   * - 7
     - A start-up time counted from the start of a supply ramp fails, and one counted from its end is
       negative.
     - costs time
     - t_start_us counted from the later of the EN edge and VDD at 95%
     - startup bench, ramp case
   * - 8
     - Twenty-one 9 us whole-circuit transients may exceed the CI limit.
     - costs time
     - tone runs start from an operating point with EN high; settling has its own bench
     - tone bench figure cpu_s_per_clock (about 2.0 s at tt, recorded in the README, above the planned
       budget); the timed whole run in CI
   * - 9
     - The charge-loss budget leaves out the gap and the next Gm's coupling network.
     - costs margin
     - loss of 3% or less per clock at every corner, rout 200 kOhm or more per side at ff_hot
     - rows gm_output_resistance and coupling_loss (gm bench); row function_corners (tone irr_db at
       ff_hot); the coupling loss of a drawn rppd resistor is an open item in signoff/pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bias or history common mode that never comes up passes its timing row, because the usual
       measurement takes the last value of the run as the final one.
     - hides a dead circuit
     - the bias is timed to 90% of its known running current, and every history pair's common mode to a
       band of 25 mV about VCM, with VCM itself within 60 mV of 0.30 V; each must hold for the last
       microsecond of the run; otherwise the bench reports the whole span of the record after the
       start, which is longer than the limit, so the row is missed and never met by a small figure
     - measurement tests of measure/settle.py and measure/startup.py (a dead bias, a common mode on
       the wrong level, one that leaves its band, one that settles too late to show); rows cm_settle
       and bias_startup; the planted fault startup_enable_polarity, whose bias does not start at ss_cold and reads 5.5 us
