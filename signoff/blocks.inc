# block benches and the project's own block rows, included by signoff/native_if_filter.toml and by
# corners/crossings.toml

# block benches

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 measure/startup.py"

[[bench]]
name = "gm"
deck = "benches/gm.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "cmfb"
deck = "benches/cmfb.sp"

[[bench]]
name = "share"
deck = "benches/share.sp"

[[bench]]
name = "gap"
deck = "benches/gap.sp"

[[bench]]
name = "octal_blocks"
deck = "benches/octal_blocks.sp"

[[bench]]
name = "ring"
deck = "benches/ring.sp"

# the plan's block budgets and the headroom of switches and Gm, held as the project's own rows

[[spec]]
name = "gm_output_resistance"
about = "Gm cell output resistance per side"
figure = "gm.rout_kohm"
min = 200
unit = "kOhm"

[[spec]]
name = "coupling_loss"
about = "Charge lost per clock into the next Gm's coupling network"
figure = "gm.loss_pct"
max = 0.4
unit = "%"

[[spec]]
name = "gm_headroom"
about = "Gm core devices' Vds - Vdsat with 50 mV of swing, worst device, side and cell"
figure = "headroom.gm_margin_mv"
min = 50
unit = "mV"

[[spec]]
name = "switch_overdrive"
about = "Rotation switch gate overdrive, VDD - Vth,n at the highest history node plus 50 mV of swing"
figure = "headroom.overdrive_v"
min = 0.15
unit = "V"

[[spec]]
name = "switch_on_resistance"
about = "Rotation switch on-resistance with its source at 0.295 V"
figure = "share.ron_kohm"
max = 1
unit = "kOhm"

[[spec]]
name = "phase_gap_min"
about = "Self-timed non-overlap gap between phases, shortest"
figure = "gap.gap_min_ns"
min = 0.2
unit = "ns"

[[spec]]
name = "phase_gap_max"
about = "Self-timed non-overlap gap between phases, longest"
figure = "gap.gap_max_ns"
max = 1.5
unit = "ns"

[[spec]]
name = "phase_edge"
about = "Rise and fall time at the switch gates, 10 to 90%"
figure = "gap.edge_ns"
max = 0.3
unit = "ns"

[[spec]]
name = "phases_low_when_disabled"
about = "Every phase stays low while EN is low (1 when it does)"
figure = "gap.en_low_ok"
min = 1

[[spec]]
name = "rotator_one_hot"
about = "Rotator on transistors is one-hot within 8 clocks from every ring flop set with EN high (1 when it is)"
figure = "ring.onehot_ok"
min = 1

[[spec]]
name = "rotator_cycles"
about = "Rotator on transistors cycles S1 to S4 at 64 MHz in MODE low (1 when it does)"
figure = "ring.cycles_ok"
min = 1

[[spec]]
name = "rotator_reset"
about = "Rotator on transistors holds S1 alone while EN is low and restarts after release (1 when it does)"
figure = "ring.reset_ok"
min = 1

# the octal stage against the drawn stage 1 on the shared trim bus, the project's own rows

[[spec]]
name = "octal_bank_match"
about = "Octal stage's bank against stage 1's extracted bank, worst trim code"
figure = "octal_blocks.cr_spread_pct"
max = 2
unit = "%"

[[spec]]
name = "octal_node_match"
about = "Octal stage's merged node with its loads against stage 1's node with its loads (MODE low)"
figure = "octal_blocks.ch_match_pct"
min = -1
max = 1
unit = "%"
