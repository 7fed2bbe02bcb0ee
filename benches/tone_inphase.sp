* tone_inphase: whole filter with I and Q driven by one 3 MHz tone in phase, so +3 and -3 MHz share one window

.param code0=0 code1=0 code2=0 code3=0 code4=1
.param mode=0
.param amp = 2m
.param incm = {vdd/2}
.param pi2 = 6.283185307179586

.include benches/harness.inc
.include benches/running_start.inc
.include benches/running_nodesets.inc

ven en_src 0 {vdd}

* I = Q = 2 sqrt(2) amp sin(wt) puts amp at +3 MHz and at -3 MHz, so every Gm carries signal
* the drive starts at a zero crossing, because a value held in the operating point would charge the
* Gm coupling caps and relax over 5 to 13 us inside the window
bi si 0 v = 2.828427*amp*sin(pi2*3meg*time)
bip srcip 0 v = incm + 0.5*v(si)
bin srcin 0 v = incm - 0.5*v(si)
bqp srcqp 0 v = incm + 0.5*v(si)
bqn srcqn 0 v = incm - 0.5*v(si)

* largest time step 2 ns, as in the settle bench
.control
set num_threads=1
op
let reference = v(xdut.vcm)
alterparam history_start = $&reference
reset
save clk outip outin outqp outqn srcip srcin srcqp srcqn sample vdd#branch
tran 0.5n 1.02u 0 2n
meas tran idd_avg avg i(vdd) from=0.5u to=1u
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata tone.dat clk outip outin outqp outqn srcip srcin srcqp srcqn sample
rusage all
.endc
.end
