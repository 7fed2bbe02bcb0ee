gm cell settling after short supply ramps and short disables

* supply and EN ramping together over 10 and 50 us, then EN low for 1 and 4 us with the supply up
* each ramp record runs on for 300 us, past the end of BOOST
.control
set indices = ( 1 2 3 4 )
set cases = ( ramp10 ramp50 low1 low4 )
set initials = ( 0 0 1 1 )
set ramps = ( 10u 50u 10n 10n )
set falls = ( 11u 51u 1u 1u )
set rises = ( 12u 52u 2u 5u )
set lows = ( 1 1 0 0 )
set stops = ( 310u 350u 12u 15u )
set steps = ( 100n 100n 20n 20n )
.endc

.include benches/enable_chain.inc

.end
