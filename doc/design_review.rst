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
       model's tests on an ideal pole and on the ideal cascade at both sampling instants
       (tests/test_model.py); row model_agreement (trim bench model_error_db at every corner)
   * - 2
     - A Gm sized for the lossless pole gives 12.7 to 14.9 dB of cascade gain at ss_cold.
     - blocks the gain row
     - 125 uS per side at tt, measured from the input pin through the coupling capacitors
     - gm bench (gm_us at every corner); row gain (trim bench gain_db at ss_cold after trim)
   * - 3
     - A plain one-hot ring keeps an illegal state forever when EN is high at power-up or in an operating
       point.
     - blocks the function
     - self-correcting ring whose first flop takes NOR(S1, S2, S3)
     - row rotator_bench (the Icarus testbench forces each of the 16 ring states with EN high on the
       RTL and on the synthesised netlist, and requires one-hot outputs by the 4th clock and the cycle
       S1 to S4 after it; its reset test starts every flop unknown with EN low and fails on any X or Z
       at S1 to S4, and it fails on copies whose ring reset is removed or made synchronous,
       tests/test_rotator.py); the planted fault rotator_first_flop_nor (542 failures); row
       rotator_one_hot (ring bench on transistors from the illegal state 1111 with EN high); tone bench
       from an operating point with EN high, whose measurement refuses a transient fallback
   * - 4
     - A VCM of 0.40 V made as IREF times rppd leaves 0.10 V of switch overdrive at ss_cold.
     - costs margin
     - VCM of 0.30 V that tracks Vth,n and VDD
     - headroom bench and its rows on the switch overdrive and the Gm devices' Vds - Vdsat at every
       corner (rows switch_overdrive, gm_headroom and gm_headroom_low_supply); row switch_on_resistance
       (share bench ron_kohm, 1 kOhm or less at every corner)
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
     - tone bench figure cpu_s_per_clock (1.46 s at tt in the release run, recorded in the README); the
       timed release run of both configurations (12.4 minutes on 8 cores on a clean clone)
   * - 9
     - The charge-loss budget leaves out the gap and the next Gm's coupling network.
     - costs margin
     - loss of 3% or less per clock at every corner, rout 200 kOhm or more per side at ff_hot
     - rows gm_output_resistance and coupling_loss (gm bench); row function_corners (tone irr_db at
       ff_hot); the gate bias no longer uses rppd, see L2 below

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

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A model that feeds stage 2 with stage 1's held sample reads 0.5 to 0.7 dB above the transistors,
       because stage 2's Gm integrates stage 1's sawtooth, whose mean is about (1+\|p\|)/2 of the sample.
     - costs margin
     - stage 2's Gm integrates stage 1's voltage over each sub-step of the clock
     - model test on the ideal cascade at both sampling instants, which a held-sample model misses by
       about 0.9 dB (tests/test_model.py); row model_agreement at every corner
   * - 11
     - CH characterised on a MIM stand-in moves 10% with the cap corner, while the next Gm's input does
       not, so the model trims ss_cold and ff_hot off by 1.4 and 1.7%.
     - costs margin
     - CH1 and CH2 apart in the model, each from its real load: the stage's own capacitance with every
       phase off, the next Gm's input admittance, and the balance and SAR caps, all at the corner
       (benches/trim_blocks.sp)
     - row model_centre (trim bench model_fc_error_pct within 1% at every corner); the record of fc
       against code, where the model's centre is within 0.2 to 0.9% of the transistors' at codes 0, 16
       and 31 at every corner once the bank is read per code (T1 below)
   * - 12
     - Mismatch samples characterised and replayed as different parts, at a code other than the
       corner's, and read with a -3 MHz tone alone, which hides the I/Q mirror.
     - blocks irr_mismatch as specified
     - in a sample the block decks run on the kit's nominal sections, so the code is the corner's; the
       replay alone runs on the sample's header and drives I alone, so +3 and -3 MHz share one window
     - trim_code printed by every sample; tests test_nominal_header_drops_every_mismatch_section,
       test_i_alone_read_matches_the_complex_tones and test_i_alone_read_sees_a_q_gain_error; the
       30-sample record at ss_cold (make records-mismatch), every measured sample at code 16
   * - 13
     - Thirteen trim runs and the settle runs push the whole sign-off run past 30 minutes.
     - costs time
     - mismatch replays of 96 clocks, settle with EN at 0.2 us, trim decks one after another inside one
       command, dummy units with both plates on VSS
     - the timed release run of both configurations on a clean clone, 12.4 minutes on 8 cores, recorded
       in the README

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 40

   * - No.
     - Finding
     - Repair and coverage
   * - L1
     - The cmfb bench left the core's load on CMC (two 6/1 um PMOS gates and 10 fF) off the open
       loop, so the phase margin read optimistic.
     - the open side carries a copy of that load; row cmfb_phase_margin at every corner, and the bench
       prints ugf_mhz
   * - L2
     - Each 2.7 MOhm rppd gate resistor was lumped. With its own substrate capacitance it is an RC
       line at 3 MHz and took 1.16% of the history charge per clock against the 0.4% budget.
     - the gate bias is a short MOS in weak inversion driven from a replica, with no distributed
       capacitance; row coupling_loss at every corner
   * - L3
     - The headroom deck of finding 4 was missing and the share bench's ron_kohm ran under no row.
     - headroom bench with rows on the switch overdrive and the Gm's Vds - Vdsat; row
       switch_on_resistance on ron_kohm; gm_headroom_low_supply holds the crossed corner ff at 1.08 V
   * - L4
     - About 0.1 mm2 of rppd outweighed every capacitor and no table showed it.
     - device-area table in the README, made by doc/device_area.py

Review of the gate-bias change
------------------------------

The gate bias of the Gm cell changed from rppd to weak-inversion MOS resistors (L2 above), which changes
the architecture, so one reviewer who had no part in it worked the changed cell through with about 80
short one-cell runs (operating points, AC, 20-seed mismatch runs at ss_cold and ff_hot, 4 to 160 us
transients). The whole filter was not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ff, 1.08 V and 85 C the Gm NMOS keeps 62.8 mV of Vds - Vdsat only because the 1 nS simulator
       shunt pulls the PMOS gates about 8 mV low. Without the shunt the CMFB leaves the output common
       mode 12 to 20 mV below VCM and the figure reads 48.9 mV against 50 mV.
     - blocks a row of the project's own
     - the CMFB's balance copy was sized without the shunt and its CMC diode drawn like the core's
       current sources, and its tail current doubled; the static error is within 1 mV at tt, ss_cold,
       ff_hot and ff at 1.08 V, 85 C, and the NMOS keeps 67.9 mV there without the shunt (one-cell runs)
     - row gm_headroom_low_supply; cmfb bench pm_deg (75 to 77 deg after the change)
   * - G2
     - With EN tied high while VDD ramps over 10 us the bypass pulse ends before the bias is up, and a
       MOS resistor far from its bias carries only about 5 nA, so the gates slew at 2.5 mV/us and the
       common mode stays near a rail for 120 to 150 us.
     - blocks the function at that power-up
     - a supply-slope detector holds the delay capacitor of the bypass pulse low until the ramp ends
     - enable bench, rows enable_ramp_common_mode and enable_ramp_gates (VDD and EN ramping together
       over 10 us, timed from VDD at 95%, 5 us max at every corner)
   * - G3
     - With EN low for 3.4 to 10 us the delay capacitor has not discharged at re-enable, so the bypass
       pulse is 0.4 to 1.2 us long and the gates are still 33 mV off 5 us later (gm 43 uS against 99 uS
       at ss_cold).
     - costs time, large gain error
     - an NMOS on the inverted enable empties the delay capacitor whenever EN is low, and the PMOS
       bypass switches are wider, since at ss_cold they left stage 2's gates 30 mV off even after a
       full pulse
     - enable bench, rows reenable_common_mode and reenable_gates (EN low for 4 us, timed from the
       second rising edge, 5 us max at every corner)
   * - G4
     - A large input rectifies in the MOS resistors: a 100 mV differential blocker moves the gates by
       about 12 mV within 6 us and raises gm from 128 to 154 uS at tt and from 106 to 148 uS at ss_cold.
     - costs margin, no row covers it
     - none yet: stacking several resistor devices in series, each seeing a share of the swing, would
       reduce it; the specification sets no blocker level, so it is recorded and not mended
     - none; the reviewer's one-cell transient with a 13 MHz blocker and a 3 MHz probe

Checked and found sound by the reviewer: leakage at ff_hot and at ff, 1.08 V, 85 C (26 pA at most on a
gate against replica currents of 69 to 104 nA), Vth mismatch against the CMFB's range in 20 seeds at
ss_cold (common-mode error -2.4 to +14.4 mV, within the range), the coupling loss in 20 seeds at ff_hot
(0.254 to 0.336% against 0.4%), short EN glitches of 0.5 and 1.5 us, the first enable from a long EN-low,
and an input common-mode step of 100 mV.

Found by the long records
-------------------------

The long records (doc/records) are not a review. They found two faults that need a test or run, so the
faults are listed here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The trim bench measured each trim bit alone and the model added them, but on the extracted stage a
       selected bit's wiring couples to the floating units of the others, so the model's centre read 2.5 to
       3.4% high at code 31. A part that trims near the top of the range would land up to three codes off.
     - costs fc margin at the ends of the range
     - the trim bench measures the bank at each of the 32 codes and the model reads it per code
     - model test test_bank_is_read_at_each_code; the record of fc against code (make records-code), with
       transistor replays at codes 0 and 31 at every corner
   * - T2
     - In the 30-sample mismatch record at ss_cold, the replays of samples 13, 24 and 27 stopped on a time
       step too small on IREF, also after the retry without the largest step, and sample 28 lost its
       operating point. Samples 1 to 10, which CI runs, all finished.
     - risks a false fail in CI after any change that moves the samples
     - a third attempt at ngspice's default truncation tolerance, which finished samples 13, 24 and 27;
       sample 28's operating-point search is not mended
     - the mismatch record (make records-mismatch: 29 of 30 samples, doc/records/failures_mismatch.csv);
       trim driver tests test_stalled_run_names_the_stall and
       test_default_truncation_goes_ahead_of_the_control_block

Review of the built design
--------------------------

Both configurations signed off, one reviewer worked the built design through with whole-filter and
block runs at the corners and in mismatch, a held-out least-squares read of every nominal tone waveform,
and the model with one non-ideality switched off at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With EN tied high, a supply ramp of 50 us at ss_cold ends each cell's bypass pulse before the
       bias is up, and the history common modes sit near the rails for about 150 us.
     - breaks start-up on silicon
     - one settle generator in the bias: SETTLE holds the gate bypass while EN is low, while the bias
       current is below about 80%, for 2 us after it, and while VDD rises fast; BOOST lowers every gate
       bias resistor while VDD rises slowly (a generator timed from the bias alone failed every ramp,
       doc/failures.md); NMOS and PMOS bypass switches that conduct at 0.8 V and -40 C
     - enable bench (10 and 50 us ramps, EN low for 1 and 4 us) and ramp bench (200 us and 1 ms ramps),
       rows enable_ramp10 to enable_ramp1000 and reenable, common mode and gates, 5 us max at every
       corner, a gate counting as unsettled while SETTLE is high; the 50 us ramp on the per-cell
       bypass read 302.5 us at ss_cold (doc/failures.md)
   * - R2
     - Stage 2's differential output offset reads 16 to 220 mV in the ten ss_cold samples, and no row
       bounds it or adds it to the headroom.
     - costs margin
     - the figure was a static-ring artefact of runs that start at a DC operating point, where each
       output rests on the Gm's output resistance instead of the ring's 13 kOhm (doc/failures.md); with
       the ring rotating the offset is a few mV and no area or servo was needed
     - offset bench (ring rotating, bypass held for 1 us) in ten ss_cold samples: rows output_offset
       (30 mV max), gm_headroom_offset and switch_overdrive_offset (each node at its own running level
       plus 50 mV); the whole-filter decks hold the history nodes at their common mode in the operating
       point (benches/running_start.inc)
   * - R3
     - The mismatch read removes a constant alone, so the offset's drift leaks into the image bin
       (sample 6 reads 15.1 to 19.6 dB as its window moves), and the I-alone drive leaves stage 1's Q Gm
       without signal.
     - the mismatch figures are untrue by up to 2.9 dB
     - every whole-filter read fits an offset and a linear drift per output jointly with the tones; the
       mismatch replay drives I and Q in phase from a zero crossing
     - tests test_drifting_offset_leaves_the_rejection (within 0.05 dB),
       test_constant_alone_misreads_a_drifting_offset (0.93 dB off the old way),
       test_drifting_offset_leaves_the_in_phase_read, test_in_phase_read_sees_a_q_error_at_stage_1,
       test_i_alone_read_is_blind_to_a_q_error_at_stage_1, test_singular_fit_fails; row irr_mismatch on
       the new drive; the 30-sample record made again
   * - R4
     - The stage pole row is taken on MIM stand-ins and reads the lossless 0.801 whatever the Gm's
       output resistance.
     - the row cannot fail on loss
     - pole bench: the drawn stage on its own Gm cells and bias, loaded by the next stage's Gm inputs,
       read from the decay after a one-clock kick
     - row stage_pole in the cs_stage configuration (pole.pole_mag); the planted fault
       gm_nmos_short_length fails it (0.741 at ff_hot); tests/test_pole.py
   * - R5
     - The SAR capacitor stays on the output, while a SAR takes it away to convert and brings it back
       reset, about 1.1 dB of gain and image rejection at one conversion a clock.
     - figures about 1 dB optimistic
     - sar bench: a kit NMOS track switch through kit cells closes while CLK is low and opens at its
       rising edge, and the 100 fF capacitor is reset to VCM while CLK is high
     - rows sar_gain and sar_irr (14 dB min at every corner); the SAR interface in the datasheet
   * - R6
     - Banks 0 and 3 carry about 6 fF more than banks 1 and 2 from longer Metal3 tracks, the fixed bank
       array has no dummies, and the README said dummies ring every array.
     - costs margin
     - README corrected; the layout repairs come with the drawing of the other blocks
     - none yet (the cs_stage layout is unchanged)
   * - R7
     - The Gm output resistance costs 1.16 dB of image rejection at tt and 1.54 dB at ff_hot.
     - costs margin
     - a small cross-coupled NMOS pair, AC-coupled from the opposite outputs, cancels about half of the
       output conductance (longer core devices gained under 20%, doc/failures.md)
     - row gm_output_resistance (gm bench rout_kohm); stretch row irr_margin_stretch (17.5 dB at every
       corner); rows irr and function_corners
   * - R8
     - The kT/C part of the noise estimate leaves out the charge that each bank carries on to the next
       node, and the estimate does not say that it leaves out the complex gain on the wanted side.
     - small
     - the carried charge is counted at full weight (an upper bound), and measure/noise.py states what
       the estimate leaves out
     - tests test_ktc_part_by_hand and test_carried_charge_doubles_the_ktc_power; row noise

Found while mending the built design
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A supply step of 100 mV upward with EN high is below both slope thresholds at tt and ss_cold, so
       the gates are not held and the history common mode moves by 0.50 and 0.78 V, settling in 26 and
       86 us.
     - costs time after a supply step
     - none yet; a standing current of about a third of the slow threshold in the slow diode might
       catch it and was not tried. The specification sets no supply step
     - none; a run of the enable chain outside the rows
   * - B2
     - In a mismatch sample the enable chain, whose ring is held still, swings stage 2 by 0.4 to 0.7 V
       differentially when the bypass lets go, because each output rests on the Gm's output resistance
       (t_cm 260 us in ss_cold seed 1).
     - none found with the ring rotating; the chain's rows hold at nominal only
     - none; the offset bench lets the bypass go with the ring rotating in ten ss_cold samples, and every
       history node ends within 25 mV of VCM with the offset settled
     - offset bench rows in ten ss_cold samples; a whole-filter start-up in mismatch was not run
   * - B3
     - Half-current Gm's common-mode loop had no gain at ss_cold (PMOS gates pulled 14 mV).
     - blocks MODE high's loop
     - replicas keep full-current gate resistors; CMC feeds the core's sources 2:1
     - row octal_cmfb_phase_margin (cmfb_octal bench, every corner)

Review of the 4/8 mode plan
---------------------------

One reviewer, who had the specification, the whole plan and the built design, worked the 4/8 mode through
by reading, arithmetic and numpy charge models of the cascade and of the 4/8 stage. No circuit was
simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With one driver line a phase, the odd banks would share in MODE low as well, so each merged node
       shares with two banks a clock and stage 2 centres at 5.6 MHz.
     - blocks every specification row
     - twelve lines for stage 2, the odd banks' odd phases on lines of their own, held low in MODE low
     - the trim bench prints stage1_fc_mhz and stage2_fc_low_mhz at code 16 from the block decks of each
       run; the octal_blocks bench prints fc2_low_mhz beside stage 1's fc1_mhz; every specification row
       is held in MODE low on the whole filter with cs_stage_octal as stage 2
   * - P2
     - A mode flop loaded only while EN is low takes no mode with EN tied high at power-up or in an
       operating point, a live change breaks break-before-make, and SAMPLE on R4 or R8 fires every fourth
       clock in MODE low too.
     - breaks start-up on silicon
     - the mode flop loads at every wrap from R8 to R1 as well, in the gap before phase 1; SAMPLE every
       clock in MODE low; stage 2's Gm bias takes the pin itself, so an operating point holds the mode's
       bias
     - row rotator_bench (every one of the 256 ring states forced in both modes, power-up with EN high
       and the mode flop unknown, MODE changed at every ring state, on the RTL and on the netlist); the
       planted fault rotator_mode_enable_only; the octal_trim bench runs MODE high from an operating point
       with EN high and the mode flop left out of its nodesets
   * - P3
     - At the same gm, MODE high swings the X nodes 2.2 to 2.4 times as much as MODE low's outputs, which
       takes the Gm's Vds - Vdsat and the switch overdrive under their rows, while a fixed 50 mV swing
       would still pass.
     - costs input range, or fails the headroom rows
     - stage 2's Gm at half current in MODE high (gm_cell's HALF input), which leaves its gm at about
       0.62 times, and the headroom bench in MODE high at stage 2's own swing and offset
     - rows octal_gm_headroom and octal_switch_overdrive (headroom_octal bench, stage 2 at 91 mV a side:
       1.52 times MODE low's 50 mV basis, from the model's MODE-high gain at tt and the 4/8 stage's X to Y
       ratio, plus 15 mV of offset); the MODE-low bench now reads stage 2's Gm as well. The overdrive row
       reads 0.1635 V at ss_cold against 0.15 V since the half-current common-mode loop's repair (B3,
       doc/attempts/octal_switch_overdrive.md)
   * - P4
     - The 4/4 fit reads a 3.000 MHz 4/4 plus 4/8 cascade 1.6 to 2.1% low.
     - costs margin
     - fc from a fit of the 4/4 times 4/8 form with free gain, delay, CR/CH and a pole scale for loss, in
       measure/ and in the model alike
     - tests test_ideal_cascade_at_three_megahertz, test_fit_reads_the_octal_cascade and
       test_fit_follows_a_lossy_stage; row octal_fc_error
   * - P5
     - The octal stage, its driver lines and the eight-flop ring raise every whole-filter clock, and
       MODE-high runs add to a run already near 30 minutes.
     - costs time
     - MODE-high mismatch samples, MODE high's trimmed rows at ss_cold and ff_hot, the offset bench in ten
       samples and the resetting SAR bench as recorded make targets (make records-octal-mismatch,
       records-octal, records-offset, records-sar); one cap_cmim instance per history node, fixed bank part
       and trim bit in the octal schematic
     - the CPU seconds per clock of both modes and of both rotator views, the clocks of every
       whole-filter bench and the clean-clone run's time in the README; the whole-filter runs but the
       tone bench's first read take the rotator's logic view (benches/rotator_logic.inc), whose
       difference from the transistors rows rotator_view_gain and rotator_view_irr bound at every corner

Review of the start-up, offset and true-read release, and of the Release 3 plan
-------------------------------------------------------------------------------

Reviewers of the built design and of its next plan worked the findings N1 to N6 and V1 to V5 through by
reading the runs and by arithmetic. Only the two rows on CI's cost are taken up so far; N1, N2, N3, N5, N6
and V1 to V4 (gain in mismatch, start-up in mismatch, supply and mode steps, the clock stop) have no test
or run of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N4
     - CI's whole-filter clocks cost 2.9 to 3.4 CPU s each under full load, and a 2-core machine would not
       finish the run within its 120 minutes.
     - risks every landing
     - cheaper clocks, no run made twice, long records as make targets; here the rotator's logic view in
       every whole-filter run but the tone bench's first read, 32-clock MODE-low windows, the tone bench's
       one-window read and a corner's samples sharing its block runs
     - rows rotator_view_gain and rotator_view_irr (tone bench, every corner); the clean-clone run's wall
       time and CPU-minutes in the README; its run on a 2-core machine is not made
   * - V5
     - A budget in 4/4 clocks hides the octal stage's dearer clock.
     - costs time, risks a 2-core landing
     - the budget priced: clocks times each circuit's CPU s a clock measured alone, at most 120
       CPU-minutes with both modes
     - the clocks that every whole-filter bench prints; make records-clock-cost
       (doc/records/run_clock_cost.log) for the alone costs; the priced sum, 113 CPU-minutes, in the
       README's run-time section
