offset: differential output offset of both stages with the ring rotating, and the headroom it leaves

.param ts=15.625n tedge=5n tr=50p
.param incm={vdd/2}
.param trelease=1u

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
.include benches/reference.inc

* enable high from the operating point, settle held until trelease
ven en_in 0 {vdd}
vsettle settle_in 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tr} 0)
vsettleb settleb_in 0 pwl(0 0 {trelease} 0 {trelease+tr} {vdd})
xbuf_en en en_in vbench 0 sg13g2_buf_2
xbuf_settle settle settle_in vbench 0 sg13g2_buf_2
xbuf_settleb settleb settleb_in vbench 0 sg13g2_buf_2

* rotation states through kit buffers into the real driver
vs1 s1_in 0 pulse(0 {vdd} {tedge} {tr} {tr} {ts-tr} {4*ts})
vs2 s2_in 0 pulse(0 {vdd} {tedge+ts} {tr} {tr} {ts-tr} {4*ts})
vs3 s3_in 0 pulse(0 {vdd} {tedge+2*ts} {tr} {tr} {ts-tr} {4*ts})
vs4 s4_in 0 pulse(0 {vdd} {tedge+3*ts} {tr} {tr} {ts-tr} {4*ts})
xbuf_s1 s1 s1_in vbench 0 sg13g2_buf_2
xbuf_s2 s2 s2_in vbench 0 sg13g2_buf_2
xbuf_s3 s3 s3_in vbench 0 sg13g2_buf_2
xbuf_s4 s4 s4_in vbench 0 sg13g2_buf_2

* stage 2's lines in MODE low
vmerge merge 0 {vdd}
xdriver vdd 0 en s1 s2 s3 s4 s1 0 s2 0 s3 0 s4 0 0 0 0 0 merge ph1 ph2 ph3 ph4
+ oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph1o oph3o oph5o oph7o xygate sw_driver

* trim code 16
xbuf_t0 trim0 0 vbench 0 sg13g2_buf_2
xbuf_t1 trim1 0 vbench 0 sg13g2_buf_2
xbuf_t2 trim2 0 vbench 0 sg13g2_buf_2
xbuf_t3 trim3 0 vbench 0 sg13g2_buf_2
xbuf_t4 trim4 vbench vbench 0 sg13g2_buf_2

* real bias, its settle outputs left open
xbias vdd 0 en iref vbn vbc vcm bias_settle bias_settleb bias_boost bias

* inputs at the mixer common mode through 1 kOhm per leg
vin src 0 {incm}
rip src inip 1k
rin src inin 1k
rqp src inqp 1k
rqn src inqn 1k

* the two stages as in nif_top
xgm_i1 vdd 0 en settle settleb 0 inip inin ip1 in1 vbn vbc vcm 0 gm_cell
xgm_q1 vdd 0 en settle settleb 0 inqp inqn qp1 qn1 vbn vbc vcm 0 gm_cell
xstage1 0 ip1 qp1 in1 qn1 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage
xgm_i2 vdd 0 en settle settleb 0 ip1 in1 ip2 in2 vbn vbc vcm 0 gm_cell
xgm_q2 vdd 0 en settle settleb 0 qp1 qn1 qp2 qn2 vbn vbc vcm 0 gm_cell
xstage2 0 ip2 yip2 qp2 yqp2 in2 yin2 qn2 yqn2 oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8
+ oph1o oph3o oph5o oph7o xygate trim0 trim1 trim2 trim3 trim4 cs_stage_octal
xsar_ip yip2 0 cap_cmim w=8.12u l=8.12u
xsar_qp yqp2 0 cap_cmim w=8.12u l=8.12u
xsar_in yin2 0 cap_cmim w=8.12u l=8.12u
xsar_qn yqn2 0 cap_cmim w=8.12u l=8.12u

* a copy of one rotation switch, its source at the highest history node plus 50 mV of swing
bswitch_source sw_source 0 v = max(max(max(v(ip1), v(in1)), max(v(qp1), v(qn1))), max(max(v(ip2), v(in2)), max(v(qp2), v(qn2)))) + 0.05
vswitch_gate sw_gate 0 {vdd}
xswitch sw_source sw_gate sw_source 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the operating point fails on the common-mode loops unless the reference and history nodes start near
* their running level
.nodeset v(vcm)=0.29
.nodeset v(ip1)=0.29 v(in1)=0.29 v(qp1)=0.29 v(qn1)=0.29
.nodeset v(ip2)=0.29 v(in2)=0.29 v(qp2)=0.29 v(qn2)=0.29

.control
set num_threads=1
save ip1 in1 qp1 qn1 ip2 in2 qp2 qn2 vcm sw_gate sw_source @n.xswitch.nsg13_lv_nmos[vth]
foreach cell gm_i1 gm_q1 gm_i2 gm_q2
  foreach device xmnp xmnn
    save @n.x{$cell}.xcore.{$device}.nsg13_lv_nmos[vds] @n.x{$cell}.xcore.{$device}.nsg13_lv_nmos[vdss]
  end
  foreach device xmpp xmpn xmcmp xmcmn
    save @n.x{$cell}.xcore.{$device}.nsg13_lv_pmos[vds] @n.x{$cell}.xcore.{$device}.nsg13_lv_pmos[vdss]
  end
end
tran 0.5n 3u 0 2n

* most samples start from a transient operating point, so a run whose history common mode is not on
* VCM in the window fails rather than reading a railed cell
meas tran level_vcm avg v(vcm) from=2u to=3u
let common_mode_error = 0
foreach node ip1 in1 qp1 qn1 ip2 in2 qp2 qn2
  meas tran level_{$node} avg v({$node}) from=2u to=3u
  let common_mode_error = max(common_mode_error, abs(level_{$node} - level_vcm))
end
if common_mode_error gt 0.025
  echo "offset: error: a history node sits $&common_mode_error V off VCM at the end of the run"
  quit 1
end

* offsets over the last 64 clocks, and the drift between its halves
let vi1 = v(ip1) - v(in1)
let vq1 = v(qp1) - v(qn1)
let vi2 = v(ip2) - v(in2)
let vq2 = v(qp2) - v(qn2)
foreach pair i1 q1 i2 q2
  meas tran offset_{$pair} avg v{$pair} from=2u to=3u
  meas tran early_{$pair} avg v{$pair} from=2u to=2.5u
  meas tran late_{$pair} avg v{$pair} from=2.5u to=3u
  let drift_{$pair} = 1e3 * abs(late_{$pair} - early_{$pair}) / 0.5
end
let drift_mv_us = max(max(drift_i1, drift_q1), max(drift_i2, drift_q2))

* the drift left after 3 us comes from the gate networks (5 to 13 us), so a read is taken as settled
* when that drift over 13 us moves it by under 3 mV
if drift_mv_us gt 0.23
  echo "offset: error: the outputs still drift by $&drift_mv_us mV/us at the end of the run"
  quit 1
end
echo "drift_mv_us = $&drift_mv_us"

let offset_i1_mv = 1e3 * offset_i1
let offset_q1_mv = 1e3 * offset_q1
let offset_i2_mv = 1e3 * offset_i2
let offset_q2_mv = 1e3 * offset_q2
let offset_worst_mv = max(max(abs(offset_i1_mv), abs(offset_q1_mv)), max(abs(offset_i2_mv), abs(offset_q2_mv)))
echo "offset_i1_mv = $&offset_i1_mv"
echo "offset_q1_mv = $&offset_q1_mv"
echo "offset_i2_mv = $&offset_i2_mv"
echo "offset_q2_mv = $&offset_q2_mv"
echo "offset_worst_mv = $&offset_worst_mv"

* gm core devices: mean vds - vdsat in the window, which carries the sample's offset, less 50 mV of swing
let margin = 1
foreach cell gm_i1 gm_q1 gm_i2 gm_q2
  foreach device xmnp xmnn
    let room = @n.x{$cell}.xcore.{$device}.nsg13_lv_nmos[vds] - @n.x{$cell}.xcore.{$device}.nsg13_lv_nmos[vdss]
    meas tran room_{$cell}_{$device} avg room from=2u to=3u
    let margin = min(margin, room_{$cell}_{$device})
  end
  foreach device xmpp xmpn xmcmp xmcmn
    let room = @n.x{$cell}.xcore.{$device}.nsg13_lv_pmos[vds] - @n.x{$cell}.xcore.{$device}.nsg13_lv_pmos[vdss]
    meas tran room_{$cell}_{$device} avg room from=2u to=3u
    let margin = min(margin, room_{$cell}_{$device})
  end
end
let gm_margin_mv = 1e3 * (margin - 0.05)
echo "gm_margin_mv = $&gm_margin_mv"

* rotation switch at the highest history node plus 50 mV of swing
let switch_threshold = @n.xswitch.nsg13_lv_nmos[vth]
let switch_room = v(sw_gate) - v(sw_source) - switch_threshold
meas tran switch_vth avg switch_threshold from=2u to=3u
meas tran switch_room_v avg switch_room from=2u to=3u
let vth_v = switch_vth
let overdrive_v = switch_room_v
echo "vth_v = $&vth_v"
echo "overdrive_v = $&overdrive_v"
.endc
.end
