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

The times are wall seconds of one `signoff sim` run on a shared machine. The gm bench is the shortest
of the gm cell's benches. The headroom (3.7 s) and cmfb (6.0 s) benches are run as well, because the
crossed corners move the history common mode against the switch and Gm thresholds, and the CM loop's
load with them.

## Results

The table is from the last run, `make crossings CROSSINGS_FLAGS="-j 6"`, on the Gm cell as it stands
after the CMFB's balance and the enable pulse were repaired and on the drawn cs_stage (its extraction). It
took 1.0 minute on six cores. Every row was met. The figures of the other blocks are from the schematic
(build/signoff/crossings/spec/values.csv). gm_us, ugf_mhz and fc_mhz are printed for reference and have no
row here.

| Figure (bench) | Limit | ff_low_hot | ss_bcs_cold | ff_wcs_hot | sf_low_cold | sf_high_hot | fs_low_cold | fs_high_hot |
|---|---|---|---|---|---|---|---|---|
| t_start_us (startup) | 2 us max | 0.170 | 0.115 | 0.145 | 0.080 | 0.140 | 0.085 | 0.155 |
| rout_kohm (gm) | 200 kOhm min | 281 | 360 | 341 | 376 | 316 | 376 | 318 |
| gm_us (gm) |  | 129 | 119 | 128 | 120 | 129 | 122 | 129 |
| loss_pct (gm) | 0.4 % max | 0.276 | 0.233 | 0.201 | 0.222 | 0.218 | 0.210 | 0.212 |
| gm_margin_mv (headroom) | 50 mV min | 75.5 | 98.5 | 162.0 | 128.4 | 125.1 | 132.2 | 129.3 |
| pm_deg (cmfb) | 60 deg min | 77.2 | 73.3 | 77.9 | 74.5 | 77.1 | 74.9 | 77.3 |
| ugf_mhz (cmfb) |  | 5.09 | 6.07 | 4.64 | 5.81 | 4.96 | 5.66 | 4.87 |
| overdrive_v (headroom) | 0.15 V min | 0.346 | 0.245 | 0.494 | 0.234 | 0.456 | 0.278 | 0.502 |
| ron_kohm (share) | 1 kOhm max | 0.380 | 0.614 | 0.229 | 0.542 | 0.254 | 0.426 | 0.235 |
| fc_mhz (share, code 16) |  | 3.015 | 3.018 | 2.964 | 2.988 | 2.989 | 2.988 | 2.987 |
| gap_min_ns (gap) | 0.2 ns min | 0.435 | 0.607 | 0.314 | 0.483 | 0.351 | 0.514 | 0.369 |
| gap_max_ns (gap) | 1.5 ns max | 0.435 | 0.607 | 0.314 | 0.484 | 0.351 | 0.514 | 0.370 |
| edge_ns (gap) | 0.3 ns max | 0.145 | 0.178 | 0.125 | 0.142 | 0.132 | 0.166 | 0.137 |
| en_low_ok (gap) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| onehot_ok (ring) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cycles_ok (ring) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| reset_ok (ring) | 1 min | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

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
