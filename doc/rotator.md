# Rotator bench

The rotator's logic is checked in Icarus by one self-checking testbench, tb/rotator_tb.sv, which runs
on the RTL and on the netlist that Yosys makes from it with synth/rotator.ys. The netlist is simulated
with the kit's Verilog models of the standard cells (sg13g2_stdcell.v and sg13g2_udp.v). The expected
outputs after a reset come from a reference model in tb/rotator_reference.sv, which is written from the
rotator's behaviour: EN low selects S1 at once, S1 is held for the two clocks of the synchroniser after
EN rises, and every later rising edge passes the high output on to the next one.

## Testbench

CLK runs at 64 MHz (15.625 ns period) under a timescale of 1 ns / 100 fs, which covers the kit models'
1 ns unit. Outputs are sampled at the falling clock edge. The kit models carry zero delays and Icarus
runs no timing checks, so the netlist run is a zero-delay logic check of the mapped cells. Metastability
is not simulated. An EN edge placed 50 ps before a rising clock edge is taken at that edge, and one
placed 50 ps after it at the next.

| Check | Stimulus | Passes when |
|---|---|---|
| Unknown start | EN and every flop left unknown until 1 ns | S1..S4 are all X at 1 ns, so that a missing reset can show |
| Reset | EN falls at 1 ns, and no reset clock is allowed | S4..S1 read 0001 before the first rising edge (at 4.9 ns) and at each of the next 8 clocks, with no X or Z |
| EN low | EN low for 4 clocks after every release, falling at a fixed or random point of the cycle | S4..S1 read 0001 at every clock |
| Release | EN rises 50 ps before and after a rising edge, a quarter period before and after one, and at 16 random offsets | S4..S1 equal the reference model at each of the 12 clocks that follow |
| Ring states | each of the 16 ring states forced with EN high | the forced state shows at S4..S1, the outputs are one-hot by the 4th clock, and every later clock moves the high output from S1 to S2, S3, S4 and back to S1 |

The random offsets come from `$random` with seed 1. A state is forced on the ring flops' outputs, which
the define RING names (`dut.state` in the RTL and in the netlist). In the RTL the variable is forced and
released before a rising edge, and it keeps the value until that edge. The kit flops keep their state
inside a primitive, so in the netlist (define NETLIST) the nets stay forced across one rising edge and the
flops take the next state from the forced values.

Every failed check is counted and printed on a line that starts with `FAIL`, followed by the time, the
part of the bench and the outputs. The log ends with exactly one line `failures = N`. A run that is
still going after 2000 clocks stops with `$fatal` and prints no failures line.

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
signoff sim signoff/native_if_filter.toml rotator --corner tt --out build/sim_rotator
```

or by hand, on another copy of the RTL, with `SIGNOFF_DIR=FOLDER python3 measure/rotator.py [RTL]`.
tests/test_rotator.py tests the parsing and the error paths. It also runs the bench on the RTL, on two
copies whose ring reset is removed or made synchronous (the reset check must fail on both RTL and
netlist), and on a copy with the planted fault.

## Planted fault

tests/faults/rotator_first_flop_nor.patch makes the ring's first flop take NOR(S1, S2, S4) in place of
NOR(S1, S2, S3). S1 then rises a clock early, together with S4. The fault is listed for the row
rotator_bench.

## Results

The last run of `signoff sim signoff/native_if_filter.toml rotator --corner tt --out build/sim_rotator`
took 1.6 s of wall time and met the row. The fault's figures are from the same command in a copy of the
project with the patch applied. In the release run (`signoff run --release` of
signoff/native_if_filter.toml on a clean clone) signoff applied the patch itself and reported the fault
caught by rotator_bench with 542 failures.

| RTL | Checks on each run | rtl_failures | netlist_failures | failures | Row rotator_bench |
|---|---|---|---|---|---|
| rtl/rotator.sv | 577 | 0 | 0 | 0 | met |
| with rotator_first_flop_nor.patch | 577 | 271 | 271 | 542 | missed |
