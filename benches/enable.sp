gm cell settling after a supply ramp and after a short disable

* the filter's bias and four gm cells with both stages as static loads, phase 1 held while EN is high.
* rotation only moves charge between history nodes at the same common mode, so the held stage gives
* the common-mode loop its real capacitance, and the clock and rotator are left out to keep the run short.
.subckt chain vsup en_src insrc

* reference current from a pmos mirror on the same supply
iset refd 0 5u
xrefd refd refd vsup vsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd vsup vsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cref refd vsup 2p

* enable through a kit buffer, which also holds phase 1
xen en en_src vsup 0 sg13g2_buf_1

xbias vsup 0 en iref vbn vbc vcm settle settleb bias
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* inputs at the mixer common mode through 1 kOhm per leg
rinp insrc inp 1k
rinn insrc inn 1k

* stage 1, trim code 16
xgm_i1 vsup 0 en settle settleb inp inn ip1 in1 vbn vbc vcm gm_cell
xgm_q1 vsup 0 en settle settleb insrc insrc qp1 qn1 vbn vbc vcm gm_cell
xstage1 0 ip1 qp1 in1 qn1 en 0 0 0 0 0 0 0 vsup cs_stage

* stage 2 with its balance caps and the SAR load
xgm_i2 vsup 0 en settle settleb ip1 in1 ip2 in2 vbn vbc vcm gm_cell
xgm_q2 vsup 0 en settle settleb qp1 qn1 qp2 qn2 vbn vbc vcm gm_cell
xstage2 0 ip2 qp2 in2 qn2 en 0 0 0 0 0 0 0 vsup cs_stage
xbalance_ip ip2 0 cap_cmim w=17.5u l=17.5u
xbalance_qp qp2 0 cap_cmim w=17.5u l=17.5u
xbalance_in in2 0 cap_cmim w=17.5u l=17.5u
xbalance_qn qn2 0 cap_cmim w=17.5u l=17.5u
xsar_ip ip2 0 cap_cmim w=8.12u l=8.12u
xsar_qp qp2 0 cap_cmim w=8.12u l=8.12u
xsar_in in2 0 cap_cmim w=8.12u l=8.12u
xsar_qn qn2 0 cap_cmim w=8.12u l=8.12u

.ends chain

* running copy, whose operating point gives the settled gate voltages
vsup0 vsup0 0 {vdd}
vin0 insrc0 0 {vdd/2}
xrun vsup0 vsup0 insrc0 chain

* supply and enable ramping together from 0 over 10 us
vsup1 vsup1 0 pwl(0 0 10u {vdd})
vin1 insrc1 0 pwl(0 0 10u {vdd/2})
xramp vsup1 vsup1 insrc1 chain

* enable low from 1 us to 5 us
vsup2 vsup2 0 {vdd}
ven2 en_src2 0 pwl(0 {vdd} 1u {vdd} 1.05u 0 5u 0 5.05u {vdd})
vin2 insrc2 0 {vdd/2}
xreenable vsup2 en_src2 insrc2 chain

* the history nodes start from their common mode, because the operating point of the drawn stage
* needs it
.nodeset v(xrun.ip1)=0.29 v(xrun.in1)=0.29 v(xrun.qp1)=0.29 v(xrun.qn1)=0.29
.nodeset v(xrun.ip2)=0.29 v(xrun.in2)=0.29 v(xrun.qp2)=0.29 v(xrun.qn2)=0.29 v(xrun.vcm)=0.29
.nodeset v(xreenable.ip1)=0.29 v(xreenable.in1)=0.29 v(xreenable.qp1)=0.29 v(xreenable.qn1)=0.29
.nodeset v(xreenable.ip2)=0.29 v(xreenable.in2)=0.29 v(xreenable.qp2)=0.29 v(xreenable.qn2)=0.29
.nodeset v(xreenable.vcm)=0.29

.control
set num_threads=1
save vsup0 vsup1 xreenable.en xramp.settle xreenable.settle
foreach case run ramp reenable
  save x{$case}.vcm x{$case}.ip1 x{$case}.in1 x{$case}.qp1 x{$case}.qn1
  save x{$case}.ip2 x{$case}.in2 x{$case}.qp2 x{$case}.qn2
  foreach cell gm_i1 gm_q1 gm_i2 gm_q2
    save x{$case}.x{$cell}.xcore.gnp x{$case}.x{$cell}.xcore.gnn
    save x{$case}.x{$cell}.xcore.gpp x{$case}.x{$cell}.xcore.gpn
    save x{$case}.x{$cell}.xcore.nbias x{$case}.x{$cell}.xcore.pbias
  end
end

tran 2n 17.5u 0 20n

* settled values from the running copy's operating point
let cm_run = (v(xrun.ip1)[0] + v(xrun.in1)[0]) / 2 - v(xrun.vcm)[0]
if abs(cm_run) gt 0.025
  echo "enable: error: the running copy's history common mode is off its reference"
  quit 1
end
foreach cell gm_i1 gm_q1 gm_i2 gm_q2
  foreach node gnp gnn gpp gpn nbias pbias
    let settled_{$cell}_{$node} = v(xrun.x{$cell}.xcore.{$node})[0]
  end
end
let supply = v(vsup0)[0]

* start of each case: the supply at 95%, and the second rising edge of EN
let level = 0.95 * supply
let start_ramp = vecmin(time + 1 * (v(vsup1) lt level))
let level = 0.5 * supply
let start_reenable = vecmin(time + 1 * ((time lt 3u) or (v(xreenable.en) lt level)))
let low_reenable = vecmax(v(xreenable.en) * (time gt 2u) * (time lt 4.5u))
let end = length(time) - 1
if start_ramp gt time[end] or start_reenable gt time[end] or low_reenable gt 0.1
  echo "enable: error: a case has no start instant"
  quit 1
end

* last point outside the band after the start, over every history pair, then over every gate
foreach case ramp reenable
  let start = start_{$case}
  let after = time ge start
  let vcm = v(x{$case}.vcm)
  let outside = 0 * time
  let error = (v(x{$case}.ip1) + v(x{$case}.in1)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(x{$case}.qp1) + v(x{$case}.qn1)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(x{$case}.ip2) + v(x{$case}.in2)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(x{$case}.qp2) + v(x{$case}.qn2)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let t_cm = time[end] - start
  if outside[end] eq 0
    let t_cm = vecmax(outside * (time - start))
  end
  if t_cm gt time[end] - start - 1u
    let t_cm = time[end] - start
  end
  let t_cm_{$case}_us = 1e6 * t_cm
  let value = t_cm_{$case}_us
  echo "t_cm_{$case}_us = $&value"

  * a gate counts as settled anywhere between its bias node and the running copy's offset from it, within
  * 5 mV. that offset is the pull of the simulator's 1 nS shunt through the MOS resistor (8 mV at tt),
  * which the bypass removes and which then returns over the resistor's time constant.
  let outside = 0 * time
  foreach cell gm_i1 gm_q1 gm_i2 gm_q2
    foreach bias nbias pbias
      let error = v(x{$case}.x{$cell}.xcore.{$bias}) - settled_{$cell}_{$bias}
      let outside = outside or (after and (abs(error) gt 0.005))
    end
    foreach gate gnp gnn
      let shunted = settled_{$cell}_{$gate} - settled_{$cell}_nbias
      let error = v(x{$case}.x{$cell}.xcore.{$gate}) - v(x{$case}.x{$cell}.xcore.nbias) - shunted / 2
      let outside = outside or (after and (abs(error) gt abs(shunted) / 2 + 0.005))
    end
    foreach gate gpp gpn
      let shunted = settled_{$cell}_{$gate} - settled_{$cell}_pbias
      let error = v(x{$case}.x{$cell}.xcore.{$gate}) - v(x{$case}.x{$cell}.xcore.pbias) - shunted / 2
      let outside = outside or (after and (abs(error) gt abs(shunted) / 2 + 0.005))
    end
  end
  let t_gate = time[end] - start
  if outside[end] eq 0
    let t_gate = vecmax(outside * (time - start))
  end
  if t_gate gt time[end] - start - 1u
    let t_gate = time[end] - start
  end
  let t_gate_{$case}_us = 1e6 * t_gate
  let value = t_gate_{$case}_us
  echo "t_gate_{$case}_us = $&value"

  * bypass pulse of one cell after the start
  let falling = (time lt start) or (v(x{$case}.settle) gt level)
  let pulse_{$case}_us = 1e6 * (vecmin(time + 1 * falling) - start)
  let value = pulse_{$case}_us
  echo "pulse_{$case}_us = $&value"
end
.endc

.end
