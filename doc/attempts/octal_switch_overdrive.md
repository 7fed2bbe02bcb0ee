# octal_switch_overdrive

The row asks for 0.15 V of rotation-switch overdrive in MODE high at every corner, with stage 2's X nodes
at their swing plus offset (91 mV a side, benches/headroom_octal.sp). Attempts 1 to 4 missed it at ss_cold
only, and attempt 5 meets it. Every attempt below was run with `signoff sim
signoff/native_if_filter.toml headroom_octal --corner ss_cold`.

| Attempt | Change | Stage 2 history common mode at ss_cold | Overdrive at ss_cold |
|---|---|---|---|
| 1 | stage 2's Gm at half current (bias sink and CMFB balance device split 2.5/2.5 um and 1.3/1.3 um, the second halves' gates switched) | 0.295 V | 0.149 V |
| 2 | half current, CMFB balance device split 1.1/1.5 um, so that less CMC current flows in MODE high | 0.295 V | 0.149 V (the same to 0.1 mV) |
| 3 | 45% of the current (2.25/2.75 um and 1.17/1.43 um), for less swing | 0.417 V, the CMFB out of range | 0.018 V |
| 4 | 38% of the current (1.9/3.1 um and 1.0/1.6 um) | 0.711 V, the CMFB out of range | -0.300 V |
| 5 | half current as in attempt 1, the replicas' second pair keeping the gate resistors at their full-current value, the CMC node feeding the core's sources 2:1 | 0.2818 V | 0.1635 V, met |

The design keeps attempt 5. In attempts 1 to 4 the CMFB was out of range at ss_cold, which is why the
balance device did not move the common mode: the simulator's 1 nS shunt pulled the PMOS gates 14 mV low
through gate resistors whose replica current halved with the cell's, and in weak inversion that raised
the PMOS current 66%. With the resistors kept at their full-current value the loop regulates again
(row octal_cmfb_phase_margin, doc/failures.md).
