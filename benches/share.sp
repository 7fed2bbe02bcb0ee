cs_stage charge sharing pole

.param ts=15.625n tedge=5n tr=50p
.param ten={tedge+0.5*ts}

vsup vdd 0 {vdd}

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

* stage 2's lines idle, as the stage is driven alone
xdriver vdd 0 en s1 s2 s3 s4 0 0 0 0 0 0 0 0 0 0 0 0 0 ph1 ph2 ph3 ph4
+ oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph1o oph3o oph5o oph7o xygate sw_driver
xstage 0 ip qp in qn ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage

* stand-in for the Gm output and the next stage's coupling input, 0.61 pF per node
xload_ip ip 0 cap_cmim w=20.1u l=20.1u
xload_qp qp 0 cap_cmim w=20.1u l=20.1u
xload_in in 0 cap_cmim w=20.1u l=20.1u
xload_qn qn 0 cap_cmim w=20.1u l=20.1u

* one rotation switch biased for on-resistance
vron_s ron_s 0 0.295
vron_d ron_d 0 0.305
xron ron_d vdd ron_s 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* differential step on I, banks at common mode
.ic v(ip)=0.4 v(in)=0.2 v(qp)=0.3 v(qn)=0.3
.ic v(xstage.r0)=0.3 v(xstage.r1)=0.3 v(xstage.r2)=0.3 v(xstage.r3)=0.3

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) i(vron_d)
tran 0.3125n 640n
let ron_kohm = 0.01/(-i(vron_d)[0])/1000
echo "ron_kohm = $&ron_kohm"
linearize v(ip) v(in) v(qp) v(qn)

* samples 0.3125 ns before each clock edge, the first edge at index 16 of the 50 per clock grid
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let mag_sum = 0
let angle_sum = 0
let n = 2
while n < 21
  let now = 16 + 50*(n + 1) - 1
  let next = now + 50
  let re0 = vi[now]
  let im0 = vq[now]
  let re1 = vi[next]
  let im1 = vq[next]
  let norm = re0*re0 + im0*im0
  let re = (re1*re0 + im1*im0)/norm
  let im = (im1*re0 - re1*im0)/norm
  let mag_sum = mag_sum + sqrt(re*re + im*im)
  let angle_sum = angle_sum + atan(im/re)
  let n = n + 1
end
let pole_mag = mag_sum/19
let pole_angle_rad = angle_sum/19
let fc_mhz = pole_angle_rad*64/(2*pi)

echo "pole_mag = $&pole_mag"
echo "pole_angle_rad = $&pole_angle_rad"
echo "fc_mhz = $&fc_mhz"
.endc
.end
