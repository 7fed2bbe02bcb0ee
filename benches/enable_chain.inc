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

xbias vsup 0 en iref vbn vbc vcm settle settleb boost bias
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f
cwsettle settle 0 150f
cwsettleb settleb 0 150f
cwboost boost 0 150f

* inputs at the mixer common mode through 1 kOhm per leg
rinp insrc inp 1k
rinn insrc inn 1k

* stage 1, trim code 16
xgm_i1 vsup 0 en settle settleb boost inp inn ip1 in1 vbn vbc vcm 0 gm_cell
xgm_q1 vsup 0 en settle settleb boost insrc insrc qp1 qn1 vbn vbc vcm 0 gm_cell
xstage1 0 ip1 qp1 in1 qn1 en 0 0 0 0 0 0 0 vsup cs_stage

* stage 2 with its balance caps and the SAR load
xgm_i2 vsup 0 en settle settleb boost ip1 in1 ip2 in2 vbn vbc vcm 0 gm_cell
xgm_q2 vsup 0 en settle settleb boost qp1 qn1 qp2 qn2 vbn vbc vcm 0 gm_cell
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

* SG13G2 MOS stop the long ramp records on a time step too small at the project's tolerance, at edges of
* the slope detector that change from run to run, so this bench tightens it
.option reltol=1e-4

* one chain serves every case. supply and EN rise together from initial times VDD to VDD over ramp,
* then EN is at low times VDD from fall to rise. the defaults hold the chain running for the
* operating point that the cases are read against.
.param initial=1 ramp=10n fall=20n rise=100n low=1
vsup vsup 0 pwl(0 {initial*vdd} {ramp} {vdd})
ven en_src 0 pwl(0 {initial*vdd} {ramp} {vdd} {fall} {vdd} {fall+50n} {low*vdd} {rise} {low*vdd} {rise+50n} {vdd})
vin insrc 0 pwl(0 {initial*vdd/2} {ramp} {vdd/2})
xcase vsup en_src insrc chain

* the history nodes start from their common mode, because the operating point of the drawn stage
* needs it
.nodeset v(xcase.ip1)=0.29 v(xcase.in1)=0.29 v(xcase.qp1)=0.29 v(xcase.qn1)=0.29
.nodeset v(xcase.ip2)=0.29 v(xcase.in2)=0.29 v(xcase.qp2)=0.29 v(xcase.qn2)=0.29 v(xcase.vcm)=0.29

.control
set num_threads=1
save vsup xcase.en xcase.settle xcase.boost xcase.vcm
save xcase.ip1 xcase.in1 xcase.qp1 xcase.qn1 xcase.ip2 xcase.in2 xcase.qp2 xcase.qn2
foreach cell gm_i1 gm_q1 gm_i2 gm_q2
  save xcase.x{$cell}.xcore.gnp xcase.x{$cell}.xcore.gnn xcase.x{$cell}.xcore.gpp xcase.x{$cell}.xcore.gpn
  save xcase.x{$cell}.xcore.nbias xcase.x{$cell}.xcore.pbias
end

* running operating point, with the pmos gates and pbias taken from the supply, so that a case still on
* its ramp is read against the same gate-source voltages
op
let cm_run = (v(xcase.ip1) + v(xcase.in1)) / 2 - v(xcase.vcm)
if abs(cm_run) gt 0.025
  echo "enable: error: the running operating point's history common mode is off its reference"
  quit 1
end
let supply = v(vsup)
foreach cell gm_i1 gm_q1 gm_i2 gm_q2
  foreach node gnp gnn nbias
    let settled_{$cell}_{$node} = v(xcase.x{$cell}.xcore.{$node})
  end
  foreach node gpp gpn pbias
    let settled_{$cell}_{$node} = supply - v(xcase.x{$cell}.xcore.{$node})
  end
end
set running = $curplot

foreach index $indices
  set case = $cases[$index]
  alterparam initial=$initials[$index]
  alterparam ramp=$ramps[$index]
  alterparam fall=$falls[$index]
  alterparam rise=$rises[$index]
  alterparam low=$lows[$index]
  reset
  tran 2n $stops[$index] 0 $steps[$index]
  let end = length(time) - 1
  let supply = {$running}.supply

  * start at the later of VDD at 95% and the last rising edge of EN
  let level = 0.95 * supply
  let supply_up = vecmin(time + 1 * (v(vsup) lt level))
  let level = 0.5 * supply
  let start = supply_up
  let enabled = vecmax(time * (v(xcase.en) lt level))
  if enabled gt start
    let start = enabled
  end
  if start gt time[end] - 6u
    echo "enable: error: case $case has no start instant"
    quit 1
  end
  if $lows[$index] eq 0
    let disabled = vecmax(v(xcase.en) * (time gt $falls[$index] + 200n) * (time lt $rises[$index]))
    if disabled gt 0.1 * supply
      echo "enable: error: EN does not go low in case $case"
      quit 1
    end
  end
  let after = time ge start

  * end of the gate bypass, which must come early enough for the record to show what follows it. a
  * bypass still on at the end of the record is an error, never a settled gate
  let bypassed = after and (v(xcase.settle) gt level)
  let release = vecmax(time * bypassed)
  if release lt start
    let release = start
  end
  if release gt time[end] - 5u
    echo "enable: error: SETTLE is not released 5 us before the end of case $case"
    quit 1
  end
  let value = 1e6 * (release - start) + 0
  echo "settle_{$case}_us = $&value"

  * end of the boost, which must come inside the record
  let boosted = after and (v(xcase.boost) gt level)
  let boost_end = vecmax(time * boosted)
  if boost_end lt start
    let boost_end = start
  end
  if boost_end gt time[end] - 5u
    echo "enable: error: BOOST is not released 5 us before the end of case $case"
    quit 1
  end
  let value = 1e6 * (boost_end - start) + 0
  echo "boost_{$case}_us = $&value"

  * last point outside the band after the start, over every history pair, then over every gate
  let vcm = v(xcase.vcm)
  let outside = 0 * time
  let error = (v(xcase.ip1) + v(xcase.in1)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(xcase.qp1) + v(xcase.qn1)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(xcase.ip2) + v(xcase.in2)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let error = (v(xcase.qp2) + v(xcase.qn2)) / 2 - vcm
  let outside = outside or (after and (abs(error) gt 0.025))
  let t_cm = time[end] - start
  if outside[end] eq 0
    let t_cm = vecmax(outside * (time - start))
  end
  if t_cm gt time[end] - start - 1u
    let t_cm = time[end] - start
  end
  let value = 1e6 * t_cm + 0
  echo "t_cm_{$case}_us = $&value"

  * a gate counts as settled anywhere between its bias node and the running offset from it, within
  * 5 mV, and never while it is bypassed. that offset is the pull of the simulator's 1 nS shunt through
  * the MOS resistor (8 mV at tt), which the bypass and the boost remove and which then returns over the
  * resistor's time constant.
  let outside = bypassed
  foreach cell gm_i1 gm_q1 gm_i2 gm_q2
    let nbias = v(xcase.x{$cell}.xcore.nbias)
    let pbias = v(vsup) - v(xcase.x{$cell}.xcore.pbias)
    let error = nbias - {$running}.settled_{$cell}_nbias
    let outside = outside or (after and (abs(error) gt 0.005))
    let error = pbias - {$running}.settled_{$cell}_pbias
    let outside = outside or (after and (abs(error) gt 0.005))
    foreach gate gnp gnn
      let shunted = {$running}.settled_{$cell}_{$gate} - {$running}.settled_{$cell}_nbias
      let error = v(xcase.x{$cell}.xcore.{$gate}) - nbias - shunted / 2
      let outside = outside or (after and (abs(error) gt abs(shunted) / 2 + 0.005))
    end
    foreach gate gpp gpn
      let shunted = {$running}.settled_{$cell}_{$gate} - {$running}.settled_{$cell}_pbias
      let error = v(vsup) - v(xcase.x{$cell}.xcore.{$gate}) - pbias - shunted / 2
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
  let value = 1e6 * t_gate + 0
  echo "t_gate_{$case}_us = $&value"
end
.endc
