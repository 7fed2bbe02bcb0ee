sw_driver gap, edges and supply current

.param ts=15.625n tedge=5n tr=50p
.param ten={tedge+4.5*ts}

vsup vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* state and enable through kit buffers
vs1 s1_in 0 pulse(0 {vdd} {tedge} {tr} {tr} {ts-tr} {4*ts})
vs2 s2_in 0 pulse(0 {vdd} {tedge+ts} {tr} {tr} {ts-tr} {4*ts})
vs3 s3_in 0 pulse(0 {vdd} {tedge+2*ts} {tr} {tr} {ts-tr} {4*ts})
vs4 s4_in 0 pulse(0 {vdd} {tedge+3*ts} {tr} {tr} {ts-tr} {4*ts})
ven en_in 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
xbuf_s1 s1 s1_in vdd 0 sg13g2_buf_2
xbuf_s2 s2 s2_in vdd 0 sg13g2_buf_2
xbuf_s3 s3 s3_in vdd 0 sg13g2_buf_2
xbuf_s4 s4 s4_in vdd 0 sg13g2_buf_2
xbuf_en en en_in vdd 0 sg13g2_buf_2

* trim code 16
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_2
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_2
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_2
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_2
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_2

xdriver vdd_drive 0 en s1 s2 s3 s4 ph1 ph2 ph3 ph4 sw_driver

* both stages on the phase lines
xstage1 0 ip1 qp1 in1 qn1 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage
xstage2 0 ip2 qp2 in2 qn2 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage
.ic v(ip1)=0.3 v(qp1)=0.3 v(in1)=0.3 v(qn1)=0.3 v(ip2)=0.3 v(qp2)=0.3 v(in2)=0.3 v(qn2)=0.3

.control
set num_threads=1
save v(ph1) v(ph2) v(ph3) v(ph4) v(vdd) i(vdrive)
tran 10p 272n 0 50p
let ts = 15.625e-9
let tedge = 5e-9
let supply = v(vdd)[0]
let quarter = 0.25*supply
let low = 0.1*supply
let high = 0.9*supply

* enable low: S rotates for four clocks with every phase held off
* every measure is preset to an absurd value, so one that fails shows in the figures instead of keeping a stale result
let ph1_idle = 1
let ph2_idle = 1
let ph3_idle = 1
let ph4_idle = 1
meas tran ph1_idle max v(ph1) from=2n to=74n > /dev/null
meas tran ph2_idle max v(ph2) from=2n to=74n > /dev/null
meas tran ph3_idle max v(ph3) from=2n to=74n > /dev/null
meas tran ph4_idle max v(ph4) from=2n to=74n > /dev/null
let idle = max(max(ph1_idle, ph2_idle), max(ph3_idle, ph4_idle))
let en_low_ok = idle lt 0.1

* gap: PH(k-1) falling through vdd/4 to PHk rising through vdd/4, at every edge after enable
let gap_min = 1
let gap_max = 0
let edge_max = 0
let n = 5
while n < 17
  let te = tedge + n*ts
  let new = n - 4*floor(n/4) + 1
  let old = new - 1 + 4*(new eq 1)
  let fall_$&n = 1
  let rise_$&n = -1
  let edge_up_$&n = 1
  let edge_down_$&n = 1
  meas tran fall_$&n when v(ph$&old)=$&quarter fall=1 td=$&te > /dev/null
  meas tran rise_$&n when v(ph$&new)=$&quarter rise=1 td=$&te > /dev/null
  meas tran edge_up_$&n trig v(ph$&new) val=$&low rise=1 td=$&te targ v(ph$&new) val=$&high rise=1 td=$&te > /dev/null
  meas tran edge_down_$&n trig v(ph$&old) val=$&high fall=1 td=$&te targ v(ph$&old) val=$&low fall=1 td=$&te > /dev/null
  let gap = rise_$&n - fall_$&n
  let gap_min = min(gap_min, gap)
  let gap_max = max(gap_max, gap)
  let edge_max = max(edge_max, max(edge_up_$&n, edge_down_$&n))
  let n = n + 1
end
let gap_min_ns = gap_min*1e9
let gap_max_ns = gap_max*1e9
let edge_ns = edge_max*1e9

* driver current over two full rotations
let idd_avg = 1
meas tran idd_avg avg i(vdrive) from=130n to=255n > /dev/null
let idd_ua = -idd_avg*1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "edge_ns = $&edge_ns"
echo "idd_ua = $&idd_ua"
echo "en_low_ok = $&en_low_ok"
.endc
.end
