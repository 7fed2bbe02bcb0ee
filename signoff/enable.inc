# gm cell settling after a supply ramp and after a short disable, the project's own rows

[[bench]]
name = "enable"
deck = "benches/enable.sp"

[[spec]]
name = "enable_ramp_common_mode"
about = "History common mode within 25 mV of VCM after VDD and EN ramp together over 10 us, from VDD at 95%"
figure = "enable.t_cm_ramp_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp_gates"
about = "Gm gates settled after VDD and EN ramp together over 10 us, from VDD at 95%"
figure = "enable.t_gate_ramp_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_common_mode"
about = "History common mode within 25 mV of VCM after EN is low for 4 us, from the second rising edge"
figure = "enable.t_cm_reenable_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_gates"
about = "Gm gates settled after EN is low for 4 us, from the second rising edge"
figure = "enable.t_gate_reenable_us"
max = 5
unit = "us"
