gm cell settling after slow supply ramps

* supply and EN ramping together over 200 us and 1 ms
* each ramp record runs on for 300 us, past the end of BOOST
.control
set indices = ( 1 2 )
set cases = ( ramp200 ramp1000 )
set initials = ( 0 0 )
set ramps = ( 200u 1000u )
set falls = ( 201u 1001u )
set rises = ( 202u 1002u )
set lows = ( 1 1 )
set stops = ( 500u 1300u )
set steps = ( 200n 200n )
.endc

.include benches/enable_chain.inc

.end
