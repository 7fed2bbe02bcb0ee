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
