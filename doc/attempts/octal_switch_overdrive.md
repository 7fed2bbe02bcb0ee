# octal_switch_overdrive

The row asks for 0.15 V of rotation-switch overdrive in MODE high at every corner, with stage 2's X nodes
at their swing plus offset (91 mV a side, benches/headroom_octal.sp). It is missed at ss_cold only. Every
attempt below was run with `signoff sim signoff/native_if_filter.toml headroom_octal --corner ss_cold`.

| Attempt | Change | Stage 2 history common mode at ss_cold | Overdrive at ss_cold |
|---|---|---|---|
| 1 | stage 2's Gm at half current (bias sink and CMFB balance device split 2.5/2.5 um and 1.3/1.3 um, the second halves' gates switched) | 0.295 V | 0.149 V |
| 2 | half current, CMFB balance device split 1.1/1.5 um, so that less CMC current flows in MODE high | 0.295 V | 0.149 V (the same to 0.1 mV) |
| 3 | 45% of the current (2.25/2.75 um and 1.17/1.43 um), for less swing | 0.417 V, the CMFB out of range | 0.018 V |
| 4 | 38% of the current (1.9/3.1 um and 1.0/1.6 um) | 0.711 V, the CMFB out of range | -0.300 V |

The design keeps attempt 1 with the second halves' sources switched instead of their gates, since a pass gate on VBN is in weak inversion at ss_cold; it reads 0.1485 V. Stage 2's common mode in MODE high sits 14 mV above stage 1's at ss_cold and
does not move with the balance device, and a smaller current loses the CMFB's range at ss_cold, so a lower
swing cannot be bought with current. A lower common mode for stage 2 in MODE high, or a CMFB tail that
follows the Gm current, is the next lever and was not tried.
