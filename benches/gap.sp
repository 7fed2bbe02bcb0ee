sw_driver gap, edges and supply current in both modes

.param ts=15.625n tedge=5n tr=50p
.param ten={tedge+4.5*ts}
.param thigh={tedge+8*ts} tlow={tedge+16*ts}

vsup vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* ring state, 4/4 mode to clock 7, 4/8 mode for clocks 8 to 15, 4/4 mode again from clock 16
* the mode changes at the wrap from R8 to R1, as the rotator's mode flop does
vr1 r1 0 pulse(0 {vdd} {tedge} {tr} {tr} {ts-tr} {8*ts})
vr2 r2 0 pulse(0 {vdd} {tedge+ts} {tr} {tr} {ts-tr} {8*ts})
vr3 r3 0 pulse(0 {vdd} {tedge+2*ts} {tr} {tr} {ts-tr} {8*ts})
vr4 r4 0 pulse(0 {vdd} {tedge+3*ts} {tr} {tr} {ts-tr} {8*ts})
vr5 r5 0 pulse(0 {vdd} {tedge+4*ts} {tr} {tr} {ts-tr} {8*ts})
vr6 r6 0 pulse(0 {vdd} {tedge+5*ts} {tr} {tr} {ts-tr} {8*ts})
vr7 r7 0 pulse(0 {vdd} {tedge+6*ts} {tr} {tr} {ts-tr} {8*ts})
vr8 r8 0 pulse(0 {vdd} {tedge+7*ts} {tr} {tr} {ts-tr} {8*ts})
vmode mode 0 pwl(0 0 {thigh} 0 {thigh+tr} 1 {tlow} 1 {tlow+tr} 0)

* rotator outputs
bs1 s1_in 0 v = max(v(r1), v(r5))
bs2 s2_in 0 v = max(v(r2), v(r6))
bs3 s3_in 0 v = max(v(r3), v(r7))
bs4 s4_in 0 v = max(v(r4), v(r8))
bt1 t1_in 0 v = v(mode) > 0.5 ? v(r1) : v(s1_in)
bt2 t2_in 0 v = v(mode) > 0.5 ? v(r2) : 0
bt3 t3_in 0 v = v(mode) > 0.5 ? v(r3) : v(s2_in)
bt4 t4_in 0 v = v(mode) > 0.5 ? v(r4) : 0
bt5 t5_in 0 v = v(mode) > 0.5 ? v(r5) : v(s3_in)
bt6 t6_in 0 v = v(mode) > 0.5 ? v(r6) : 0
bt7 t7_in 0 v = v(mode) > 0.5 ? v(r7) : v(s4_in)
bt8 t8_in 0 v = v(mode) > 0.5 ? v(r8) : 0
bt1o t1o_in 0 v = v(mode) > 0.5 ? v(r1) : 0
bt3o t3o_in 0 v = v(mode) > 0.5 ? v(r3) : 0
bt5o t5o_in 0 v = v(mode) > 0.5 ? v(r5) : 0
bt7o t7o_in 0 v = v(mode) > 0.5 ? v(r7) : 0
bmerge merge_in 0 v = {vdd}*(1 - v(mode))
ven en_in 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})

* through kit buffers
xbuf_s1 s1 s1_in vdd 0 sg13g2_buf_2
xbuf_s2 s2 s2_in vdd 0 sg13g2_buf_2
xbuf_s3 s3 s3_in vdd 0 sg13g2_buf_2
xbuf_s4 s4 s4_in vdd 0 sg13g2_buf_2
xbuf_t1 t1 t1_in vdd 0 sg13g2_buf_2
xbuf_t2 t2 t2_in vdd 0 sg13g2_buf_2
xbuf_t3 t3 t3_in vdd 0 sg13g2_buf_2
xbuf_t4 t4 t4_in vdd 0 sg13g2_buf_2
xbuf_t5 t5 t5_in vdd 0 sg13g2_buf_2
xbuf_t6 t6 t6_in vdd 0 sg13g2_buf_2
xbuf_t7 t7 t7_in vdd 0 sg13g2_buf_2
xbuf_t8 t8 t8_in vdd 0 sg13g2_buf_2
xbuf_t1o t1o t1o_in vdd 0 sg13g2_buf_2
xbuf_t3o t3o t3o_in vdd 0 sg13g2_buf_2
xbuf_t5o t5o t5o_in vdd 0 sg13g2_buf_2
xbuf_t7o t7o t7o_in vdd 0 sg13g2_buf_2
xbuf_merge merge merge_in vdd 0 sg13g2_buf_2
xbuf_en en en_in vdd 0 sg13g2_buf_2

* trim code 16
xbuf_trim0 trim0 0 vdd 0 sg13g2_buf_2
xbuf_trim1 trim1 0 vdd 0 sg13g2_buf_2
xbuf_trim2 trim2 0 vdd 0 sg13g2_buf_2
xbuf_trim3 trim3 0 vdd 0 sg13g2_buf_2
xbuf_trim4 trim4 vdd vdd 0 sg13g2_buf_2

xdriver vdd_drive 0 en s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 t8 t1o t3o t5o t7o merge
+ ph1 ph2 ph3 ph4 oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 opho1 opho3 opho5 opho7 xygate sw_driver

* both stages on their lines
xstage1 0 ip1 qp1 in1 qn1 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage
xstage2 0 xip yip xqp yqp xin yin xqn yqn oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 opho1 opho3 opho5 opho7 xygate
+ trim0 trim1 trim2 trim3 trim4 cs_stage_octal
.ic v(ip1)=0.3 v(qp1)=0.3 v(in1)=0.3 v(qn1)=0.3
.ic v(xip)=0.3 v(yip)=0.3 v(xqp)=0.3 v(yqp)=0.3 v(xin)=0.3 v(yin)=0.3 v(xqn)=0.3 v(yqn)=0.3

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(oph1) v(oph2) v(oph3) v(oph4) v(oph5) v(oph6) v(oph7) v(oph8)
save v(opho1) v(opho3) v(opho5) v(opho7) v(vdd) i(vdrive)
tran 10p 335n 0 50p
let ts = 15.625e-9
let tedge = 5e-9
let supply = v(vdd)[0]
let quarter = 0.25*supply
let low = 0.1*supply
let high = 0.9*supply

* enable low: the ring turns for four clocks with every line held off
* every measure is preset to an absurd value, so one that fails shows in the figures instead of keeping a stale result
let idle = 0
foreach line ph1 ph2 ph3 ph4 oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 opho1 opho3 opho5 opho7
  let idle_$line = 1
  meas tran idle_$line max v($line) from=2n to=74n > /dev/null
  let idle = max(idle, idle_$line)
end
let en_low_ok = idle lt 0.1

* gap at every edge after enable, each stage apart, through vdd/4
* the shortest runs from the last line of the old phase to fall to the first line of the new phase to rise,
* and the longest from the first to fall to the last to rise. Edges 8 and 16 change the mode
let gap_min = 1
let gap_max = 0
let gap_min_low = 1
let gap_max_low = 0
let gap_min_high = 1
let gap_max_high = 0
let edge_max = 0
let n = 5
while n < 22
  let te = tedge + n*ts
  let old = n - 1
  let high_old = (old ge 8) and (old lt 16)
  let high_new = (n ge 8) and (n lt 16)
  let k_old = high_old*(old - 8*floor(old/8) + 1) + (1 - high_old)*(2*(old - 4*floor(old/4)) + 1)
  let k_new = high_new*(n - 8*floor(n/8) + 1) + (1 - high_new)*(2*(n - 4*floor(n/4)) + 1)
  let split_old = high_old and (k_old - 2*floor(k_old/2) eq 1)
  let split_new = high_new and (k_new - 2*floor(k_new/2) eq 1)
  let p_old = old - 4*floor(old/4) + 1
  let p_new = n - 4*floor(n/4) + 1

  set falling = ( ph$&p_old )
  set rising = ( ph$&p_new )
  set falling2 = ( oph$&k_old )
  set rising2 = ( oph$&k_new )
  if split_old
    set falling2 = ( oph$&k_old opho$&k_old )
  end
  if split_new
    set rising2 = ( oph$&k_new opho$&k_new )
  end

  foreach group 1 2
    if $group eq 1
      set falls = ( $falling )
      set rises = ( $rising )
    else
      set falls = ( $falling2 )
      set rises = ( $rising2 )
    end
    let fall_first = 1
    let fall_last = -1
    let rise_first = 1
    let rise_last = -1
    foreach line $falls
      set tag = {$&n}_{$line}
      let fall_$tag = 1
      let down_$tag = 1
      meas tran fall_$tag when v($line)=$&quarter fall=1 td=$&te > /dev/null
      meas tran down_$tag trig v($line) val=$&high fall=1 td=$&te targ v($line) val=$&low fall=1 td=$&te > /dev/null
      let fall_first = min(fall_first, fall_$tag)
      let fall_last = max(fall_last, fall_$tag)
      let edge_max = max(edge_max, down_$tag)
    end
    foreach line $rises
      set tag = {$&n}_{$line}
      let rise_$tag = -1
      let up_$tag = 1
      meas tran rise_$tag when v($line)=$&quarter rise=1 td=$&te > /dev/null
      meas tran up_$tag trig v($line) val=$&low rise=1 td=$&te targ v($line) val=$&high rise=1 td=$&te > /dev/null
      let rise_first = min(rise_first, rise_$tag)
      let rise_last = max(rise_last, rise_$tag)
      let edge_max = max(edge_max, up_$tag)
    end
    let shortest = rise_first - fall_last
    let longest = rise_last - fall_first
    let gap_min = min(gap_min, shortest)
    let gap_max = max(gap_max, longest)
    let gap_min_low = high_new*gap_min_low + (1 - high_new)*min(gap_min_low, shortest)
    let gap_max_low = high_new*gap_max_low + (1 - high_new)*max(gap_max_low, longest)
    let gap_min_high = (1 - high_new)*gap_min_high + high_new*min(gap_min_high, shortest)
    let gap_max_high = (1 - high_new)*gap_max_high + high_new*max(gap_max_high, longest)
  end
  let n = n + 1
end
let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let gap_min_low_ns = gap_min_low*1e9
let gap_max_low_ns = gap_max_low*1e9
let gap_min_high_ns = gap_min_high*1e9
let gap_max_high_ns = gap_max_high*1e9
let edge_ns = edge_max*1e9

* driver current over one rotation of each mode
let idd_low = 1
let idd_high = 1
meas tran idd_high avg i(vdrive) from=130n to=255n > /dev/null
meas tran idd_low avg i(vdrive) from=270.625n to=333.125n > /dev/null
let idd_ua = -idd_low*1e6
let idd_high_ua = -idd_high*1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "edge_ns = $&edge_ns"
echo "gap_min_low_ns = $&gap_min_low_ns"
echo "gap_max_low_ns = $&gap_max_low_ns"
echo "gap_min_high_ns = $&gap_min_high_ns"
echo "gap_max_high_ns = $&gap_max_high_ns"
echo "idd_ua = $&idd_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "en_low_ok = $&en_low_ok"
.endc
.end
