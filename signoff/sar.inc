# whole filter with a resetting SAR load, the project's own rows

[[bench]]
name = "sar"
command = "python3 measure/deck.py benches/sar.sp measure/tone.py --rotator logic"
cell = ["bias", "gm_cell", "cs_stage", "cs_stage_octal", "sw_driver", "rotator"]

[[spec]]
name = "sar_gain"
about = "Gain at +3 MHz at code 16 with the SAR capacitor tracked, sampled and reset to VCM every clock"
figure = "sar.gain_db"
min = 14
unit = "dB"

[[spec]]
name = "sar_irr"
about = "Image rejection at code 16 with the SAR capacitor tracked, sampled and reset to VCM every clock"
figure = "sar.irr_db"
min = 14
unit = "dB"
