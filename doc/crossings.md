# Crossed corners

The signed-off corners (tt, ss_cold, ff_hot) move process, supply, temperature and the passives together.
The crossed corners below take the other combinations that the specification's ranges allow, and run
the shortest bench of each block once, outside CI. They are held in corners/crossings.toml, a
configuration of kind models that includes no locked limits. It includes signoff/blocks.inc, the block
benches and the project's own block rows that the signed-off configuration includes too, and copies the
two locked rows of those benches with their limits. The run is made by

```
make crossings CROSSINGS_FLAGS="-j 2"
```

which builds the rotator and the cs_stage layout, calls `signoff run corners/crossings.toml` and leaves
the figures in build/signoff/crossings/spec/table.md and values.csv.

## Corners

| Corner | Process | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs |
| sf_low_cold | sf | 1.08 V | -40 C | typ |
| sf_high_hot | sf | 1.32 V | 85 C | typ |
| fs_low_cold | fs | 1.08 V | -40 C | typ |
| fs_high_hot | fs | 1.32 V | 85 C | typ |

The skewed processes are run at both ends of supply and temperature. At 1.08 V and -40 C the slow
device of the pair is at its weakest (switch overdrive, edges, gap), and at 1.32 V and 85 C the fast
one leaks most and has its highest Vdsat.

## Benches

| Block | Bench | Time of one run at tt |
|---|---|---|
| bias | startup | 8.6 s |
| gm_cell | gm | 3.5 s |
| cs_stage | share | 15.3 s |
| sw_driver | gap | 23.1 s |
| rotator | ring | 15.1 s |
| bias and gm_cell start-up | enable, ramp | about 75 s and 70 s |

The times are wall seconds of one `signoff sim` run on a shared machine. The gm bench is the shortest
of the gm cell's benches. The headroom (3.7 s) and cmfb (6.0 s) benches are run as well, because the
crossed corners move the history common mode against the switch and Gm thresholds, and the CM loop's
load with them.

## Results

The table is from the last run, `make crossings CROSSINGS_FLAGS="-j 3"`, on the Gm cell with its
cross-coupled pair, bypass and boost, on the bias with its settle generator, and on the drawn cs_stage
(its extraction), made while other simulations shared the machine (about 20 minutes). The start-up
benches of signoff/enable.inc (enable and ramp) now run at the crossed corners too, because the settle
generator's slope thresholds follow the bias current and move about 3.7 times over the corners. Every row
was met, except that the ramp bench at ss_bcs_cold stopped on a time step too small at the reference
mirror 338 us into its 200 us ramp, so the 200 us and 1 ms ramps have no figure there (listed below).
gm_us and fc_mhz are printed for reference and have no row here (build/signoff/crossings/spec/values.csv).

| Figure (bench) | Limit | ff_low_hot | ss_bcs_cold | ff_wcs_hot | sf_low_cold | sf_high_hot | fs_low_cold | fs_high_hot |
|---|---|---|---|---|---|---|---|---|
| t_start_us (startup) | 2 us max | 0.273 | 0.162 | 0.219 | 0.080 | 0.221 | 0.062 | 0.242 |
| rout_kohm (gm) | 200 kOhm min | 624 | 480 | 1020 | 561 | 582 | 794 | 745 |
| gm_us (gm) |  | 129 | 119 | 128 | 120 | 129 | 122 | 129 |
| loss_pct (gm) | 0.4 % max | 0.271 | 0.229 | 0.196 | 0.218 | 0.215 | 0.207 | 0.209 |
| gm_margin_mv (headroom) | 50 mV min | 72.8 | 97.9 | 159.8 | 127.8 | 123.3 | 131.3 | 127.1 |
| pm_deg (cmfb) | 60 deg min | 79.5 | 74.2 | 79.9 | 75.5 | 78.7 | 76.4 | 79.3 |
| overdrive_v (headroom) | 0.15 V min | 0.349 | 0.246 | 0.497 | 0.235 | 0.458 | 0.280 | 0.505 |
| ron_kohm (share) | 1 kOhm max | 0.380 | 0.614 | 0.229 | 0.542 | 0.254 | 0.426 | 0.235 |
| fc_mhz (share, code 16) |  | 3.015 | 3.018 | 2.964 | 2.988 | 2.989 | 2.988 | 2.987 |
| gap_min_ns (gap) | 0.2 ns min | 0.435 | 0.607 | 0.314 | 0.484 | 0.351 | 0.514 | 0.369 |
| gap_max_ns (gap) | 1.5 ns max | 0.435 | 0.607 | 0.314 | 0.484 | 0.352 | 0.515 | 0.370 |
| edge_ns (gap) | 0.3 ns max | 0.145 | 0.178 | 0.125 | 0.142 | 0.132 | 0.166 | 0.137 |
| en_low_ok, onehot_ok, cycles_ok, reset_ok (gap, ring) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| t_gate, 10 us ramp (enable) | 5 us max | 1.10 | 1.88 | 1.74 | 1.88 | 1.64 | 1.71 | 1.60 |
| t_gate, 50 us ramp (enable) | 5 us max | 0 | 0.80 | 2.48 | 0 | 0 | 2.52 | 0 |
| t_cm, 10 and 50 us ramps (enable) | 5 us max | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| t_cm and t_gate, 200 us and 1 ms ramps (ramp) | 5 us max | 0 | no figure | 0 | 0 | 0 | 0 | 0 |
| t_cm, EN low for 1 us and 4 us (enable) | 5 us max | 0.53, 0.51 | 1.25, 1.25 | 0.54, 0.51 | 1.18, 1.20 | 0.62, 0.62 | 1.12, 1.13 | 0.60, 0.60 |
| t_gate, EN low for 1 us and 4 us (enable) | 5 us max | 1.32, 1.32 | 2.12, 2.14 | 1.99, 1.98 | 2.34, 2.35 | 1.76, 1.76 | 2.17, 2.17 | 1.70, 1.70 |

The ramp bench's stall at ss_bcs_cold is the solver fragility at the slope detector's edges that the
enable chain's tighter reltol and the detector's edge capacitors reduced but did not remove
(doc/failures.md). The run was not repeated, so that crossing of the 200 us and 1 ms ramps is not shown
to hold.

## Failures and repairs

The first run, on the schematic cs_stage and the first cut of the gm cell's MOS gate bias, missed one
row. At ff_low_hot the gm cell's NMOS kept 35.7 mV of Vds - Vdsat at the low end of the 50 mV swing,
against 50 mV. VCM follows the supply down (0.279 V there against 0.319 V at ff_hot), while the 7/3 um
NMOS runs in moderate inversion at 85 C with a Vdsat near 0.19 V. The NMOS is now 14/3 um in two
fingers and its mirror diode twice as wide, so the current stays the same at a lower inversion level.
Because gm/Id rises with it, the cell's bias current was cut by a sixth to keep gm at 126 uS at tt. The
figure at ff_low_hot then read 62.8 mV, and 75.5 mV once the CMFB's balance was corrected (a 1 nS
simulator shunt had hidden a static common-mode error of up to 20 mV). The case is held in CI by the row gm_headroom_low_supply (ff_hot at
1.08 V). The other crossed corners change the process or the passives, which `at` cannot express, so
they stand only in the table above.
