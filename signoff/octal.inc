# MODE high: stage 2 as a 4/8 stage, its outputs taken every fourth clock. the project's own rows, since
# the specification's rows are held in MODE low. CI runs the trimmed rows at tt, and records/octal.inc holds
# them at ss_cold and ff_hot for make records-octal, because three MODE-high trim runs with their retries
# would take CI past its time

[[bench]]
name = "octal_trim"
command = "python3 measure/trim.py high"
cell = ["bias", "gm_cell", "cs_stage", "cs_stage_octal", "sw_driver", "rotator"]

[[spec]]
name = "octal_irr"
corners = ["tt"]
reason = "the same row at ss_cold and ff_hot is octal_irr_corners, run outside CI by make records-octal"
about = "Image rejection in MODE high at the trim code, typical"
figure = "octal_trim.irr_db"
min = 20
unit = "dB"

[[spec]]
name = "octal_gain"
corners = ["tt"]
reason = "the same row at ss_cold and ff_hot is octal_gain_corners, run outside CI by make records-octal"
about = "Gain at +3 MHz in MODE high at the trim code, typical"
figure = "octal_trim.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "octal_fc_error"
corners = ["tt"]
reason = "the same row at ss_cold and ff_hot is octal_fc_error_corners, run outside CI by make records-octal"
about = "Centre in MODE high after trim against 3 MHz, dominant 4/8 pole of the fitted cascade"
figure = "octal_trim.fc_error_pct"
min = -3
max = 3
unit = "%"

[[spec]]
name = "octal_model_agreement"
corners = ["tt"]
reason = "the same row at ss_cold and ff_hot is octal_model_agreement_corners, run outside CI by make records-octal"
about = "Model minus transistors, gain at +3 MHz in MODE high at the trim code"
figure = "octal_trim.model_error_db"
min = -1
max = 1
unit = "dB"

# headroom of stage 2's Gm at half current and of the switches, at MODE high's swing

[[bench]]
name = "headroom_octal"
deck = "benches/headroom_octal.sp"

[[spec]]
name = "octal_gm_headroom"
about = "Gm core devices' Vds - Vdsat in MODE high, stage 2 at 75 mV of swing and offset, stage 1 at 50 mV"
figure = "headroom_octal.gm_margin_mv"
min = 50
unit = "mV"

[[spec]]
name = "octal_switch_overdrive"
about = "Rotation switch gate overdrive in MODE high at the highest history node plus its stage's swing"
figure = "headroom_octal.overdrive_v"
min = 0.15
unit = "V"

# stage 2's Gm at half current, as MODE high runs it, with its common-mode loop opened on its own stage

[[bench]]
name = "cmfb_octal"
deck = "benches/cmfb_octal.sp"

[[spec]]
name = "octal_cmfb_phase_margin"
about = "Phase margin of the half-current Gm cell's common-mode loop, loaded by the 4/8 stage as in MODE high"
figure = "cmfb_octal.pm_deg"
min = 60
unit = "deg"
