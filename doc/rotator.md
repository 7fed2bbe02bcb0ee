# Rotator

The rotator (rtl/rotator.sv) makes the phase lines of both stages and the SAR's sample line from CLK. It
contains a self-correcting one-hot ring of eight flops R1..R8, a two-flop synchroniser of EN's release and
a mode flop M. Yosys maps it onto sg13g2_stdcell with synth/rotator.ys, and synth/rotator_spice.py writes
the netlist as build/rotator.spice, which every whole-filter testbench simulates at transistor level.
Every output leaves through its own sg13g2_buf_2.

## Ports

| Port | Direction | MODE low (M = 0) | MODE high (M = 1) |
|---|---|---|---|
| CLK | input | 64 MHz clock, rising edge active | same |
| EN | input | low sets the ring to R1 at once, and its release is taken at CLK | same |
| MODE | input | static, taken by M while the ring is held in reset and at every wrap from R8 to R1 | same |
| S1..S4 | output | stage 1 phases, Si = Ri or R(i+4) | same |
| T1, T3, T5, T7 | output | S1, S2, S3, S4 | R1, R3, R5, R7 |
| T2, T4, T6, T8 | output | low | R2, R4, R6, R8 |
| T1O, T3O, T5O, T7O | output | low | R1, R3, R5, R7 |
| MERGE | output | high | low |
| SAMPLE | output | high at every clock | high in R4 and R8 |

The subcircuit's ports are CLK EN MODE S1 S2 S3 S4 T1 T2 T3 T4 T5 T6 T7 T8 T1O T3O T5O T7O MERGE SAMPLE VDD
VSS. synth/rotator_spice.py takes this order from the RTL's module header, because the slang front end of
Yosys numbers the ports in an order of its own (MODE after S4). It stops with an error if the header cannot
be read or names other ports than the netlist. Node and instance names are kept unique without regard to
case, because SPICE ignores it and would otherwise join a wire such as mode to the port MODE.

## Operation

R1 takes NOR(R1..R7) and every other ring flop takes its predecessor. A 1 entering R1 keeps the next seven
entries at 0, and seven zeros in R1..R7 let the next entry be a 1, so any state is one-hot after at most
eight clocks and then steps R1, R2 to R8 and back to R1.

EN low clears the synchroniser, whose second flop (run) sets the ring to R1 at once. After EN rises, R1 is
held for the two clocks of the synchroniser, and the ring then steps at every rising edge.

M has no reset. It takes MODE at every rising edge while run is low, which covers EN low and the two
synchroniser clocks, and at the edge from R8 to R1 while the ring runs. A state left by power-up or by a
DC operating point is therefore replaced at the first wrap, within 16 clocks of any ring state. A change of
MODE with EN high takes effect at the next wrap, in the gap before phase 1, whose break-before-make in the
switch driver waits on both possible predecessors (T7 of MODE low and T8 of MODE high). MODE is not
synchronised, so a change that meets a wrap edge within the flop's setup and hold window can leave M
metastable for part of that clock.

### Glitch-free lines

At the wrap edge M can change while R8 falls and R1 rises. A gate that combines M with R8 or R1 could
then pulse for the difference between the flops' clock-to-output delays (T8 = M and R8, for example, when
M rises before R8 falls), and the switch driver would turn the pulse into a short phase. The lines that
combine the two are therefore computed from the next ring state and the next mode and registered, so each
changes at most once per edge.

| Lines | Source | Reset |
|---|---|---|
| T1, T7, T8 | own flop | with the ring, to 1, 0 and 0 |
| T1O, SAMPLE | own flop | none, since their value in reset is the mode's |
| S1..S4 | OR of two ring flops | through the ring |
| T2..T6, T3O, T5O, T7O | AND or multiplexer of M and ring flops | through the ring |
| MERGE | inverse of M | none |

Every decoded line sees one deciding input change at a time. Its ring inputs are low on both sides of the
wrap, M is steady at every other edge, and with M steady no line depends on two neighbouring ring flops,
which are the only ones to change together. Registering the eight decoded lines that depend on M as well would cost eight more
flops, each simulated at transistor level in every whole-filter run, for no gain.

After EN falls, T1O, MERGE and SAMPLE keep their last values until the next rising edge, which loads M and
the two flops. Every other line shows phase 1 at once. The switch driver holds every phase low while EN is
low.

### Cells

| Cell | Count | Use |
|---|---|---|
| sg13g2_dfrbpq_1 | 16 | synchroniser (2), ring (8), mode (1), registered lines (5) |
| sg13g2_buf_2 | 18 | output drivers |
| sg13g2_and2_1, sg13g2_a21o_1, sg13g2_a21oi_1, sg13g2_mux2_1 | 14 | line decode and next-state logic |
| sg13g2_or2_1, sg13g2_nand2b_1, sg13g2_nor4_1 | 6 | stage 1 lines and ring feedback |
| sg13g2_inv_1 | 6 | outputs of R1 and T1, whose flops hold the complement so that the reset sets them, M, MODE and next-state logic |
| sg13g2_tiehi | 1 | constant input of the synchroniser and the unused resets |

The netlist holds 61 cells and 740 MOS devices, against 13 cells and 222 devices of the earlier four-phase
rotator.

## Testbench

The logic is checked in Icarus by one self-checking testbench, tb/rotator_tb.sv, which runs on the RTL
and on the netlist that synth/rotator.ys makes from it, simulated with the kit's Verilog models of the
standard cells (sg13g2_stdcell.v and sg13g2_udp.v). The expected lines come from a reference model,
tb/rotator_reference.sv, written from the ports table and the operation above: a phase counter that EN low
sets to 1, held for two clocks after EN rises, and a mode taken in reset and at the step from phase 8 to
phase 1.

CLK runs at 64 MHz (15.625 ns period) under a timescale of 1 ns / 100 fs, which covers the kit models'
1 ns unit. Outputs are sampled at the falling clock edge. The kit models carry zero delays and Icarus
runs no timing checks, so the netlist run is a zero-delay logic check of the mapped cells, and neither
glitches nor metastability are simulated. An EN edge placed 50 ps before a rising clock edge is taken at
that edge, and one placed 50 ps after it at the next.

| Check | Stimulus | Passes when |
|---|---|---|
| Unknown start | EN, MODE and every flop left unknown until 1 ns | S1..S4 are all X at 1 ns, so that a missing reset can show |
| Reset | EN falls at 1 ns with MODE high, and no reset clock is allowed | every line but T1O, MERGE and SAMPLE shows phase 1 before the first rising edge (at 4.9 ns), and every line equals the reference at each of the next 8 clocks, with no X or Z |
| EN low | EN low for 4 clocks after every release, falling at a fixed or random point of the cycle, MODE toggled at every clock | phase 1 at every clock, and MERGE, T1O and SAMPLE follow the MODE of the last edge |
| Release | EN rises 50 ps before and after a rising edge, a quarter period before and after one, and at 16 random offsets, in alternating modes | every line equals the reference at each of the 20 clocks that follow |
| Mode change | MODE toggled in each of the phases 1 to 8, both ways, with EN high | every line equals the reference at each of the 12 clocks that follow |
| Ring states | each of the 256 ring states forced with EN high, in both modes | the ring is one-hot by the 8th clock, then steps by one flop a clock, and every line equals the reference up to the 24th clock |
| Mode flop unknown | as the ring states, with M forced unknown as well | the ring as above, S1..S4 equal the reference from one-hot on, and every line from the first wrap on |
| Mode at the wrap | every clock of the run | MERGE changes only where the ring shows R1 |

The random offsets come from `$random` with seed 1. A state is forced on the ring flops' outputs and on
M's output, which the defines RING and MODE_FLOP name (`dut.ring` and `dut.mode_state` in the RTL and in
the netlist). In the RTL the variables are forced and released before a rising edge, and they keep the value
until that edge. The kit flops keep their state inside a primitive, so in the netlist (define NETLIST) the
nets stay forced across one rising edge and the flops take the next state from the forced values. The
reference is set to the ring's phase at the first clock that reads one-hot, and with M forced unknown its
mode is unknown until its own wrap.

Every failed check is counted and printed on a line that starts with `FAIL`, followed by the time, the
part of the bench and the lines (S4..S1, T8..T1, T7O..T1O, MERGE, SAMPLE). The log ends with exactly one
line `failures = N`. A run that is still going after 40,000 clocks stops with `$fatal` and prints no
failures line. A run makes 46,899 checks in 26,498 clocks.

## Command bench

measure/rotator.py is the command of the rotator bench. It works in $SIGNOFF_DIR, synthesises the RTL
through links to rtl/rotator.sv and the kit's typical Liberty file, as synth/rotator.mk does, then
compiles and runs the testbench on the RTL and on the netlist. A planted fault therefore reaches the
netlist as well.

| Figure | Meaning |
|---|---|
| failures | sum of the two runs' failures, held by the row rotator_bench (at most 0) |
| rtl_failures | failures on the RTL |
| netlist_failures | failures on the synthesised netlist with the kit's cell models |

A missing tool, kit file or source, a compile or synthesis error, a crash, the cycle bound and a missing,
repeated or unparsed failures line each end the command with a message on stderr, a non-zero status and
no figure. The work folder holds synth/ (Yosys), rtl.log, netlist.log and the compile logs.

The bench is run with

```
signoff sim signoff/native_if_filter.toml rotator --out build/sim_rotator
```

or by hand, on another copy of the RTL, with `SIGNOFF_DIR=FOLDER python3 measure/rotator.py [RTL]`.
tests/test_rotator.py tests the parsing and the error paths. It also runs the bench on the RTL, on two
copies whose ring reset is removed or made synchronous (the reset check must fail on both RTL and
netlist) and on a copy with each planted fault, and it checks the subcircuit's port order after a fresh
synthesis and the errors of synth/rotator_spice.py on a garbled header or other ports.

## Planted faults

| Patch | Fault |
|---|---|
| tests/faults/rotator_first_flop_nor.patch | R1 takes NOR(R1..R6, R8) in place of NOR(R1..R7), so R1 rises a clock early, together with R8 |
| tests/faults/rotator_mode_enable_only.patch | M takes MODE only while run is low and no longer at the wrap, so with EN held high the mode is never taken and a change never lands |

Both faults are listed for the row rotator_bench.

## Results

The last run of `signoff sim signoff/native_if_filter.toml rotator --out build/sim_rotator` took 3.9 s of
wall time and met the row. The faults' figures come from `python3 measure/rotator.py` in copies of the
project with each patch applied.

| RTL | Checks, RTL and netlist | rtl_failures | netlist_failures | failures | Row rotator_bench |
|---|---|---|---|---|---|
| rtl/rotator.sv | 46,899 and 46,899 | 0 | 0 | 0 | met |
| with rotator_first_flop_nor.patch | 46,891 and 46,839 | 22,492 | 22,420 | 44,912 | missed |
| with rotator_mode_enable_only.patch | 46,899 and 46,899 | 9,309 | 9,309 | 18,618 | missed |
