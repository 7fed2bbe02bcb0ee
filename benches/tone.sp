* tone: whole filter at trim code 16, wanted tones then the image

.param code0=0 code1=0 code2=0 code3=0 code4=1
.param mode=0
.param amp = 2m
.param incm = {vdd/2}
.param tswitch = 1u
.param pi2 = 6.283185307179586

.include benches/harness.inc
.include benches/running_start.inc
.include benches/running_nodesets.inc

* enable high from the operating point on
ven en_src 0 {vdd}

* complex stimulus: +2, +3, +4 MHz, then -3 MHz alone from tswitch
bi si 0 v = time < tswitch ? amp*(cos(pi2*2meg*time) + cos(pi2*3meg*time + 2.1) + cos(pi2*4meg*time + 4.2)) : amp*cos(pi2*3meg*time)
bq sq 0 v = time < tswitch ? amp*(sin(pi2*2meg*time) + sin(pi2*3meg*time + 2.1) + sin(pi2*4meg*time + 4.2)) : -amp*sin(pi2*3meg*time)
bip srcip 0 v = incm + 0.5*v(si)
bin srcin 0 v = incm - 0.5*v(si)
bqp srcqp 0 v = incm + 0.5*v(sq)
bqn srcqn 0 v = incm - 0.5*v(sq)

* largest time step 2 ns, as in the settle bench
.control
set num_threads=1
op
let reference = v(xdut.vcm)
alterparam history_start = $&reference
reset
save clk outip outin outqp outqn srcip srcin srcqp srcqn sample vdd#branch
tran 0.5n 2.05u 0 2n
meas tran idd_avg avg i(vdd) from=0.5u to=1u
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata tone.dat clk outip outin outqp outqn srcip srcin srcqp srcqn sample
rusage all
.endc
.end
