# native_if_filter

native_if_filter is the quadrature channel filter of a 2.4 GHz low-IF receiver on IHP SG13G2. It is a
two-stage complex band-pass filter built from passive charge-sharing stages clocked at 64 MHz. It passes
+3 MHz and rejects the image at -3 MHz, and its centre can be trimmed in production through a 5-bit code.
Each stage holds its signal on four history capacitors that form a ring (I+, Q+, I-, Q-). Four grounded
rotating capacitor banks step one node along the ring every clock, so every history capacitor shares
charge once per clock with a bank that held its neighbour's voltage one clock earlier. The pole of a stage
is then a + j(1 - a), with a = CH/(CH + CR), centred at (fs/2pi) arctan(CR/CH).

```
 INIP/ININ --[gm_cell]--+                      +--[gm_cell]--+
                        +== cs_stage 1 ========+             +== cs_stage 2 ==> OUTIP/OUTIN, OUTQP/OUTQN
 INQP/INQN --[gm_cell]--+   ring I+ Q+ I- Q-   +--[gm_cell]--+   ring I+ Q+ I- Q-
                                  ^                                    ^
 CLK, EN --[rotator]-- S1..S4 --[sw_driver]-- PH1..PH4 ----------------+
 TRIM0..TRIM4 ------------------------------> CR banks of both stages
 IREF, EN --[bias]-- VBN, VBC, VCM ---------> every gm_cell
```

The circuit is hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd devices, one block a file
in spice/. The rotator is SystemVerilog in rtl/, mapped by Yosys onto sg13g2_stdcell and simulated at
transistor level inside every whole-filter transient.

## Blocks

| Block | Source | Function |
|---|---|---|
| nif_top | spice/nif_top.spice | top level, included by the whole-filter testbenches |
| bias | spice/bias.spice | beta-multiplier constant-gm bias with start-up, CMFB tail bias from IREF, VCM reference, off with EN low |
| gm_cell | spice/gm_cell.spice | pseudo-differential inverter Gm with AC-coupled gates and a gate-sensing CMFB, used four times |
| cs_stage | spice/cs_stage.spice | four 2.00 pF history nodes, four trimmed CR banks, 16 rotation and 20 trim switches, used twice |
| sw_driver | spice/sw_driver.spice | break-before-make phases from the rotator state, self-timed gap |
| rotator | rtl/rotator.sv, built to build/rotator.spice | self-correcting one-hot ring with synchronised enable release |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 64 MHz sampling clock |
| EN | input | enable; low resets the rotator to S1, holds every phase low and turns every branch off |
| IREF | input | 5 uA reference current into the pin |
| INIP, ININ, INQP, INQN | input | differential I and Q from the mixer, AC-coupled inside the Gm cells |
| OUTIP, OUTIN, OUTQP, OUTQN | output | history voltages of stage 2, sampled by the SAR before each CLK rising edge |
| TRIM0..TRIM4 | input | CR trim code, 16 at the centre of the range |

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by the run named in its row.
The tone bench runs the whole filter at trim code 16 from an operating point with EN high, through
1 kOhm per input leg, with CLK, EN and TRIM through kit buffers and 100 fF SAR capacitors on the outputs.
Rows of the specification that need the trim code found by the model (gain, image rejection and centre
after trim, mismatch, model agreement) are not measured yet and stand in signoff/pending.

| Figure | tt | ss_cold | ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Image rejection at code 16 (irr_db) | 16.96 dB | 17.21 dB | 16.66 dB | 14 dB min | schematic | tone |
| Gain at +3 MHz, code 16 (gain_db) | 21.30 dB | 17.53 dB | 24.53 dB | 14 dB min after trim | schematic | tone |
| Centre at code 16 (fc_mhz) | 3.010 MHz | 3.041 MHz | 2.976 MHz | 3% from 3 MHz after trim | schematic | tone |
| Supply current (idd_ma) | 0.194 mA | 0.143 mA | 0.255 mA | 0.55 mA max at tt | schematic | tone |
| Input-referred noise, 2.5 to 3.5 MHz (vn_uvrms, estimate) | 22.7 uVrms | 20.9 uVrms | 24.2 uVrms | 60 uVrms max | schematic | noise |
| Common mode settled after enable (t_cm_us) | | 2.84 us at -40 C, 1.18 us at 85 C | | 5 us max | schematic | settle |
| CMFB phase margin (pm_deg) | 87.2 deg | 86.6 deg | 87.3 deg | 60 deg min | schematic | cmfb |
| Bias start-up (t_start_us) | 0.12 us | 0.10 us | 0.15 us | 2 us max | schematic | startup |
| Phase gap (gap_min_ns) | 0.42 ns | 0.61 ns | 0.32 ns | 0.2 to 1.5 ns (plan) | schematic | gap |
| Gm output resistance per side (rout_kohm) | 378 kOhm | 490 kOhm | 313 kOhm | 200 kOhm min (plan) | schematic | gm |
| Coupling loss per clock (loss_pct) | 0.25% | 0.23% | 0.29% | 0.4% max (plan) | schematic | gm |

Every figure comes from a whole `signoff run` on a clean clone, as CI makes it (build/signoff/
native_if_filter/report.json, spec/values.csv and each bench's post.log hold them). Limits marked (plan)
are the plan's block budgets, held as the project's own rows. The supply current counts the 5 uA
reference and the 5 uA of its bench mirror, which draw from the IP's supply. The noise figure is an estimate,
because ngspice has no periodic noise analysis: .noise of the Gm cell with its stage as a static load,
plus the kT/C charge that each sharing event leaves on a history node, referred to the input
(measure/noise.py).

A whole-filter tone run (195 clocks) takes 2.0 CPU seconds per clock at tt on one thread when it runs
alone, about 7 minutes in all, and 2.3 to 2.7 seconds per clock with five runs sharing the machine in
CI. That is above the planned 5 minutes a run. The tone bench prints the figure as cpu_s_per_clock. The
whole `signoff run` took 17 minutes on 8 cores.

## Sign-off

The project is judged by `signoff`, a tool that it needs and does not build: `signoff run` on each
configuration in signoff/ runs every bench at its corners and holds each figure to the specification's
limits, which are locked in signoff/native_if_filter.limits.toml. Only a run that ends in SIGNOFF PASS is
signed off. What is not met or not built yet is listed, each with its reason, in signoff/pending, which CI
prints.

## Use

On a fresh clone, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make tone` | builds the rotator and runs the tone bench at tt, printing its figures |
| `make test` | runs the measurement tests, prints signoff/pending, then `signoff run` on every configuration |

They need ngspice, Yosys, the signoff command and the IHP SG13G2 kit in $PDK_ROOT; Python packages come
from requirements.txt into build/venv. `.ci/run` installs the rest and calls `make test`.

## Simulation settings

Every simulation runs with `method=gear reltol=1e-3 trtol=20 rshunt=1e9`. The looser tolerances were
chosen after the same tt tone run (an earlier cut of the design) was made three times: with reltol 1e-4
and the default trtol it took 21.7 minutes, and with reltol 1e-3 and trtol 20 it took 7.8 minutes, and the
two agreed within 0.006 dB in gain, 0.009 dB in image and 0.003 dB in image rejection, and within 0.016%
in fc. The 1 nS shunt gives the floating plates of unselected trim units a path to ground, without which
the operating point fails (doc/failures.md).

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the findings of the plan's reviews and the test or run that covers each |
| doc/failures.md | design failures met, with cause and fix |
| tests/ | tests of the measurement code (pytest) and the planted fault |
