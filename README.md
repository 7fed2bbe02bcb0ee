# native_if_filter

native_if_filter is the quadrature channel filter of a 2.4 GHz low-IF receiver on IHP SG13G2. It is a
two-stage complex band-pass filter built from passive charge-sharing stages clocked at 64 MHz. It passes
+3 MHz and rejects the image at -3 MHz, and its centre is trimmed in production through a 5-bit code.
Each stage holds its signal on history capacitors that form a ring (I+, Q+, I-, Q-). Rotating capacitor
banks step one node along the ring every clock, so every history capacitor shares charge once per clock
with a bank that held its neighbour's voltage one clock earlier. The pole of a 4/4 stage is then
a + j(1 - a), with a = CH/(CH + CR), centred at (fs/2pi) arctan(CR/CH).

The MODE pin selects the cascade. In MODE low both stages are 4/4 stages and the outputs carry one sample a
clock. In MODE high stage 2 becomes a 4/8 stage with eight history nodes, X driven by the Gm and Y read by
the SAR, and the SAR converts every fourth clock (16 MS/s complex). Its steeper response raises the image
rejection by about 5.5 dB.

```
 INIP/ININ --[gm_cell]--+                      +--[gm_cell]--+
                        +== cs_stage 1 ========+   (HALF)    +== cs_stage_octal 2 ==> OUTIP/OUTIN, OUTQP/OUTQN
 INQP/INQN --[gm_cell]--+   ring I+ Q+ I- Q-   +--[gm_cell]--+   ring XI+ YI+ XQ+ YQ+ XI- YI- XQ- YQ-
                                  ^                                    ^
 CLK, EN, MODE --[rotator]-- S1..S4, T1..T8, T1O..T7O, MERGE --[sw_driver]-- PH1..PH4, OPH1..OPH8, OPH1O..OPH7O, XYGATE
 TRIM0..TRIM4 ------------------------------> CR banks of both stages
 IREF, EN --[bias]-- VBN, VBC, VCM ---------> every gm_cell
```

The circuit is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd devices, one block a file
in spice/. The charge-sharing stage cs_stage is drawn in Magic (layout/cs_stage.tcl) and stage 1 of every
whole-filter run simulates its extraction. Stage 2, cs_stage_octal, is a schematic with estimated wire
loads until it is drawn. The rotator is SystemVerilog in rtl/, mapped by Yosys onto sg13g2_stdcell; the
tone bench simulates it at transistor level inside the whole filter, and the other whole-filter runs take
its logic view, the RTL in Icarus under ngspice's d_cosim with the kit's output buffers, whose difference
from the transistors the tone bench bounds at every corner. A real-number SystemVerilog model of
the two stages (model/) finds the trim code of each mode, which is then replayed on transistors.

## Blocks

| Block | Source | Function |
|---|---|---|
| nif_top | spice/nif_top.spice | top level, included by the whole-filter testbenches |
| bias | spice/bias.spice | beta-multiplier constant-gm bias with start-up, CMFB tail bias from IREF, VCM reference, the settle generator of the Gm gates (SETTLE, SETTLEB, BOOST), off with EN low |
| gm_cell | spice/gm_cell.spice | pseudo-differential inverter Gm with AC-coupled gates biased through weak-inversion MOS resistors, a gate bypass and boost for start-up, a cross-coupled pair that raises its output resistance, and a gate-sensing CMFB, used four times; HALF halves the core's current (stage 2 in MODE high), with the gate resistors and the CMFB's balance copy kept at their full-current value |
| cs_stage | spice/cs_stage.spice, drawn in layout/cs_stage.tcl | stage 1: four history nodes, four trimmed CR banks, 16 rotation and 20 trim switches |
| cs_stage_octal | spice/cs_stage_octal.spice | stage 2: eight history nodes (X and Y), eight trimmed CR banks on the same trim bits, 64 rotation and 40 trim switches, four X-Y switches that merge X and Y into four nodes in MODE low |
| sw_driver | spice/sw_driver.spice | break-before-make phases from the rotator's states, self-timed gap: four lines for stage 1, twelve for stage 2, and the X-Y switch gate |
| rotator | rtl/rotator.sv, built to build/rotator.spice | self-correcting eight-flop one-hot ring with synchronised enable release, the mode flop, and the line states of both stages |
| model | model/ | real-number model of both stages in both modes, stepped per phase, with the production trim search |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 64 MHz sampling clock |
| EN | input | enable; low resets the rotator to its first state, holds every phase low and turns every branch off |
| MODE | input | cascade select: low 4/4 plus 4/4, high 4/4 plus 4/8; taken by the ring while EN is low and at every wrap of the ring, and straight by stage 2's Gm bias |
| IREF | input | 5 uA reference current into the pin |
| INIP, ININ, INQP, INQN | input | differential I and Q from the mixer, AC-coupled inside the Gm cells |
| OUTIP, OUTIN, OUTQP, OUTQN | output | history voltages of stage 2 (the Y nodes), sampled by the SAR before a CLK rising edge |
| SAMPLE | output | high during every clock in MODE low, and during every fourth clock in MODE high: the SAR samples the outputs at the end of a clock in which SAMPLE is high |
| TRIM0..TRIM4 | input | CR trim code of both stages, 16 at the centre of the range |

## The 4/8 mode

Stage 2's eight nodes form the ring XI+, YI+, XQ+, YQ+, XI-, YI-, XQ-, YQ-, and in phase k (one clock each,
k = 1 to 8) bank m sits on node (m + k - 1) mod 8. With a = CH/(CH + CR) for one X or Y node, Y[n] = a
Y[n-1] + (1-a) X[n-1] and X[n] = a X[n-1] + j(1-a) Y[n-1] + q[n]/(CH + CR), so the stage's transfer is Y/q =
k(1-a)z^-1/((1 - a z^-1)^2 - j((1-a) z^-1)^2), with poles a +- (1-a)exp(j pi/4) (Design of a SAW-Less CMOS
Discrete-Time Receiver for Bluetooth Low Energy, equations 4.10 and 5.16 and section 5.1.6). Each X and Y
node is about half of a stage 1 node, so with the same bank CR/CH is about 0.61 and the dominant pole
centres near 3 MHz, and both modes trim on the one bus.

| Item | MODE low | MODE high |
|---|---|---|
| Stage 2 | X and Y merged by the X-Y switches into four nodes, the even banks alone rotating on PH1, PH3, PH5, PH7 | eight nodes, every bank on every phase line, the odd banks on lines of their own (OPH1O to OPH7O) |
| Stage 2's Gm | full current | half current (HALF taken from the MODE pin), so the X swing stays near MODE low's output swing; its CMC node feeds the core's common-mode sources 2:1, so that the loop's gain halves with the 4/8 stage's lighter load |
| Output rate | every clock | every fourth clock, during R4 and R8 of the ring (SAMPLE high) |
| Trim target | 2 and 4 MHz outputs equal | 2 and 4 MHz outputs at the ideal 4/4 plus 4/8 ratio at 3 MHz, -0.90 dB |
| Centre read | angle of the per-stage pole of the 4/4 fit | angle of the dominant 4/8 pole of the 4/4 times 4/8 fit (measure/octal_fit.py) |
| Tone windows | 32 clocks, 0.5 us start, 0.5 us discard | 64 clocks (16 samples), 1.0 us start, 1.0 us discard, since the dominant 4/8 pole (0.93 lossless) holds 9% of a step after 32 clocks |

The ring takes MODE while EN is low and again at every wrap from R8 to R1, so a power-up or
operating-point state of the mode flop is replaced within eight clocks and a change lands in the gap
before phase 1, where break-before-make covers both possible predecessors. Stage 2's Gm bias takes the pin
itself, so an operating point holds the mode's bias whatever state the mode flop starts in. A change of
MODE with EN high moves stage 2's gate bias, which the AC-coupled gates follow slowly; the mode is meant to
be set while EN is low.

## Start-up and enable

The Gm gates are AC-coupled and biased through weak-inversion MOS resistors of 2.7 to 6.7 MOhm, whose
time constants of 7 to 17 us are far too slow to follow an enable or a supply ramp. One settle generator
in the bias drives two signals into all four Gm cells:

| Signal | High while | Effect in each Gm cell |
|---|---|---|
| SETTLE (SETTLEB its inverse) | EN is low, the bias current is below about 80% of its running value, for a fixed 2 us after it reaches it, or VDD rises faster than 13, 28 and 48 mV/us (ss_cold, tt, ff_hot) | every gate is switched onto its bias node, so the filter passes no signal |
| BOOST | EN is low, or VDD rises faster than 0.47, 0.58 and 0.78 mV/us | a wide device parallels each gate bias resistor, which lowers it 15 (NMOS gates) and 28 (PMOS gates) times, so the gates follow the supply while the filter passes signal |

The slopes are sensed by two MIM capacitors from VDD into diode-connected NMOS, whose mirrored currents
are compared with copies of the bias current. The fast-slope hold does not restart the 2 us delay, and its
small diode stays in weak inversion, so SETTLE lets go 1 to 2 us after a fast ramp ends. BOOST lets go 80
to 210 us after a slow ramp, and while it is high each stage loses about 3.5% of its charge per clock
into the coupling networks instead of 0.15 to 0.29% (gm bench with BOOST forced high), which lowers the gain
and the image rejection for that time. Its end moves no gate, since the gates are at their bias already.

The rows count a gate as settled only once SETTLE has let go and the gate is within 5 mV of its bias, and
the settle bench's row (cm_settle) counts each history pair as settled once its common mode is within
25 mV of VCM and stays there, for at least 1 us, to the end of its record. The
enable bench (benches/enable.sp) runs the 10 us and 50 us ramps with EN tied to VDD and EN low for 1 us and
4 us with the supply up; the ramp bench (benches/ramp.sp) runs the 200 us and 1 ms ramps. Both use the
bias, the four Gm cells and both stages held on phase 1, without the clock (benches/enable_chain.inc),
because rotation moves charge only between nodes at the same common mode. The chain keeps cs_stage as
stage 2, which stands in for the octal stage in MODE low with the same node capacitance (within 0.5%), and
runs with stage 2's Gm at full current, so MODE high's start-up is not run. A supply step of 100 mV upward
is below both slope thresholds at tt and ss_cold and is not detected; the history common mode then moves by
0.50 and 0.78 V and settles in 26 and 86 us (a run outside the rows). A step downward keeps the common mode
within 29 mV.

## Production trim

The trim bench (measure/trim.py) runs at each corner as one command, in MODE low as the bench trim and
in MODE high as the bench octal_trim. It first characterises the blocks at the corner with
benches/trim_blocks.sp, benches/octal_blocks.sp and benches/gap.sp: the Gm cell's transconductance from
the source at full and at half current, its output resistance and capacitance, the next Gm's input
admittance, stage 1's history capacitance with every phase off and its bank at every code (from the
extracted stage), the octal stage's X, Y and merged node capacitances and its bank at every code, the SAR
capacitor, and the non-overlap gap. The history capacitance of each node is built from its own loads
(stage 1 carries the next Gm's input, stage 2's X nodes the Gm output, its Y nodes the SAR cap). The model
then applies tones at 2 and 4 MHz and searches the five bits, MSB first, for the code whose two outputs
stand at the mode's target ratio (equal in MODE low, -0.90 dB in MODE high), and the tone deck is
replayed on transistors at that code and mode. The MODE-low run prints each stage's lossless centre at
code 16 from its block figures (stage1_fc_mhz, stage2_fc_low_mhz, and stage2_fc_high_mhz for the 4/8
pole). A code search that ends outside the range, a missing or unreadable parameter, or a failed replay
prints an error and no figure. The replay (benches/tone.sp) drives the wanted tones at +2, +3 and +4 MHz
and then the image at -3 MHz alone, each read in a window of its own: in MODE low 32 clocks from 0.5 us,
the switch at 1.0 us and the image's window from 1.5 us, 131 clocks in all (259 in MODE high, whose
windows hold 64 clocks). The tone bench reads the filter at code 16 without the block runs and the search
(measure/trim.py with --code 16), with the in-phase drive below, once with the rotator's transistors and
once with its logic view (Simulation settings).

In a mismatch sample the block decks run on the kit's nominal sections, so the code is the corner's own,
and only the replay runs on the sample's header. A corner and its samples make the same block runs, so the
first run of each deck is kept in the bench's folder (shared_blocks) and read by the others. The sample's
replay (benches/tone_inphase.sp) drives I and Q with one 3 MHz tone in phase, I = Q = 2 sqrt(2) A sin(wt)
with A = 2 mV, for 65 clocks (129 in MODE high, whose window starts at 1.0 us). This puts A at +3 MHz and
at -3 MHz, so both share one 32-clock window from 0.5 us (64 clocks in MODE high), every Gm cell carries
signal, and the mirror that an I/Q mismatch makes enters both figures. The drive starts at a zero
crossing, so the operating point holds no input that the coupling capacitors would release inside the
window. The 32-clock windows of MODE low read the tt replay of 64-clock windows (the two-window deck, run
in /tmp with the logic view) within 0.007 dB in gain and image rejection and 0.06% in fc; a discard of
0.25 us after the switch instead of 0.5 us read the image 0.18 dB off, so the discard stays.

Every whole-filter read fits an offset and a linear drift of each differential output by least squares,
jointly with the phasors of the window's tones and their mirrors. In MODE high the read takes the samples
at the end of the clocks in which SAMPLE is high, 16 a window. A read whose fit cannot be made prints an
error and no figure. The whole-filter decks hold the twelve history nodes (stage 1's four, stage 2's X and
Y) at 0.29 V while the operating point is found and let them go at the start (benches/running_start.inc).
A DC solution holds the ring still, so each output would rest on the Gm's output resistance instead of the
rotating ring's DC impedance of about 13 kOhm. Stage 2's coupling capacitors would then keep stage 1's
static offset (up to 265 mV in a sample) and release it inside the windows, while the running offset is a
few mV.

Every replay starts its transient from a DC operating point found by Newton's method, whose node
voltages, except the rotator's, are passed on as nodesets; the deck's own operating point for the
history nodes' start is replaced by VCM from that one, since a logic view cannot run again after an
analysis has run it. Where a sample's own search fails, the same deck is solved on the nominal sections
and its node voltages start the sample's search. A replay that ngspice stops with a time step too small,
or whose logic view printed a time reversal (a step that ngspice rejected after the logic had run past
it), is run again without the deck's 2 ns largest step, and then once more with ngspice's default
truncation tolerance (trtol 7) as well. Its run folder keeps each stalled log (stalled.log,
stalled_free_step.log).

## Results

Every figure below comes from the sign-off run of .ci/run on a clean clone of e8f12f8, `signoff run` of
both configurations (spec/values.csv and each bench's command.log), unless its Run column names a record.
Records are the runs of the record benches (records/records.toml), whose figures are copied in
doc/records. The rotator runs as its logic view in the trim, octal_trim, settle and sar runs and as its
transistors in the tone bench's first read, which reads it again with the logic view (Simulation
settings). In every whole-filter run (trim, octal_trim, tone, sar, settle) stage 1 simulates the extracted cs_stage,
stage 2 the cs_stage_octal schematic with estimated wire loads, and the other blocks are schematics with
junction areas and estimated wire loads. The block benches run their blocks on the schematic, and those
that load a block with stage 1 (share, noise, cmfb, gap, headroom, enable, ramp, offset, pole) load it
with the extracted stage. Model figures come from the real-number model with the parameters that the same
trim run measured.

### MODE low after trim

| Figure | tt | ss_cold | ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Trim code found on the model | 16 | 16 | 16 | | model | trim |
| Gain at +3 MHz (gain_db) | 21.22 dB | 16.63 dB | 24.99 dB | 14 dB min | extracted stage 1 | trim |
| Image rejection (irr_db) | 17.43 dB | 17.47 dB | 17.36 dB | 14 dB min, 16 dB stretch at tt, 17.5 dB stretch (own) | extracted stage 1 | trim |
| Centre (fc_mhz) | 2.979 MHz | 2.984 MHz | 2.986 MHz | | extracted stage 1 | trim |
| Centre error (fc_error_pct) | -0.70% | -0.54% | -0.47% | within 3% | extracted stage 1 | trim |
| Model gain at +3 MHz (model_gain_db) | 21.32 dB | 16.70 dB | 25.09 dB | | model | trim |
| Model minus transistors (model_error_db) | +0.09 dB | +0.08 dB | +0.09 dB | within 1 dB | model, extracted stage 1 | trim |
| Model centre against transistors (model_fc_error_pct) | +0.53% | +0.42% | +0.58% | within 1% (own row) | model, extracted stage 1 | trim |
| Stage 1's lossless centre at code 16 (stage1_fc_mhz) | 2.995 MHz | 3.020 MHz | 2.979 MHz | | block decks | trim |
| Stage 2's lossless centre at code 16, merged (stage2_fc_low_mhz) | 2.996 MHz | 2.975 MHz | 3.028 MHz | | block decks | trim |

The trim replays run the rotator's logic view (Simulation settings). The replay at ss_cold, which had
stopped on a time step too small with the rotator's transistors, ran to its end at its first attempt.

### MODE high after trim

| Figure | tt | ss_cold | ff_hot | Limit (own rows) | Source | Run |
|---|---|---|---|---|---|---|
| Trim code found on the model | 17 | 18 | 16 | | model | octal_trim (tt); record (ss_cold, ff_hot) |
| Gain at +3 MHz (gain_db) | 23.13 dB | 18.28 dB | 27.14 dB | 14 dB min | extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Image rejection (irr_db) | 23.32 dB | 23.38 dB | 23.26 dB | 20 dB min | extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Centre, dominant 4/8 pole (fc_mhz) | 2.987 MHz | 3.003 MHz | 2.978 MHz | | extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Centre error (fc_error_pct) | -0.44% | +0.10% | -0.75% | within 3% | extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Model gain at +3 MHz (model_gain_db) | 23.15 dB | 18.21 dB | 27.22 dB | | model | octal_trim (tt); record (ss_cold, ff_hot) |
| Model minus transistors (model_error_db) | +0.02 dB | -0.07 dB | +0.09 dB | within 1 dB | model, extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Model centre against transistors (model_fc_error_pct) | +0.27% | +0.11% | +0.48% | | model, extracted stage 1 | octal_trim (tt); record (ss_cold, ff_hot) |
| Stage 2's lossless 4/8 centre at code 16 (stage2_fc_high_mhz) | 2.971 MHz | 2.956 MHz | 2.994 MHz | | block decks | octal_trim (tt); record (ss_cold, ff_hot) |
| Gm Vds - Vdsat, stage 2 at 91 mV a side (gm_margin_mv) | 95 mV | 100 mV | 80 mV | 50 mV min | schematic Gm, extracted stage 1, schematic octal stage | headroom_octal |
| Switch overdrive, stage 2 at 91 mV a side (overdrive_v) | 0.3234 V | 0.1635 V | 0.5050 V | 0.15 V min | schematic Gm, extracted stage 1, schematic octal stage | headroom_octal |
| CMFB phase margin, half current (HALF high) on the 4/8 stage (pm_deg) | 81.9 deg | 79.2 deg | 83.8 deg | 60 deg min | schematic Gm, schematic octal stage | cmfb_octal |

The ss_cold and ff_hot columns are the record of `make records-octal` on the rotator's logic view
(doc/records/values_octal.csv); with the rotator's transistors the replay at ss_cold had found no operating
point by Newton's method in either of its two searches. CI holds MODE high's rows at tt (signoff/pending).
In MODE high stage 2's Gm runs at half current, which leaves 0.62 of its gm (0.61 to 0.63 over the
corners, octal_trim's block runs), so MODE high's gain sits 1.9 dB above MODE low's at tt while its image
rejection rises by 5.9 dB. MODE high's trim code
differs from MODE low's where the 4/8 stage's centre sits apart from stage 1's at code 16, since both stages
take the one trim bus.

### Mismatch at ss_cold

CI runs ten fixed-seed samples at ss_cold, each at the corner's MODE-low code (16), driving I and Q in
phase and read with the offset and a linear drift fitted out:

| Figure | Least | Greatest | Mean | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Image rejection (irr_db) | 17.15 dB | 17.70 dB | 17.39 dB | 12 dB min in every sample | extracted stage 1 | trim, ten samples |
| Gain at +3 MHz (gain_db) | 16.11 dB | 18.37 dB | 16.82 dB (0.65 dB sigma) | | extracted stage 1 | trim, ten samples |

The offset rows (output_offset, gm_headroom_offset and switch_overdrive_offset, ten samples at ss_cold) run
by make records-offset. Their record on an earlier cut of the half-current Gm read 1.29 to 3.15 mV of
offset, 107.7 mV of Gm margin and 0.195 V of overdrive at worst, and they were not recorded again on the
committed design (signoff/pending). MODE high's ten samples at ss_cold (own row octal_irr_mismatch, 18 dB in every sample) run by make
records-octal-mismatch: its record on the logic view, at the corner's MODE-high code 18, read 23.08 to
23.64 dB of image rejection and 17.79 to 20.01 dB of gain (0.68 dB sigma), with no sample under 18 dB
(doc/records/octal_mismatch_summary.csv).

### At code 16 and block figures

| Figure | tt | ss_cold | ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Gain at code 16, in-phase read, rotator transistors (gain_db) | 21.22 dB | 16.58 dB | 24.98 dB | | extracted stage 1 | tone |
| Image rejection at code 16, in-phase read, rotator transistors (irr_db) | 17.43 dB | 17.47 dB | 17.33 dB | 14 dB min | extracted stage 1 | tone |
| Logic view less transistors, gain at code 16 (view_gain_db) | +0.009 dB | +0.058 dB | -0.013 dB | within 0.1 dB (own row) | extracted stage 1 | tone |
| Logic view less transistors, image rejection (view_irr_db) | +0.013 dB | +0.012 dB | +0.007 dB | within 0.1 dB (own row) | extracted stage 1 | tone |
| Supply current (idd_ma) | 0.271 mA | 0.218 mA | 0.338 mA | 0.55 mA max at tt | extracted stage 1 | tone |
| Gain with a resetting SAR, one conversion a clock (gain_db) | 19.79 dB | 15.14 dB | 23.58 dB | 14 dB min (own row) | extracted stage 1 | sar, record |
| Image rejection with a resetting SAR (irr_db) | 16.24 dB | 16.27 dB | 16.16 dB | 14 dB min (own row) | extracted stage 1 | sar, record |
| Input-referred noise, 2.5 to 3.5 MHz (vn_uvrms, estimate) | 22.8 uVrms | 21.6 uVrms | 24.0 uVrms | 60 uVrms max | schematic, extracted stage 1 | noise |
| CMFB phase margin, full current (HALF low) (pm_deg) | 74.8 deg | 72.2 deg | 76.1 deg | 60 deg min | schematic Gm, extracted stage 1 | cmfb |
| Bias start-up (t_start_us) | 0.18 us | 0.11 us | 0.22 us | 2 us max | schematic | startup |
| Phase gap, both stages and both modes (gap_min_ns) | 0.40 ns | 0.58 ns | 0.27 ns | 0.2 to 1.5 ns (own row) | schematic, extracted stage 1, schematic octal stage | gap |
| Phase gap, longest (gap_max_ns) | 0.44 ns | 0.76 ns | 0.31 ns | 1.5 ns max (own row) | schematic, extracted stage 1, schematic octal stage | gap |
| Gm output resistance per side (rout_kohm) | 648 kOhm | 631 kOhm | 641 kOhm | 200 kOhm min (own row) | schematic | gm |
| Coupling loss per clock (loss_pct) | 0.21% | 0.15% | 0.29% | 0.4% max (own row) | schematic | gm |
| Switch overdrive with 50 mV swing, both stages (overdrive_v) | 0.37 V | 0.21 V | 0.55 V | 0.15 V min (own row) | schematic, extracted stage 1 | headroom |
| Gm Vds - Vdsat with 50 mV swing, both stages (gm_margin_mv) | 128 mV | 136 mV | 110 mV | 50 mV min (own row) | schematic, extracted stage 1 | headroom |
| Rotation switch on-resistance (ron_kohm) | 0.30 kOhm | 0.61 kOhm | 0.23 kOhm | 1 kOhm max (own row) | extracted stage 1 | share |
| Octal bank against stage 1's, worst code (cr_spread_pct) | 0.95% | 0.78% | 1.42% | 2% max (own row) | schematic octal stage, extracted stage 1 | octal_blocks |
| Octal merged node against stage 1's node (ch_match_pct) | -0.00% | -0.48% | +0.57% | within 1% (own row) | schematic octal stage, extracted stage 1 | octal_blocks |
| Stage pole magnitude at code 16 on its own Gm cells (pole_mag) | 0.795 | 0.794 | 0.794 | 0.78 min (own row) | extracted stage 1, schematic Gm and bias | pole, cs_stage configuration |

The tone bench's read with the rotator's transistors at ss_cold stopped twice on a time step too small at
the first clock edge (0.84 ns, named at iref), with the step cap and without it, and ran through at
ngspice's default truncation tolerance; no run with the logic view stopped in the clean-clone run.

After enable at ss_cold the common mode settles in 1.55 us at -40 C, in 0.90 us at 85 C (settle bench on
the logic view, 5 us max). The enable and ramp rows hold at tt and ff_hot and at ss_cold up to the 50 us
ramp, the worst being the gates after a 50 us ramp at ss_cold (3.56 us); the ramp bench at ss_cold stops
on a time step too small at 0.38 ms, so the 200 us and 1 ms ramp rows have no figure there
(signoff/pending). The supply current counts the 5 uA reference, which the bench draws from the IP's
supply. The noise figure is an estimate, because ngspice has no periodic noise analysis: .noise of the Gm
cell with its stage as a static load, plus the kT/C charge that each sharing event leaves on a history
node and the equal charge that the arriving bank carries in, referred to the input (measure/noise.py). The
crossed corners in doc/crossings.md were run on the design before the 4/8 mode and were not run again.

### Rotator

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Failures of the Icarus testbench and its reset test (failures) | 0 (0 on the RTL, 0 on the netlist) | 0 max | RTL and synthesised netlist (logic) | rotator |
| Worst setup slack, slow and fast, 5% derate (setup_slack_ns) | 0.769 ns (slow) | 0 min | routed rotator | flow |
| Worst hold slack, slow and fast, 5% derate (hold_slack_ns) | 0.0998 ns (fast) | 0 min | routed rotator | flow |
| Routing, DRC and antenna violations and unrouted nets (violations) | 0 | 0 max | routed rotator | flow |

The testbench and the flow are described in doc/rotator.md and doc/flow.md.

### Long records and datasheet

The response, centre-against-code, linearity and 30-sample mismatch records in doc/records were made on
the design before the 4/8 mode (cs_stage as stage 2 and the four-flop rotator) and have not been made
again, and doc/datasheet.md stands on the sign-off run before the 4/8 mode (signoff/pending). The datasheet
generator now also reads the copies of the rows run outside CI (values_sar.csv, values_octal.csv and
values_offset.csv), and it stops while the offset record is missing.

### Run time

CI's budget is priced, not timed: each whole-filter bench prints the clocks it simulated (clocks, and for
the tone bench clocks_transistor and clocks_logic), and their sum times each circuit's CPU seconds a clock
measured alone at tt must stay at or under 120 CPU-minutes with both modes.

| Bench | Runs in CI | Circuit | Clocks a run | Clocks |
|---|---|---|---|---|
| tone | tt, ss_cold, ff_hot | rotator transistors, MODE low | 65 | 195 |
| tone | tt, ss_cold, ff_hot | rotator logic view, MODE low | 65 | 195 |
| trim | tt, ss_cold, ff_hot | logic view, MODE low | 131 | 393 |
| trim | ten samples at ss_cold | logic view, MODE low | 65 | 650 |
| settle | ss_cold at -40 C and 85 C | logic view, MODE low | 365 | 730 |
| octal_trim | tt | logic view, MODE high | 259 | 259 |

Each circuit's cost was measured alone at tt, one run after another on an idle 8-core machine, by `make
records-clock-cost` (doc/records/run_clock_cost.log): a clock with the rotator's transistors costs 6.52 CPU
s in MODE low, one with its logic view 2.43 CPU s in MODE low and 2.85 in MODE high (each the transient's
CPU time over its clocks, the operating point left out). The priced sum is 195 x 6.522 + 1,968 x 2.425 +
259 x 2.846 = 6,781 CPU s, 113 CPU-minutes, against the budget of 120. MODE high's trimmed rows at ss_cold
and ff_hot (518 clocks, 25 CPU-minutes more) would take it past the budget, so they run by make
records-octal (signoff/pending).

The octal stage, its twelve driver lines and the eight-flop rotator raised the cost of a whole-filter
clock about fourfold, and about half of each clock's device evaluations were the rotator's 740 transistors.
The commit before these changes did not finish CI within its 7200 s (doc/failures.md). The logic view of
the rotator, the tone bench's one-window read, 32-clock MODE-low windows and the shared block runs of a
corner's samples bring CI's whole-filter clocks from 3,119 to 2,422 and most of them to the logic view's
price. The solver tolerances were not loosened: reltol 2e-3 cut the tt replay's CPU by only 5% with the
first cut of the logic view, and a reltol 2e-4 run of the same replay read gain, image rejection and fc within 0.004 dB,
0.003 dB and 0.01% of reltol 1e-3's (the two-window tt replay at code 16, made with measure/trim.py's
replay in /tmp). The offset bench's ten samples, the resetting SAR bench, MODE high at ss_cold and ff_hot
and its ten mismatch samples run as make targets (doc/records/README.md).

The alone costs above were measured on the design before the half-current Gm's repair, which added six
small devices to each of the four Gm cells, and were not measured again.

The clean-clone `.ci/run` of a8fc4b9 (`git clone`, an empty HOME, the 8-core machine otherwise idle),
timed by /usr/bin/time, took 25.8 minutes of wall time and 141 CPU-minutes (8,364 s user, 86 s system).
It ran the tests (290 passed, one listed miss), printed the pending list, signed off cs_stage (SIGNOFF
PASS) and ended the whole filter SIGNOFF OPEN, every failing row being on the pending list (Sign-off). Its
figures are those of the clean-clone run of e8f12f8 (26.4 minutes, 140 CPU-minutes), whose design it
holds with one comment changed. The priced sum of its whole-filter clocks stays 113 CPU-minutes.
That machine was faster than the one of the clocks' alone costs: under the full load of eight cores a
clock cost 1.41 to 1.71 CPU s with the logic view and 3.25 to 5.29 with the transistors, against 2.43 and
6.52 alone on the earlier machine. The clean-clone run of 971a7b9 on that earlier machine took 52.4
minutes and 285 CPU-minutes. At that machine's speed a 2-core machine would need the 285 CPU-minutes to
fall by a sixth to finish within 120 minutes; this was not measured on one.

## Layout

![cs_stage layout](doc/cs_stage_layout.png)

cs_stage_octal, stage 2, is not drawn yet: every whole-filter run simulates its schematic with estimated
wire loads (70 fF on each history node, 40 fF on each bank and on each of its phase lines), and its fixed bank part is cut
so that its bank tracks stage 1's extracted bank within 1.42% at every code and corner (octal_blocks).

cs_stage is drawn in Magic by layout/cs_stage.tcl from the kit's cap_cmim and sg13_lv NMOS generators
(`make layout` writes build/layout/cs_stage.gds). The history array is a 4 x 4 common centroid of 15 um
units in which every row and column holds each node once, mirrored between I and Q. The 16 fixed bank
units are a common centroid across the four banks, and each bank's binary trim units form a group of
their own beside its trim switches, centred within the group, with the small bits nearest the switches.
Dummy units with both plates on VSS ring the history array and close three sides of every trim group. The
fixed bank array has no dummies, and banks 0 and 3 reach the switches on Metal3 tracks twice as long as
banks 1 and 2 (about 6 fF, 1% of a bank), which the shared trim cannot remove. Both are repaired when the
other blocks are drawn. The cell is 113.8 x 227.2 um with 214 MIM instances
(156 units and 58 dummies) and 36 NMOS.

The extraction adds about 66 to 71 fF to VSS on each history node and 19 to 25 fF on each bank node, so
the fixed bank units are 8.83 um rather than the schematic's first 8.89 um and each trim unit is 1.66 um,
whose own capacitance plus its extracted tab makes one 6.06 fF step. The trim bench measures every bit
step from the extracted stage at each corner, and every code step adds capacitance.

signoff/cs_stage.toml runs KLayout's DRC (zero errors), netgen's LVS against spice/cs_stage.spice
(match) and the pole bench (benches/pole.sp). In that bench the extracted stage at code 16 is driven
through the phase driver by its own schematic Gm cells and bias and loaded by the next stage's Gm inputs.
A one-clock kick at the I Gm's input sets the stage ringing, and measure/pole.py fits x[n+1] = p x[n] + c
to the complex differential state before clocks 6 to 36. The row holds |p| at 0.78 or more at every
corner. The deck runs at reltol 1e-4 and trtol 7, because the configuration's tolerances read the pole
0.004 high. The planted Gm fault (tests/faults/gm_nmos_short_length.patch) fails the row at tt and
ff_hot, and the planted layout fault (tests/faults/trim_unit_left_off.patch, one trim unit left off bank
2's bit 4) is caught by LVS.

## Device area

The table gives the drawn device area of each block from its netlist (MOS gate and diffusion, MIM and
rppd), as printed by `python3 doc/device_area.py`. It is device area, not layout area; the drawn cs_stage
is 25,853 um2. The rotator's standard cells are not counted.

| Block, one instance | MOS gate | MOS diffusion | MIM | rppd | Total |
|---|---:|---:|---:|---:|---:|
| bias | 268 | 56 | 2,094 | 1,816 | 4,234 |
| gm_cell | 402 | 192 | 4,066 | 0 | 4,660 |
| cs_stage | 11 | 56 | 5,189 | 0 | 5,256 |
| cs_stage_octal | 55 | 286 | 7,586 | 0 | 7,926 |
| sw_driver | 57 | 295 | 0 | 0 | 352 |
| nif_top, own devices | 0 | 0 | 0 | 0 | 0 |
| whole IP (nif_top) | 1,998 | 1,462 | 31,135 | 1,816 | 36,410 |

| Part of gm_cell | MOS gate | MOS diffusion | MIM | rppd | Total | Share of gm_cell | Four cells |
|---|---:|---:|---:|---:|---:|---:|---:|
| gate bias network (MOS resistors, replicas, their currents) | 67 | 7 | 0 | 0 | 74 | 1.6% | 294 |
| gate load caps | 0 | 0 | 536 | 0 | 536 | 11.5% | 2,145 |
| gate bypass switches | 2 | 11 | 0 | 0 | 13 | 0.3% | 52 |
| gate bias boost | 23 | 15 | 0 | 0 | 38 | 0.8% | 152 |
| cross-coupled pair with its coupling and bias | 4 | 1 | 134 | 0 | 139 | 3.0% | 556 |

The 4/8 mode raised the IP's device area from 34,507 um2 to 36,251 um2 (5%), and the half-current Gm's
replica pair and second CMC diode to 36,410 um2. The octal stage carries
7,926 um2 of its own, most of it the same MIM that stage 2's cs_stage and the four balance caps held
before, and the driver's twelve stage-2 lines and the X-Y gate add 268 um2. The rotator's standard cells
(1,413 um2 of core after the stock flow, doc/flow.md) are not counted. The largest resistors are the bias's
own rppd (the beta multiplier's degeneration and the VCM divider).

## Sign-off

The project is judged by `signoff`, a tool that it needs and does not build: `signoff run` on each
configuration in signoff/ runs every bench at its corners and holds each figure to the specification's
limits, which are locked in signoff/native_if_filter.limits.toml. Only a run whose last line is SIGNOFF
PASS is signed off. signoff/native_if_filter.toml (kind models) holds every row of the whole filter, with
the project's own rows included from signoff/octal.inc (MODE high), signoff/blocks.inc (block budgets) and
signoff/enable.inc (start-up), and simulates the extracted cs_stage. signoff/cs_stage.toml (kind analog)
runs KLayout's DRC, netgen's LVS and Magic's extraction of the drawn stage with one row on it. The
project's rows on the output offset in mismatch (signoff/offset.inc) and on the resetting SAR
(signoff/sar.inc) left CI when the octal stage and the eight-flop ring raised every whole-filter clock
about fourfold; they are run by records/records.toml as `make records-offset` and `make records-sar`, and
their last figures are in doc/records. What is not met or not built yet is listed, each with its reason,
in signoff/pending, which CI prints.

The clean-clone `.ci/run` of 971a7b9 ended with these last lines of the two configurations:

```
SIGNOFF PASS cs_stage: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN native_if_filter (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The whole filter is not signed off: what failed is the four rows on the pending list, the ramp rows that
the ramp bench at ss_cold gives no figure for. Every other row of the 53 was met, and the stretch row
irr_margin_stretch is printed as missed (17.36 to 17.47 dB against 17.5 dB).

Five planted faults are run by signoff on a copy of the project, each a patch in tests/faults/. All five
were caught in the clean-clone run of e8f12f8, with these figures:

| Fault | Slip | Caught by |
|---|---|---|
| startup_enable_polarity | the bias's start-up pull-up takes EN instead of its inverse | row bias_startup (5.50 us at ss_cold) |
| gm_nmos_short_length | the Gm NMOS drawn at 1 um length instead of 3 um, which moves the gm and output resistance that the model takes | row gm_output_resistance (101 kOhm at ff_hot, two of three corners under 200 kOhm), and row stage_pole of the cs_stage configuration (0.742 at ff_hot) |
| trim_unit_left_off | one trim unit of bank 2's bit 4 drawn as a dummy | LVS of the cs_stage configuration |
| rotator_first_flop_nor | the ring's first flop takes NOR(R1..R6, R8) instead of NOR(R1..R7) | row rotator_bench (44,912 failures, 22,492 on the RTL and 22,420 on the netlist in the design run) |
| rotator_mode_enable_only | the mode flop loads MODE only while EN is low, not at the wrap | row rotator_bench (18,618 failures, 9,309 on each in the design run) |

## Use

On a fresh clone, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | builds the rotator and the layout and runs the tone bench at tt, printing its figures |
| `make test` | runs the measurement and model tests, prints signoff/pending, then `signoff run` on every configuration |

They need ngspice, Yosys, Icarus, Magic, KLayout, netgen, the signoff command and the IHP SG13G2 kit in
$PDK_ROOT; Python packages come from requirements.txt into build/venv. `.ci/run` installs the rest and
calls `make test`. Other targets run outside CI:

| Target | What it does |
|---|---|
| `make crossings` | the crossed corners (doc/crossings.md) |
| `make flow` | the rotator through the stock OpenROAD flow into build/flow (doc/flow.md) |
| `make records` | the long records on the model and on transistors (doc/records/README.md) |
| `make records-offset`, `make records-sar` | the offset bench in ten ss_cold samples and the resetting SAR bench, out of CI |
| `make records-octal-mismatch` | MODE high in ten ss_cold samples against octal_irr_mismatch (18 dB) |
| `make records-octal` | MODE high's trimmed rows at tt, ss_cold and ff_hot (records/octal.inc) |
| `make records-clock-cost` | the CPU seconds a whole-filter clock costs for each circuit of CI's runs; run it on an idle machine |
| `make record-values` | copies spec/values.csv of the last whole `signoff run` into doc/records |
| `make datasheet` | writes doc/datasheet.md and its plots from doc/records |
| `make layout-picture`, `make flow-picture` | remake the layout plots |

## Simulation settings

Every simulation runs with `method=gear reltol=1e-3 trtol=20 rshunt=1e9`. The looser tolerances were
chosen after the same tt tone run (an earlier cut of the design) was made three times: with reltol 1e-4
and the default trtol it took 21.7 minutes, and with reltol 1e-3 and trtol 20 it took 7.8 minutes, and the
two agreed within 0.006 dB in gain, 0.009 dB in image and 0.003 dB in image rejection, and within 0.016%
in fc. The 1 nS shunt gives the floating plates of unselected trim units a path to ground, without which
the operating point fails (doc/failures.md). The whole-filter harness sets nodesets on the history nodes,
and the tone decks cap the time step at 2 ns (doc/failures.md). Every whole-filter deck (tone, trim,
octal_trim, settle, sar) and the pole bench run through the replay's path (measure/trim.py, and
measure/deck.py for plain decks): a Newton operating point passed on as nodesets, then the retries without
the step cap and at ngspice's default truncation tolerance where a run stops on a time step too small.
Each run tries the transient without the cap first, because replays in both modes stopped under the cap on
clock edges and ran through without it; the cause of those stalls is not known (doc/failures.md).

The rotator has two views in whole-filter runs. The tone bench reads the filter with the rotator's
transistors (build/rotator.spice, the synthesised netlist in the kit's cells), which give the supply
current and the function rows, and reads it again with the logic view, benches/rotator_logic.inc, which
every other whole-filter run (trim, octal_trim, settle, sar) takes: rtl/rotator.sv runs in Icarus through
ngspice's d_cosim (wrapped by benches/rotator_logic.sv, which delays its lines by 300 ps for the kit flop's
clock-to-output and gives the unknown power-up state one EN edge), its inputs carry the synthesised
netlist's pin loads (44.3 fF on CLK, 10.2 fF on EN, 2.87 fF on MODE), and the kit's buf_2 output drivers
stay transistors. The rotator's bench proves the RTL and the netlist equal over all 256 ring states in both
modes, and the tone bench's rows rotator_view_gain and rotator_view_irr bound the two views' difference in
gain and image rejection at code 16 to 0.1 dB at every corner. The logic view draws none of the rotator's
own supply current (about 29 uA at tt by the ring bench), so no current is read on it. ngspice sets the
truncation tolerance to 1 wherever XSPICE devices are present; measure/trim.py sets it back to the header's
20 (`set xtrtol`), so both views step alike.

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the findings of the plan's reviews and the test or run that covers each |
| doc/failures.md | design failures met, with cause and fix |
| doc/crossings.md | the crossed corners, their figures and the repairs they needed |
| doc/datasheet.md | the datasheet: every figure with its condition, limit, source and run, and the main curves |
| doc/rotator.md | the rotator's Icarus testbench, its checks and its last results |
| doc/flow.md | the rotator's stock OpenROAD flow, its constraints and timing |
| doc/records/README.md | the long records, their commands, figures and failures |
| model/README.md | the model's equations, parameter file and tests |
| tests/ | tests of the measurement code, the trim driver and the model (pytest), and the planted faults |
