# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Operating point lost on floating capacitor plates

The whole-filter operating point failed through every gmin and source step and fell back to a transient
operating point, which left the history nodes at 0.03 V instead of 0.30 V. The unselected binary units of
every CR bank float behind an open trim switch, and so does every bank plate while EN is low, so the
matrix has nodes joined only through capacitors. A shunt of 1 TOhm was not enough. Every simulation now
carries `rshunt=1e9` (1 nS to ground on every node), which costs about 6e-6 of the history charge per clock
and lets source stepping find the operating point.

## Rotation switch too weak at ss_cold

A 2/0.13 um rotation switch measured 1.40 kOhm at ss_cold (VDD 1.08 V, source at 0.295 V, Vth 0.55 V)
against the 1 kOhm limit. The switches are 4/0.13 um, which gives 0.61 kOhm there.

## Wide single-finger devices carry less current

Merging parallel copies of a device into one instance of the same total width moved the Gm cell's output
common mode from 0.31 V to 1.05 V. In the kit's PSP model a single 20 um PMOS finger carries 36% less
current than four 5 um fingers at the same bias (a 6 um NMOS 10% more than two 3 um fingers). Merged
devices keep their finger width through `ng`, which reproduces the separate copies exactly.

## Gate networks too slow to settle after enable

The Gm gates are biased through 2.7 MOhm of rppd, and their coupling capacitors charged with time
constants near 4 us, close to the 5 us common-mode settling limit. A pulse of about 2 us after enable now
bypasses the gate resistors, and each cell makes its own gate bias from VBN so that the cells do not all
load VBN during the pulse.

## Overlap feedback added coupling loss

Feedback from the output through the Gm devices' gate-drain overlap added about 0.25% per clock of loss at
the driving history node. Small cross-coupled MIM capacitors from each output to the opposite side's
gates cancel it.

## Reference current forced into a cut pin

The settle bench stopped with a time step too small on the IREF node at ss_cold. The bench drove IREF from
an ideal 5 uA source, and while EN is low the bias cuts the pin's path, so the source drove the node
through the 1 nS shunt towards 5 kV. The whole-filter benches now feed IREF from a PMOS mirror on the IP's
supply, which has a real compliance and is counted in the supply current.

## Time step stalled on the reference mirror

With IREF fed from the PMOS mirror, the tone bench at ss_cold stopped at 2.89 us with a time step too
small on the mirror's gate node, whose only capacitance was a few fF of gate against an ideal 5 uA sink.
A 2 pF capacitor from the mirror gate to VDD, as a real reference mirror carries, removed the stall.

## Unsettled start-up read as a crash

The planted start-up fault (the start-up pull-up enabled by EN instead of its inverse) kept the bias off
at ss_cold, and the start-up measurement then printed no figure. signoff counts a run with no figure as an
error, not as a missed row, so the fault was not seen as caught. The start-up and settling measurements
now report a quantity that never holds its band as the whole span of the record after the start, which
is longer than the limit, and the fault reads 5.5 us against 2 us.

## Escape sequences and fatal messages in Icarus

The model's parameter reader trimmed white space by comparing against "\t" and "\r", which this Icarus reads
as the letters t and r, so `rout1` became `out1` and the file was refused as unknown. Icarus also prints
`$fatal` and `$stop` messages on standard output, where they would mix with the figures. The reader now
compares byte codes, and every error is written to standard error before `$fatal` ends the run.

## History nodes coupled through the drawn wiring

The first extraction of the drawn stage coupled the history nodes to each other by 5.9 to 20 fF a pair,
because the four tracks under each history row were 0.25 um apart and the top plates 1.65 um apart. The
tracks are now 4 um apart with grounded lines beside every history trunk and grounded TopMetal1 between the
rows, which leaves 0.85 to 1.93 fF a pair. The wiring to VSS rose from about 25 to about 65 fF a node.

## Trim bits not binary in the drawn stage

With every bit of every bank centred across the whole trim array, each bit net ran long tracks beside its
neighbours, and bank 0 weighed about 4, 7, 11, 16 and 23 units, so code 15 gave more CR than code 16. A
successive-approximation trim needs every code step to add capacitance.

## Generator and wiring slips in the drawn stage

The gate via pad of the MOS generator was under the Metal2 minimum area and is drawn without one. Via pads
sat 0.06 um apart on narrower tracks, so every wire is now as wide as its pads. The substrate tap's active
area had to extend 0.12 um beyond its contact strip, and one rotation switch was left unconnected by a bank
line that started on the wrong row.

## Gate-bias rppd behaves as an RC line

The kit's rppd model carries 90 aF/um2 to the substrate and 25 aF/um at the ends, so the 2.7 MOhm gate
resistor (w RC about 25 at 3 MHz) took 1.16% of the history charge per clock at tt against the 0.4% budget.
No length of a 0.5 um wide line meets the budget, because at 3 MHz its input conductance depends on the
width alone. Each gate is now biased through a 0.3/2 um MOS in weak inversion (2.7 to 6.7 MOhm over the
corners) whose gate comes from a replica carrying tens of nA.

## Gate bias pulled by the simulator shunt

With the resistor split into segments, each internal node carried the 1 nS shunt of `rshunt`, which pulled
the gates by 10 to 30 mV and railed the CMFB (output common mode 0.79 V at tt). A gate MIM with its series
node on the gate did the same through one more shunt. The MOS resistor has no internal node, and the gate
MIMs have their top plate on VSS. The gm bench prints the remaining gate offset (gate_offset_mv, about
8 mV, of which 0.07 mV remains with the shunt removed).

## Gm input capacitance lost with the rppd

About 0.36 pF of the Gm's 0.55 pF input capacitance was the rppd's own substrate capacitance. Without it
stage 1's history capacitance fell and the cell's gm rose from 126 to 158 uS. MIM capacitors from each gate
to VSS restore it (550 fF at tt), which now moves with the cap corner, and the model takes it per corner.

## MOS resistance spread over the corners

The replica currents were first mirrored through 0.15 um devices from diodes with 5 to 6 um fingers, so the
gate resistance spread from 1 to 30 MOhm over the corners. The mirrors are 1 um devices and the replica's
fingers have the resistor's width.

## Gates floating while disabled

With no replica current while EN is low, the MOS resistors are off and the PMOS gates drifted to 0.2 V, so
the cells never started at ss_cold, -40 C (settle read its whole 5.47 us span). The gate bypass switches
are now on while EN is low as well as for 2 us after enable.

## Gm NMOS headroom at ff, 1.08 V, 85 C

The crossed corner ff at 1.08 V and 85 C left 35.7 mV of Vds - Vdsat on the Gm's NMOS at the low end of the
swing, against 50 mV, because VCM follows the supply down while Vdsat is highest. The NMOS is now 14/3 um in
two fingers with a diode twice as wide, and the bias current was cut by a sixth to keep gm. It reads
62.8 mV there, held by the row gm_headroom_low_supply.

## Settle bench stalled at ss_cold, 85 C

With EN rising at 0.2 us the settle run at ss_cold and 85 C stopped with a time step too small on the
reference and clock nodes. The transient's largest step is capped at 2 ns.

## Operating point lost once the stage was drawn

With the extracted stage in both stages, the whole filter's operating point failed through gmin and
source stepping at ss_cold and fell back to a transient search, which the tone measurement refuses. The
same deck converged by `op` alone, and the schematic stage converged, so the search was marginal rather
than the circuit wrong. The whole-filter harness now sets nodesets of 0.29 V on the history nodes and on
VCM, which converged at all three corners. Some mismatch samples still failed, so every replay of the
trim bench first finds a DC operating point, seeded where needed by ngspice's transient search and then
solved again by Newton's method, and passes every node voltage to the transient as a nodeset.

## Time step stalled on the reference mirror

Whole-filter runs stopped with a time step too small on the bench's reference nodes (IREF and the mirror's
diode), in mismatch samples at ss_cold and once at tt, at points that moved with every change of step
control. Extra capacitance on either node, forty Newton iterations a time point and a 2 ns largest step
each cured one case and broke another. With the PMOS mirror and its ideal sink replaced by a current source
whose current falls off within 0.1 V of VDD, the failing runs completed, but the next whole run stalled
on IREF once more, in the settle run at -40 C and in one mismatch sample. A gmin of 1e-11 S instead of
1e-12 S in the whole-filter harness let both run to the end. The bench's supply current no longer includes
the mirror's own 5 uA.

## Bypass pulse missed on a supply ramp

With EN tied high while VDD ramped over 10 us, the delay RC of the gate bypass followed the supply and the
pulse ended near 0.7 V, before the bias was up. The PMOS gates were left 363 to 524 mV below their bias,
where a weak-inversion resistor carries only about 5 nA, and the common mode stayed near a rail for 120 to
150 us. A supply-slope detector (a MIM from VDD into an NMOS diode, mirrored onto the delay node) now holds
the delay capacitor low until the ramp ends. Ramps slower than about 40 us are not detected.

## Short re-enable pulse

The delay capacitor kept its charge through a disable of 3.4 to 10 us, so the next pulse lasted 0.4 to
1.2 us and the gates were still 33 mV off 5 us later. An NMOS driven by the inverted enable now empties it
whenever EN is low.

## PMOS bypass switch too weak at ss_cold

At ss_cold the PMOS gate bypass switches (0.15/0.13 um) sat near threshold, and a drop of 110 mV in stage
1's common mode coupled into stage 2's PMOS gates and left them 30 mV off at the end of the pulse, so stage
2's CMFB railed with its common mode at 0.8 V. The switches are 1/0.13 um.

## CMFB balanced below VCM

With the 1 nS shunt removed, the Gm output common mode sat 12 mV (tt), 7 mV (ss_cold), 20 mV (ff_hot) and
19.5 mV (ff, 1.08 V, 85 C) below VCM, because the balance copy xnx gave the CMC diode about 1.6 times too
little current for what the core's current sources carry, and the shunt's pull on the gates hid the error.
At ff_hot the history common mode then stayed outside the 25 mV settling band. The CMC diode is now drawn
like the core's sources (6/1 um), xnx is sized without the shunt (2.6/3 um), and the tail current is
doubled, which leaves the error within 1 mV at all four conditions. Raising the mirror ratios instead cost
phase margin quickly (64.5 deg at tt), because the 3 um mirrors put poles near 25 MHz.

## Latches held near mid-rail by nodesets

Passing every node voltage of the DC operating point on to the transient as nodesets also passed the
rotator's flip-flops, one of whose internal nodes the DC solution held at 0.66 V. Those samples stalled at
the first clock edges. The rotator's nodes are left out of the nodesets, so the transient's own operating
point settles them into a logic state.

## Trim bank summed from its bits

The record of fc against code put the model's centre 2.5 to 3.4% above the transistors' at code 31 at every
corner, against 0.3 to 0.9% at code 0 and at code 16. The trim bench measured the bank at code 0 and with
each bit alone, and the model added the bits. On the extracted stage the bits do not add. The wiring of a
selected bit couples to the floating units of the unselected bits, and that coupling is lost once both are
selected. At tt an AC run of the trim bench's stage gave 706 fF over code 0 at code 31 against 725 fF from the
sum, 618 fF against 625 fF at code 15, and 74 fF rather than 80 fF for bits 2 and 3 together, while each bit
alone matched within 0.05 fF. A share bench at codes 0 to 31 on the extracted stage showed the same steps.
The trim bench now measures the bank at each of the 32 codes and the model reads it per code (cr_code0 to
cr_code31). Code 16, where every corner trims, is bit 4 alone and did not move.

## Replays stalled in the long mismatch record

In the first 30-sample mismatch record at ss_cold the replays of samples 13, 24 and 27 stopped with a time
step too small on IREF, and so did their retries without the 2 ns step limit. The log then ended with
"incomplete or empty netlist", which the trim driver reported in place of the stall. The driver now names
the stall, and a replay that stalls twice is run a third time with ngspice's default truncation tolerance
(trtol 7 in place of the project's 20), on which all three finished. Sample 28 still fails, because its
operating-point search falls back to a transient search that stalls in the clock buffer. That sample is
outside the ten that CI runs, and it is listed in the record's failures.

## Stock power grid on a small rotator core

The first flow run of the rotator stopped in the power grid (PDN-0185), because the stock grid's pair of
TopMetal1 straps needs a core at least 54 um wide. The die is fixed at 95 x 95 um with a 60 um core.

## Output drivers removed by placement

Timing-driven global placement starts with remove_buffers, which took out the four sg13g2_buf_2 drivers
of S1 to S4 that the transistor netlist keeps. GPL_TIMING_DRIVEN is 0, only the inputs get port buffers,
and the timing script fails if any of drive1 to drive4 is no longer an sg13g2_buf_2.

## Gm transfer curve out of reach of a DC sweep

The Gm cell's inputs are AC-coupled, so a DC sweep never reaches its gates. A long triangle sweep moved
the slope at zero from 128.7 to 141.9 uS at tt, because the gate bias drifts after a large swing. The
gm_transfer bench ramps from the operating point to each end in runs of their own at two rates, and the
record takes the rate to zero, which removes the displacement current.

## Loop counter lost between analyses in ngspice

The first per-code loop of the trim bench's deck kept its counter in a vector, which each `ac` left behind
in the previous plot, so the loop stopped with "no such variable". The counter is now a control variable
(`set`), and the next value is taken before each analysis.

## String array in a conditional in Icarus

A conditional expression that chose between an element of a string array and a formatted string stopped
the model at run time (get_word not implemented for vvp_darray_string). The parameter names are now picked
with an if and an else.

## Output offset read from a static ring

The mismatch replays read a stage 2 differential offset of 16 to 220 mV in the ten ss_cold samples, and a
two-cell bench gave an output offset sigma of 69 mV. Both came from runs that start at a DC operating
point, where the ring does not rotate and each output sees the Gm's output resistance (300 to 470 kOhm)
instead of the ring's DC impedance of about 13 kOhm. The per-cell differential current mismatch at ss_cold
has a sigma of 0.10 to 0.13 uA, which gives about 70 mV on 2 x 335 kOhm and about 1.5 mV on the running
ring. Stage 2's coupling capacitors then hold stage 1's operating-point offset and release it over their
13 us time constant, which is the drift seen in the windows. The offset bench now holds the gate bypass for
1 us while the ring rotates and reads the offset after it: 1.10 to 2.56 mV in the ten samples.

## Longer core devices do not raise the output resistance

At 5 uA and 0.3 V the core NMOS has a gds of 3.67, 2.65, 2.14 and 1.72 uS at lengths of 1, 3, 6 and 12 um,
nearly independent of Vds (gm/gds about 34), and a 28/6 um NMOS gave only 341, 396 and 303 kOhm at tt,
ss_cold and ff_hot. Widening the overlap neutralisation capacitors to 4 um raised rout to 509 kOhm but
made the coupling loss negative (-0.27%), a reverse coupling into the driving stage. A small cross-coupled
NMOS pair, its gates AC-coupled from the opposite output and biased from nbias, now cancels about half of
the output conductance above its coupling corner and has no positive feedback at DC. Its shape sets how
well rout tracks the corners (0.3/3 um gave 531/555/504 kOhm, 1/10 um 513/802/386 kOhm, 0.5/3 um
824/729/857 kOhm), and 0.4/3 um gives 647/631/637 kOhm.

## Gate bypass without drive at 0.8 V

At VDD 0.8 V and -40 C on ss the PMOS bypass switch measured 2.1 GOhm and the NMOS 2.7 MOhm, because pbias
sits near mid-supply there and neither polarity has threshold drive. Each PMOS gate now has an NMOS switch
on SETTLE beside a PMOS switch on SETTLEB whose well is on pbias (no body effect), and the NMOS gate switches
are 2 um wide: 863 kOhm and 107 kOhm at 0.8 V, 6.7 kOhm and 1.46 kOhm at 1.08 V.

## Offset bench lost its operating point

Without a nodeset on VCM the offset bench's operating point failed, and six of the ten ss_cold samples
still fall back to a transient operating point with it. The bench holds the bypass for its first
microsecond and fails unless every history node ends within 25 mV of VCM and the offset has stopped
drifting (0.23 mV/us at most between the halves of its window).

## Drift read as a tone

The whole-filter read removed a constant from each output, so the drift of the outputs leaked into the
-3 MHz bin, and a mismatch sample's figure moved by up to 1.5 dB with its window (sample 8 read 15.43 dB
against 16.94 dB with the drift fitted). Every read now fits an offset and a linear drift jointly with the
tones of its window.

## Static offset released inside the windows

Even with the drift fitted, the mismatch replays carried up to 265 mV of offset drifting by up to
28 mV/us, because they start from a DC operating point with the ring still (see the static ring above).
The whole-filter decks now hold the history nodes at 0.29 V while the operating point is found and let
them go at the start. The first two ss_cold samples then carried 1 to 9 mV of offset in the window.

## Stage pole read high on loose tolerances

At reltol 1e-3 and trtol 20 the pole bench read the decay 0.0036 high. The deck sets reltol 1e-4 and
trtol 7, and a ten times tighter setting gives the same value.

## Mismatch operating point lost on the reference

Samples 5 and 8 of the in-phase replay failed even the transient operating-point search on IREF. The
sample's search now starts from the node voltages of the same deck solved on the nominal sections, and
must still converge by Newton's method.

## Bypass pulse of each cell on a slow supply ramp

Each Gm cell ended its gate bypass on an RC delay of its own and a supply-slope detector. With EN tied to
VDD, a 50 us ramp ended the pulse before the bias was up and left the history common modes near the rails.
The ramp bench run on a copy of the design with the per-cell bypass gave, for the 50 us ramp, t_cm and
t_gate of 302.5 us at ss_cold (never inside the 300 us record), 195.9 and 205.6 us at tt and 128.5 and
134.7 us at ff_hot, and for the 200 us ramp 300.9 and 306.9 us at ss_cold. One settle generator in the
bias now drives all four cells.

## Settle timed from the bias alone

A generator that held the bypass until the bias current reached about 80% of its running value and for a
fixed 2 us after it failed every ramp from 10 us to 1 ms. The bias is ready at a VDD of 0.55 to 0.7 V, and
the gate bias MOS resistors, in weak inversion, slew at about UT/R (5 nA) onto about 2.5 pF, so the gates
lag the rest of the ramp (80 to 90 mV behind pbias on a 200 us ramp at tt, with stage 1's common mode at
+0.83 V). Holding the delay in reset while VDD rose passed every row, but only because the bypass then
stayed on for 35 to 220 us after the ramp ended, which is the detector's tail of about n UT over its
slope threshold, and the filter passes no signal while bypassed. The generator now holds the bypass only
for fast slopes, with a small weak-inversion detector whose tail is 1 to 2 us, and for slow slopes raises
BOOST, which lowers every gate bias resistor by 15 (NMOS) and 28 (PMOS) times while the filter keeps
working. The rows count the gates as unsettled while the bypass is on.

## Boost current fed into the replicas

Raising the replica currents 30 times to lower the gate bias resistors returned that current into nbias
and pbias, which moved by +88 and -42 mV at tt, and gm rose from 126 to 235 uS. A wide device on the same
gate voltage, switched in parallel with each resistor by its gate, replaced it.

## One diode for both slope thresholds

A single narrow diode sensing both thresholds was in strong inversion at the fast one and decayed as
1/t^2, so the bypass let go 8.4 us (tt) and 14.6 us (ss_cold) after VDD reached 95% on the 10 us ramp.
The fast threshold has its own small capacitor and a diode that stays in weak inversion.

## Leakage held the settle outputs at 85 C

At ff_hot the delay's reset devices and the slope mirror leaked 19 to 69 nA against about 86 nA of
charging current, and a wide slope diode's mirror leaked more than its reference, so SETTLE or BOOST
stayed high. The resets and the slow diode are long and narrow (0.15/4 um, 0.15/80 um).

## Comparator replicas too narrow

Comparator replicas at a quarter of the beta multiplier's width put the ready threshold at 98% of the
running current, through the narrow-width threshold shift, and SETTLE stayed high. The replicas have the
multiplier's own geometry.

## BOOST released too fast

BOOST falling in a few ns kicked nbias in every cell by 6.7 mV through the boost devices' gates, and the
gates took 183 us to settle again. Long pull-offs (0.15/8 um) and a weak last stage slow the edge.

## Time step stalled at the detector's edges

About one ramp record in twelve stopped on a time step too small at the reference mirror when a detector
output switched. The enable chain runs at reltol 1e-4, and two 5 um MIM capacitors on the detector's
inner nodes slow their edges; none of the runs since has stalled. The cause was not found, so this is a
workaround.

## Ramp bench stalled at a crossed corner

In the crossed corners the ramp bench at ss_bcs_cold stopped on a time step too small at the reference
mirror 338 us into its 200 us ramp, after the reltol and edge-capacitor workaround above. The run was not
repeated, and doc/crossings.md lists that crossing without a figure.

## Operating point of the whole filter lost at ss_cold

With the settle generator in the bias, the tone bench's operating point at ss_cold fell back to a
transient search, which its measurement refuses, while the trim replay found it only on its second,
seeded search. Nodesets for the generator's logic nodes and the Gm cells' boost switches at their running
levels let Newton's method find it directly. With the same nodesets the sar deck's operating point at
ss_cold fell back instead, and without them it converged, while raising ngspice's iteration limits
(itl1, itl6 to 1000) or moving gmin by ten either way did not help. The nodesets therefore stand only in the
tone decks (benches/running_nodesets.inc). The whole filter's operating point at ss_cold stays fragile, and
a deck that falls back gives no figure and fails its row rather than passing.

## Tone deck stalled at IREF on the larger circuit

With the octal stage, its twelve driver lines and the eight-flop ring in the whole filter, the tone deck at
tt ran bare (its own operating point, the 2 ns step cap) stopped on a time step too small at node iref at
1.81 us, after 18 CPU minutes. The deck had no retry, since signoff ran it as it stood. The tone bench now
runs the same deck through the trim bench's replay path (measure/trim.py with --code 16): a Newton
operating point passed on as nodesets, then the retries without the step cap and at ngspice's default
truncation tolerance. The cause at iref was not found.

## 4/8 windows read through the slow pole

The MODE-high cascade's dominant pole is 0.93 lossless, so 32 clocks after the start or after the tone
switch still hold 9% of the step. On the ideal cascade the tone bench's 0.5 us windows read the gain
0.34 dB and the image rejection 0.44 dB low. MODE high takes its first window at 1.0 us and discards 1.0
us after the switch, which brings both under 0.07 dB (tests/test_tone_octal.py), at 259 clocks a run
instead of 195.

## Eight runs from one trim command

`signoff sim signoff/native_if_filter.toml trim --corner tt` started the tt run and seven mismatch
samples at once, because the trim bench carries the mismatch row, and overran the two-run share of the
machine. Design runs of the trim bench pass `--samples 0`.

## Vectors lost between analyses

In ngspice the vectors of one `ac` analysis are gone after the next, so the first octal characterisation
deck stopped on "ch_x2 equals what?". Its figures are kept as `set` strings, as benches/trim_blocks.sp
does, and its control-language names are built with `set tag = {$&n}_{$line}`, since `$&n_$&k` does not
parse.

## Series pull-ups of the three-line wait

The first three-line wait of the stage-2 driver had three 0.3/0.17 um PMOS in series and gave a gap of
0.71 ns at tt and 1.20 ns at ss_cold, against 0.41 ns on stage 1, because a series stack is slower than its
summed length suggests. The pull-ups are now 0.55/0.13 um, and the gaps are 0.42 to 0.43 ns at tt.

## SAR reset timed at the sampling instant

The model's first SAR reset cleared the output at the sampling instant with the bank still on the node,
which cost 1.17 dB of gain in MODE low against 1.42 dB on the transistor SAR bench. The capacitor now
leaves at the rising edge with the bank and returns discharged after the share, as the harness times it,
which gives 1.38 dB.

## 4/8 fit tied to one centre

The first 4/4 times 4/8 fit tied both stages to one centre and read 0.8% off at codes 0 and 31, because
the two stage types' centres move apart as CR changes. The fit now ties stage 1's CR/CH to the 4/8 stage's
at their ratio at 3 MHz, since both take the same bank, and scales each pole by a free loss factor, which
keeps it within 0.10% of the true lossy pole at codes 0, 16 and 31. A flat response with the poles shrunk
to nothing was accepted once, and the fit now refuses a 4/8 pole under 0.5.

## MODE high stopped at clock edges

MODE high's replay at tt stopped on a time step too small at 0.48 us, exactly on a CLK rising edge, under
the 2 ns step cap. With 1 pF on IREF, with an ideal 5 uA source there, or with the default gmin it stopped
at the same instant after the same 1,522 time points, so the node that ngspice names (iref) is not the
cause. At reltol 1e-4 it stopped at the second edge, and a clock made smooth by a tanh before its kit
buffer stopped at 62 ns in the buffer. Without the step cap the same deck ran through 0.7 us at 5.2 Newton
iterations a point. Later MODE-low replays stalled under the cap as well (the trim replay at tt, a sar run
at ss_cold, three of the first mismatch samples), so every replay and deck run now tries the run without
the cap first and the capped run second. The cause of the stall is not known. The settle and sar decks, which signoff ran bare, now run through the replay's
operating point and retries (measure/deck.py), since the sar run at ss_cold stalled as well.

## Gate switch of the half-current Gm in weak inversion

The first half-current Gm parked the gates of the second halves of its bias sink and CMFB balance device
through an NMOS pass gate from VBN. At ss_cold the pass gate's Vgs (1.08 V less VBN) sits under Vth, so the
gate node was held only in weak inversion, and the simulator's 1 nS shunt pulled it below VBN in every
operating point, which lowered the MODE-low current as well. The second halves now keep their gates on VBN
and have their sources switched by wide NMOS with the full supply on their gates.

## Pole bench lost its operating point at ss_cold

With the octal stage's driver lines and the split Gm, the pole bench's transient found no operating point
at ss_cold (gmin and source stepping failed and the transient search left the stage dead), while an `op`
of the same deck converged through source stepping. Old copies of the driver and of the Gm cell did not
bring it back. The bench now runs through measure/deck.py, whose `op` result starts the transient as
nodesets, and reads 0.794 at ss_cold.

## Ramp bench stalled at ss_cold

In the clean-clone run of db083da the ramp bench at ss_cold stopped with a time step too small at the
bench's reference mirror (xcase.refd) at 1.11 ms, in the 1 ms ramp's record, so its four rows gave no
figure there. The enable chain runs both ramps in one deck from its own control loop, which the replay's
retries do not reach. The rows stand in signoff/pending until the chain gets a retry path.

## Trim bench without the octal stage

The trim bench's cell list lost cs_stage_octal when two edits of the configuration crossed, so in the
clean-clone run every trim run stopped at its first octal block deck with "unknown subckt". The list holds
the octal stage again, and the trim bench's corners and first samples were run in the working tree.

## CI past its time limit

The CI run of the first commit with the 4/8 mode did not finish within CI's 7200 s. In the clean-clone run
of db083da on this machine the whole-filter runs had cost 8 to 9 CPU seconds a clock under load (the tone
bench at tt, two windows, 195 clocks, took 1,750 s), and the tone bench at ss_cold stopped twice on a
time step too small before its third attempt finished: 5,278 s of wall time for one corner. About half of
each clock's device evaluations were the rotator's 740 transistors (16 flops clocked every cycle), and the
op of the transistor rotator alone took minutes. The cause was the cost of the clock, not a single run.

Fix: every whole-filter run but the tone bench's first read runs the rotator's logic view
(benches/rotator_logic.inc): the RTL in Icarus through ngspice's d_cosim, with the kit's buf_2 output
drivers and the netlist's pin loads kept. In the working-tree runs of the tone, trim, settle and
octal_trim benches side by side (nine to ten runs on eight cores) a logic-view clock cost 3.0 to 4.4 CPU s
and a transistor one 8.4 to 11.7; the trim replay at ss_cold and the settle runs finished without a stall,
and a capped tt replay that had stalled at 1.656 us with the transistors ran to its end with the view. The
tone bench reads the filter with both views at every corner and its rows rotator_view_gain and
rotator_view_irr bound the difference (+0.057 dB of gain at ss_cold at most in that run); it reads with the
in-phase drive in one window. MODE low's windows hold 32 clocks instead of 64, and a corner's mismatch
samples share its nominal block runs instead of each making them again.

## Logic view two nanoseconds late

The first logic view read the gain at tt 0.237 dB below the transistors (image rejection within 0.03 dB).
Its lines switched 2.4 ns after the clock edge against the transistors' 0.41 ns: ngspice's adc_bridge and
d_cosim each add 1 ns of their own by default. Both are cut to 1 ps, so the wrapper's 300 ps and the
bridge and buffer edges give 0.42 ns at tt.

## Logic view behind rejected steps

With the bridges' delays cut to 1 ps and the 300 ps in the RTL wrapper, the settle and trim runs printed
"time reversal ... in Icarus Shim VPI" every few clocks (251 times in the settle run at 85 C): ngspice
rejected analog steps that the logic had already run past, and Icarus cannot step back. The run went on,
so a timing slip of up to 25 ps went unseen. The 300 ps now sits in d_cosim's output delay, with the
RTL and the input bridge undelayed; a settle run at ss and 85 C to 0.6 us then printed none, against 25 to
28 with the delay in the input bridge. A run that prints a time reversal is now void and is retried as a
stalled one is.


## Stage 2's common-mode loop without gain in MODE high at ss_cold

With HALF high, as stage 2 runs in MODE high, the Gm cell's common-mode loop had no gain at ss_cold. The
first run of the cmfb_octal bench (the half-current cell loaded by the 4/8 stage, `signoff sim
signoff/native_if_filter.toml cmfb_octal --corner ss_cold,tt,ff_hot`) read a DC loop gain of -58.2 dB and
no unity-gain crossing at ss_cold, with the output common mode at 0.2956 V against VCM 0.2770 V, the
CMC node at 0.944 V and the core's common-mode sources at 3 pA; tt and ff_hot gave 61.8 and 63.4 deg.
The cmfb bench and its row held HALF low only, and the MODE-high records read gain and image rejection,
which do not look at the loop.

Cause: the simulator's 1 nS shunt draws 0.65 nA from each PMOS gate, through a gate-bias MOS resistor
whose replica current halved with HALF, so the gate sat 14.4 mV under pbias (8 mV at full current). At
ss_cold the PMOS is in weak inversion, and its current rose 66% (0.77 to 1.29 uA, against 1.27 uA in the
NMOS), more than the common-mode sources carry, so the CMFB cut them off and still could not bring the
output down. With the shunt removed the same cell regulates (sources at 0.72 uA, output within 0.4 mV of
VCM). The leakage that the review of the gate-bias change found on a gate is 26 pA at most, so the shunt
is the larger pull.

Fix: at half current a second pair of replica currents keeps the gate resistors at their full-current
value, which halves the pull (0.46 uA left in the sources at ss_cold); that alone gave 63.0, 64.4 and
65.1 deg, since the 4/8 stage's X nodes load the core less than cs_stage does and the loop's crossing
moved to 7.3 to 8.5 MHz. The CMC node now feeds the core's sources 2:1 at half current through a second
diode, with the balance copy whole, which halves the loop gain: 79.2, 81.9 and 83.8 deg at ss_cold, tt
and ff_hot, and the full-current cell keeps 72.2 to 76.1 deg (with the switches as drawn now; see below). Halving the CMFB's tail current at half
current instead gave 69.7 deg at tt and lost the open side's operating point at ss_cold (its output
common mode at 1.06 V). Stage 2's history common mode in MODE high at ss_cold fell from 0.2956 to 0.2818 V,
and the rotation switch's overdrive there rose from 0.1485 to 0.1635 V (row octal_switch_overdrive).

The same change costs MODE high headroom at one crossed corner. MODE high's block rows are not in make
crossings. A single run added signoff/octal.inc to corners/crossings.toml and ran the cmfb_octal and
headroom_octal benches at the seven crossed corners. The half-current loop kept 78.5 to 84.1 deg at
every one. At ff, 1.08 V, 85 C stage 2's Gm NMOS kept 42.1 mV of Vds - Vdsat at the bench's 91 mV swing,
against the 50 mV that octal_gm_headroom asks at the project's corners. The design before the change
kept 49.9 mV there: its common mode sat 3.7 mV above VCM on the shunt's pull, and it now sits 3.6 mV
below (signoff/pending, octal_crossings).

## Octal fit's failure cases hung on rounding

On a new machine two failure cases of the octal fit's tests failed, with the same code and the same NumPy
versions (2.2.6 to 2.4.6) that had passed before.
- Flat gains: the fit shrank its poles to a scale of -0.0000 and reported an unstable 4/4 pole instead of
  no passband. The sign of the scale there is rounding.
- A reversed response: it had not converged before, and now converged on a poor fit (rms residual 0.023)
  with a centre of 3.12 MHz.

Fix: the fit tests the dominant pole's magnitude before the poles' stability. It also fails any fit whose
rms residual passes 0.01. The MODE-high replays at tt, ss_cold and ff_hot leave 0.003.

## Whole filter's operating point lost on the half-current switches

The first cut of the half-current repair switched the sources of the replicas' second pair and of the
second CMC diode. At full current, which is every MODE-low run, those three nodes then floated behind
open switches. In the clean-clone run of 647070b the tone bench's operating point at ss_cold, with the
rotator's transistors, failed gmin and source stepping and then the transient operating point (8 minutes,
"timestep too small" at iref). The design before the repair had needed the transient operating point
there as well (67 s in a rerun of the same deck). The switches now sit at the drains, so an open one
leaves its node on VDD or VSS through a conducting channel. The same deck's operating point then
converged by gmin stepping in 39 s.

The second diode's gate stays on CMC and adds its channel's capacitance there at full current, so the
full-current loop keeps 72.2, 74.8 and 76.1 deg at ss_cold, tt and ff_hot, against 74.6 to 78.1 deg with
the floating source. A diode whose own gate sits on its switched drain kept 75.4 to 78.7 deg, but its
deck's operating point again needed the transient operating point (80 s), so it was not kept.
