* sar: whole filter at trim code 16 with a resetting SAR load, wanted tones then the image

.param code0=0 code1=0 code2=0 code3=0 code4=1
.param mode=0
.param amp = 2m
.param incm = {vdd/2}
.param tswitch = 1.5u
.param pi2 = 6.283185307179586

.include benches/harness_sar.inc
.include benches/running_start.inc

ven en_src 0 {vdd}

* the tone bench's stimulus
bi si 0 v = time < tswitch ? amp*(cos(pi2*2meg*time) + cos(pi2*3meg*time + 2.1) + cos(pi2*4meg*time + 4.2)) : amp*cos(pi2*3meg*time)
bq sq 0 v = time < tswitch ? amp*(sin(pi2*2meg*time) + sin(pi2*3meg*time + 2.1) + sin(pi2*4meg*time + 4.2)) : -amp*sin(pi2*3meg*time)
bip srcip 0 v = incm + 0.5*v(si)
bin srcin 0 v = incm - 0.5*v(si)
bqp srcqp 0 v = incm + 0.5*v(sq)
bqn srcqn 0 v = incm - 0.5*v(sq)

.control
set num_threads=1
op
let reference = v(xdut.vcm)
alterparam history_start = $&reference
reset
save clk outip outin outqp outqn srcip srcin srcqp srcqn track reset sar_vcm
save xdut.ph1 xdut.ph2 xdut.ph3 xdut.ph4
tran 0.5n 3.05u 0 2n
let half = vecmax(v(clk))/2

* SAR timing at the clock edge nearest 1 us
meas tran t_rise when v(clk)=$&half rise=64
meas tran t_fall when v(clk)=$&half fall=64
meas tran t_open when v(track)=$&half fall=1 from=$&t_rise
meas tran t_close when v(track)=$&half rise=1 from=$&t_fall
meas tran t_reset_on when v(reset)=$&half rise=1 from=$&t_rise
meas tran t_reset_off when v(reset)=$&half fall=1 from=$&t_fall
meas tran t_ph1 when v(xdut.ph1)=$&half fall=1 from=$&t_rise
meas tran t_ph2 when v(xdut.ph2)=$&half fall=1 from=$&t_rise
meas tran t_ph3 when v(xdut.ph3)=$&half fall=1 from=$&t_rise
meas tran t_ph4 when v(xdut.ph4)=$&half fall=1 from=$&t_rise
let ring = t_ph1
if t_ph2 < ring
  let ring = t_ph2
end
if t_ph3 < ring
  let ring = t_ph3
end
if t_ph4 < ring
  let ring = t_ph4
end
let sample_ns = 1e9*(t_open - t_rise)
let ring_open_ns = 1e9*(ring - t_rise)
let track_close_ns = 1e9*(t_close - t_fall)
let reset_on_ns = 1e9*(t_reset_on - t_rise)
let reset_off_ns = 1e9*(t_reset_off - t_fall)
let track_ns = 1e9*(t_rise + 15.625e-9 - t_close)
echo "sample_ns = $&sample_ns"
echo "ring_open_ns = $&ring_open_ns"
echo "track_ns = $&track_ns"
echo "reset_on_ns = $&reset_on_ns"
echo "reset_off_ns = $&reset_off_ns"
echo "track_close_ns = $&track_close_ns"
meas tran vcm_avg avg v(sar_vcm) from=0.5u to=3u
echo "vcm_v = $&vcm_avg"

set wr_singlescale
set wr_vecnames
wrdata tone.dat clk outip outin outqp outqn srcip srcin srcqp srcqn
rusage all
.endc
.end
