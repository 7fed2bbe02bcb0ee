* tone_i: whole filter driven on I alone, so +3 and -3 MHz share one window

.param code0=0 code1=0 code2=0 code3=0 code4=1
.param amp = 2m
.param incm = {vdd/2}
.param pi2 = 6.283185307179586

.include benches/harness.inc

ven en_src 0 {vdd}

* I = 2 amp cos(wt) holds +3 MHz and -3 MHz at amp each, Q stays at its common mode
bi si 0 v = 2*amp*cos(pi2*3meg*time)
bip srcip 0 v = incm + 0.5*v(si)
bin srcin 0 v = incm - 0.5*v(si)
vqp srcqp 0 {incm}
vqn srcqn 0 {incm}

* largest time step 2 ns, as in the settle bench
.control
set num_threads=1
save clk outip outin outqp outqn srcip srcin srcqp srcqn
tran 0.5n 1.52u 0 2n
set wr_singlescale
set wr_vecnames
wrdata tone.dat clk outip outin outqp outqn srcip srcin srcqp srcqn
rusage all
.endc
.end
