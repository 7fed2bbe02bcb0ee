rotation switch overdrive and gm cell headroom at the history common mode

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
xgm_i vdd 0 en settle settleb boost inp inn ip in vbn vbc vcm gm_cell
xgm_q vdd 0 en settle settleb boost src src qp qn vbn vbc vcm gm_cell
xstage1 0 ip qp in qn ph 0 0 0 0 0 0 0 ph cs_stage

* stage 2 as the load of the history nodes
xgm_i2 vdd 0 en settle settleb boost ip in ip2 in2 vbn vbc vcm gm_cell
xgm_q2 vdd 0 en settle settleb boost qp qn qp2 qn2 vbn vbc vcm gm_cell
xstage2 0 ip2 qp2 in2 qn2 ph 0 0 0 0 0 0 0 ph cs_stage
xbalance_ip ip2 0 cap_cmim w=17.5u l=17.5u
xbalance_qp qp2 0 cap_cmim w=17.5u l=17.5u
xbalance_in in2 0 cap_cmim w=17.5u l=17.5u
xbalance_qn qn2 0 cap_cmim w=17.5u l=17.5u

* a copy of one rotation switch, its source at the highest history node plus 50 mV of swing
* and its drain 5 mV above for the on-resistance
bsource sw_source 0 v = max(max(v(ip), v(in)), max(v(qp), v(qn))) + 0.05
vdrain sw_drain sw_source 5m
vgate sw_gate 0 {vdd}
xswitch sw_drain sw_gate sw_source 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
op

* switch
let vcm_history_v = v(sw_source) - 0.05
let vth_v = @n.xswitch.nsg13_lv_nmos[vth]
let overdrive_v = v(sw_gate) - v(sw_source) - vth_v
let ron_kohm = 5e-3 / (-i(vdrain)) / 1e3
echo "vcm_history_v = $&vcm_history_v"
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
let gm_margin_mv = min(gm_nmos_margin_mv, gm_pmos_margin_mv)
echo "gm_nmos_margin_mv = $&gm_nmos_margin_mv"
echo "gm_pmos_margin_mv = $&gm_pmos_margin_mv"
echo "gm_margin_mv = $&gm_margin_mv"
.endc

.end
