# gm cell output offset in mismatch, the project's own rows

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name = "output_offset"
about = "Differential output offset of each stage, I and Q, with the ring rotating, worst of the four"
figure = "offset.offset_worst_mv"
max = 30
unit = "mV"
samples = 10
corners = ["ss_cold"]
reason = "the offset is a mismatch figure, and the specification's mismatch corner is slow process, 1.08 V and -40 C"

[[spec]]
name = "gm_headroom_offset"
about = "Gm core devices' Vds - Vdsat with 50 mV of swing, each history node at its own running level in the sample"
figure = "offset.gm_margin_mv"
min = 50
unit = "mV"
samples = 10
corners = ["ss_cold"]
reason = "the offset is a mismatch figure, and the specification's mismatch corner is slow process, 1.08 V and -40 C"

[[spec]]
name = "switch_overdrive_offset"
about = "Rotation switch gate overdrive at the highest running history node of the sample plus 50 mV of swing"
figure = "offset.overdrive_v"
min = 0.15
unit = "V"
samples = 10
corners = ["ss_cold"]
reason = "the offset is a mismatch figure, and the specification's mismatch corner is slow process, 1.08 V and -40 C"
