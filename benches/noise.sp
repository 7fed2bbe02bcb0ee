* noise: stage-1 Gm cell into its static stage, loaded by stage 2

.param incm = {vdd/2}

vdd vdd 0 {vdd}
.include benches/reference.inc
xbias vdd 0 vdd iref vbn vbc vcm settle settleb boost bias

* differential stimulus; the mixer's 1 kOhm is kept out of the noise
vcm_in cm 0 {incm}
vsig sig 0 dc 0 ac 1
eip srcip cm sig 0 0.5
ein srcin cm sig 0 -0.5
rip srcip inip 1k noisy=0
rin srcin inin 1k noisy=0

* stage 1 with phase 1 held, trim code 16
xgm_i vdd 0 vdd settle settleb boost inip inin ip in vbn vbc vcm 0 gm_cell
xgm_q vdd 0 vdd settle settleb boost cm cm qp qn vbn vbc vcm 0 gm_cell
xstage1 0 ip qp in qn vdd 0 0 0 0 0 0 0 vdd cs_stage
xbalance_ip ip 0 cap_cmim w=8.12u l=8.12u
xbalance_qp qp 0 cap_cmim w=8.12u l=8.12u
xbalance_in in 0 cap_cmim w=8.12u l=8.12u
xbalance_qn qn 0 cap_cmim w=8.12u l=8.12u

* stage 2 as the load
xgm_i2 vdd 0 vdd settle settleb boost ip in ip2 in2 vbn vbc vcm 0 gm_cell
xgm_q2 vdd 0 vdd settle settleb boost qp qn qp2 qn2 vbn vbc vcm 0 gm_cell
xstage2 0 ip2 qp2 in2 qn2 vdd 0 0 0 0 0 0 0 vdd cs_stage

* transconductance probe: a copy whose outputs sit on VCM
xgm_probe vdd 0 vdd settle settleb boost inip inin probe_p probe_n vbn vbc vcm 0 gm_cell
ehold_p probe_p 0 vcm 0 1
ehold_n probe_n 0 vcm 0 1

.options sparse

.control
set num_threads=1
ac lin 3 2.5meg 3.5meg
let gm_side = abs(i(ehold_p) - i(ehold_n))
let gm_us = 1e6*gm_side[1]
echo "gm_us = $&gm_us" > noise.txt
echo "gm_us = $&gm_us"

noise v(ip, in) vsig lin 101 2.5meg 3.5meg
setplot noise2
let vn_gm_uvrms = 1e6*inoise_total
echo "vn_gm_uvrms = $&vn_gm_uvrms" >> noise.txt
echo "vn_gm_uvrms = $&vn_gm_uvrms"
.endc
.end
