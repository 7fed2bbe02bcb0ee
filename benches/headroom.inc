
* supplies
vcell vdd 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 {vdd}

* reference current source with a pmos output
vref refsup 0 {vdd}
iref refd 0 5u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vddb 0 en iref vbn vbc vcm settle settleb boost bias

* estimated wire loads
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* inputs at the mixer common mode through 1 kOhm per leg
vin src 0 {vdd/2}
rinp src inp 1k
rinn src inn 1k

* stage 1 with phase 1 held, trim code 16
vph ph 0 {vdd}
vmode mode 0 {mode*vdd}
vmerge merge 0 {(1-mode)*vdd}
* stage 2 held in its first phase: the even banks on X in MODE low, every bank in MODE high
vph_low ph_low 0 {(1-mode)*vdd}
vph_high ph_high 0 {mode*vdd}
vswing swing_level 0 {swing2}
xgm_i vdd 0 en settle settleb boost inp inn ip in vbn vbc vcm 0 gm_cell
xgm_q vdd 0 en settle settleb boost src src qp qn vbn vbc vcm 0 gm_cell
xstage1 0 ip qp in qn ph 0 0 0 0 0 0 0 ph cs_stage

* stage 2 in the mode, with the SAR caps on its outputs
xgm_i2 vdd 0 en settle settleb boost ip in ip2 in2 vbn vbc vcm mode gm_cell
xgm_q2 vdd 0 en settle settleb boost qp qn qp2 qn2 vbn vbc vcm mode gm_cell
xstage2 0 ip2 yip2 qp2 yqp2 in2 yin2 qn2 yqn2 ph_low ph_high 0 0 0 0 0 0 0 0 0 0 merge 0 0 0 0 ph
+ cs_stage_octal
xsar_ip yip2 0 cap_cmim w=8.12u l=8.12u
xsar_qp yqp2 0 cap_cmim w=8.12u l=8.12u
xsar_in yin2 0 cap_cmim w=8.12u l=8.12u
xsar_qn yqn2 0 cap_cmim w=8.12u l=8.12u

* a copy of one rotation switch, its source at the highest history node plus the swing of its stage
* and its drain 5 mV above for the on-resistance
bhigh1 high1 0 v = max(max(v(ip), v(in)), max(v(qp), v(qn)))
bhigh2 high2 0 v = max(max(v(ip2), v(in2)), max(v(qp2), v(qn2)))
bsource sw_source 0 v = max(v(high1) + 0.05, v(high2) + v(swing_level))
vdrain sw_drain sw_source 5m
vgate sw_gate 0 {vdd}
xswitch sw_drain sw_gate sw_source 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
op

* switch
let vcm_history_v = v(high1)
let vcm_history2_v = v(high2)
let vth_v = @n.xswitch.nsg13_lv_nmos[vth]
let overdrive_v = v(sw_gate) - v(sw_source) - vth_v
let ron_kohm = 5e-3 / (-i(vdrain)) / 1e3
echo "vcm_history_v = $&vcm_history_v"
echo "vcm_history2_v = $&vcm_history2_v"
echo "vth_v = $&vth_v"
echo "overdrive_v = $&overdrive_v"
echo "ron_kohm = $&ron_kohm"

* gm core devices, stage 1, both cells and sides, at the swing's low end (nmos) and high end (pmos)
let n_ip = @n.xgm_i.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xgm_i.xcore.xmnp.nsg13_lv_nmos[vdss]
let n_in = @n.xgm_i.xcore.xmnn.nsg13_lv_nmos[vds] - @n.xgm_i.xcore.xmnn.nsg13_lv_nmos[vdss]
let n_qp = @n.xgm_q.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xgm_q.xcore.xmnp.nsg13_lv_nmos[vdss]
let n_qn = @n.xgm_q.xcore.xmnn.nsg13_lv_nmos[vds] - @n.xgm_q.xcore.xmnn.nsg13_lv_nmos[vdss]
let p_ip = @n.xgm_i.xcore.xmpp.nsg13_lv_pmos[vds] - @n.xgm_i.xcore.xmpp.nsg13_lv_pmos[vdss]
let p_in = @n.xgm_i.xcore.xmpn.nsg13_lv_pmos[vds] - @n.xgm_i.xcore.xmpn.nsg13_lv_pmos[vdss]
let p_qp = @n.xgm_q.xcore.xmpp.nsg13_lv_pmos[vds] - @n.xgm_q.xcore.xmpp.nsg13_lv_pmos[vdss]
let p_qn = @n.xgm_q.xcore.xmpn.nsg13_lv_pmos[vds] - @n.xgm_q.xcore.xmpn.nsg13_lv_pmos[vdss]
let c_ip = @n.xgm_i.xcore.xmcmp.nsg13_lv_pmos[vds] - @n.xgm_i.xcore.xmcmp.nsg13_lv_pmos[vdss]
let c_in = @n.xgm_i.xcore.xmcmn.nsg13_lv_pmos[vds] - @n.xgm_i.xcore.xmcmn.nsg13_lv_pmos[vdss]
let c_qp = @n.xgm_q.xcore.xmcmp.nsg13_lv_pmos[vds] - @n.xgm_q.xcore.xmcmp.nsg13_lv_pmos[vdss]
let c_qn = @n.xgm_q.xcore.xmcmn.nsg13_lv_pmos[vds] - @n.xgm_q.xcore.xmcmn.nsg13_lv_pmos[vdss]
let gm_nmos_margin_mv = 1e3 * (min(min(n_ip, n_in), min(n_qp, n_qn)) - 0.05)
let gm_pmos_margin_mv = 1e3 * (min(min(min(p_ip, p_in), min(p_qp, p_qn)), min(min(c_ip, c_in), min(c_qp, c_qn))) - 0.05)

* the same on stage 2, at its own swing
let n2_ip = @n.xgm_i2.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xgm_i2.xcore.xmnp.nsg13_lv_nmos[vdss]
let n2_in = @n.xgm_i2.xcore.xmnn.nsg13_lv_nmos[vds] - @n.xgm_i2.xcore.xmnn.nsg13_lv_nmos[vdss]
let n2_qp = @n.xgm_q2.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xgm_q2.xcore.xmnp.nsg13_lv_nmos[vdss]
let n2_qn = @n.xgm_q2.xcore.xmnn.nsg13_lv_nmos[vds] - @n.xgm_q2.xcore.xmnn.nsg13_lv_nmos[vdss]
let p2_ip = @n.xgm_i2.xcore.xmpp.nsg13_lv_pmos[vds] - @n.xgm_i2.xcore.xmpp.nsg13_lv_pmos[vdss]
let p2_in = @n.xgm_i2.xcore.xmpn.nsg13_lv_pmos[vds] - @n.xgm_i2.xcore.xmpn.nsg13_lv_pmos[vdss]
let p2_qp = @n.xgm_q2.xcore.xmpp.nsg13_lv_pmos[vds] - @n.xgm_q2.xcore.xmpp.nsg13_lv_pmos[vdss]
let p2_qn = @n.xgm_q2.xcore.xmpn.nsg13_lv_pmos[vds] - @n.xgm_q2.xcore.xmpn.nsg13_lv_pmos[vdss]
let c2_ip = @n.xgm_i2.xcore.xmcmp.nsg13_lv_pmos[vds] - @n.xgm_i2.xcore.xmcmp.nsg13_lv_pmos[vdss]
let c2_in = @n.xgm_i2.xcore.xmcmn.nsg13_lv_pmos[vds] - @n.xgm_i2.xcore.xmcmn.nsg13_lv_pmos[vdss]
let c2_qp = @n.xgm_q2.xcore.xmcmp.nsg13_lv_pmos[vds] - @n.xgm_q2.xcore.xmcmp.nsg13_lv_pmos[vdss]
let c2_qn = @n.xgm_q2.xcore.xmcmn.nsg13_lv_pmos[vds] - @n.xgm_q2.xcore.xmcmn.nsg13_lv_pmos[vdss]
let swing2 = v(swing_level)
let gm2_nmos_margin_mv = 1e3 * (min(min(n2_ip, n2_in), min(n2_qp, n2_qn)) - swing2)
let gm2_pmos_margin_mv = 1e3 * (min(min(min(p2_ip, p2_in), min(p2_qp, p2_qn)), min(min(c2_ip, c2_in), min(c2_qp, c2_qn))) - swing2)
echo "gm2_nmos_margin_mv = $&gm2_nmos_margin_mv"
echo "gm2_pmos_margin_mv = $&gm2_pmos_margin_mv"

let gm_margin_mv = min(min(gm_nmos_margin_mv, gm_pmos_margin_mv), min(gm2_nmos_margin_mv, gm2_pmos_margin_mv))
echo "gm_nmos_margin_mv = $&gm_nmos_margin_mv"
echo "gm_pmos_margin_mv = $&gm_pmos_margin_mv"
echo "gm_margin_mv = $&gm_margin_mv"
.endc

.end
