# gm cell settling after supply ramps and short disables, the project's own rows

[[bench]]
name = "enable"
deck = "benches/enable.sp"

# the slow ramps, apart because they take most of the time
[[bench]]
name = "ramp"
deck = "benches/ramp.sp"

[[spec]]
name = "enable_ramp10_common_mode"
about = "History common mode within 25 mV of VCM after VDD and EN ramp together over 10 us, from VDD at 95%"
figure = "enable.t_cm_ramp10_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp10_gates"
about = "Gm gates released from the bypass and settled after VDD and EN ramp together over 10 us, from VDD at 95%"
figure = "enable.t_gate_ramp10_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp50_common_mode"
about = "History common mode within 25 mV of VCM after VDD and EN ramp together over 50 us, from VDD at 95%"
figure = "enable.t_cm_ramp50_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp50_gates"
about = "Gm gates released from the bypass and settled after VDD and EN ramp together over 50 us, from VDD at 95%"
figure = "enable.t_gate_ramp50_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp200_common_mode"
about = "History common mode within 25 mV of VCM after VDD and EN ramp together over 200 us, from VDD at 95%"
figure = "ramp.t_cm_ramp200_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp200_gates"
about = "Gm gates released from the bypass and settled after VDD and EN ramp together over 200 us, from VDD at 95%"
figure = "ramp.t_gate_ramp200_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp1000_common_mode"
about = "History common mode within 25 mV of VCM after VDD and EN ramp together over 1 ms, from VDD at 95%"
figure = "ramp.t_cm_ramp1000_us"
max = 5
unit = "us"

[[spec]]
name = "enable_ramp1000_gates"
about = "Gm gates released from the bypass and settled after VDD and EN ramp together over 1 ms, from VDD at 95%"
figure = "ramp.t_gate_ramp1000_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_short_common_mode"
about = "History common mode within 25 mV of VCM after EN is low for 1 us, shorter than the settle delay, from the second rising edge"
figure = "enable.t_cm_low1_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_short_gates"
about = "Gm gates released from the bypass and settled after EN is low for 1 us, shorter than the settle delay, from the second rising edge"
figure = "enable.t_gate_low1_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_common_mode"
about = "History common mode within 25 mV of VCM after EN is low for 4 us, from the second rising edge"
figure = "enable.t_cm_low4_us"
max = 5
unit = "us"

[[spec]]
name = "reenable_gates"
about = "Gm gates released from the bypass and settled after EN is low for 4 us, from the second rising edge"
figure = "enable.t_gate_low4_us"
max = 5
unit = "us"
