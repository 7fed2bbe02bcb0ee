# the trimmed MODE-high rows at the slow and fast corners, included by records/records.toml only

[[spec]]
name = "octal_irr_corners"
corners = ["ss_cold", "ff_hot"]
reason = "three MODE-high trim runs with their retries would take CI past its time, so these run by make records-octal"
about = "Image rejection in MODE high at the trim code, slow and fast corners"
figure = "octal_trim.irr_db"
min = 20
unit = "dB"

[[spec]]
name = "octal_gain_corners"
corners = ["ss_cold", "ff_hot"]
reason = "three MODE-high trim runs with their retries would take CI past its time, so these run by make records-octal"
about = "Gain at +3 MHz in MODE high at the trim code, slow and fast corners"
figure = "octal_trim.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "octal_fc_error_corners"
corners = ["ss_cold", "ff_hot"]
reason = "three MODE-high trim runs with their retries would take CI past its time, so these run by make records-octal"
about = "Centre in MODE high after trim against 3 MHz, dominant 4/8 pole of the fitted cascade"
figure = "octal_trim.fc_error_pct"
min = -3
max = 3
unit = "%"

[[spec]]
name = "octal_model_agreement_corners"
corners = ["ss_cold", "ff_hot"]
reason = "three MODE-high trim runs with their retries would take CI past its time, so these run by make records-octal"
about = "Model minus transistors, gain at +3 MHz in MODE high at the trim code"
figure = "octal_trim.model_error_db"
min = -1
max = 1
unit = "dB"
