* settle: whole filter, enable rising at 0.2 us with the clock running

.param code0=0 code1=0 code2=0 code3=0 code4=1
.param mode=0
.param incm = {vdd/2}

.include benches/harness.inc

ven en_src 0 pwl(0 0 0.2u 0 0.25u {vdd})
vip srcip 0 {incm}
vin srcin 0 {incm}
vqp srcqp 0 {incm}
vqn srcqn 0 {incm}

.control
set num_threads=1
save en xdut.vcm xdut.ip1 xdut.in1 xdut.qp1 xdut.qn1 outip outin outqp outqn
* the step is held to 2 ns, because the run at ss and 85 C otherwise stopped on a time step too small
* in the reference mirror and the clock buffer
tran 0.5n 5.7u 0 2n
let vcm = v(xdut.vcm)
let cm_i1 = (v(xdut.ip1) + v(xdut.in1))/2
let cm_q1 = (v(xdut.qp1) + v(xdut.qn1))/2
let cm_i2 = (v(outip) + v(outin))/2
let cm_q2 = (v(outqp) + v(outqn))/2
set wr_singlescale
set wr_vecnames
wrdata settle.dat en vcm cm_i1 cm_q1 cm_i2 cm_q2
.endc
.end
