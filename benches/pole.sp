* pole: drawn stage at trim code 16 on its own Gm cells, loaded by the next stage's Gm inputs

.param ts=15.625n tedge=5n tr=50p
.param ten={tedge+0.5*ts}
.param incm={vdd/2}
.param kick=60m
.param tkick={tedge+3*ts}

vsup vdd 0 {vdd}

.include benches/reference.inc

* state and driver enable through kit buffers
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

* bias and Gm cells enabled from the operating point on
* the Gm gate bypass is held off, so that the kick reaches the gates whatever the settle timer does
xbuf_on on vdd vdd 0 sg13g2_buf_2
xbuf_settle settle 0 vdd 0 sg13g2_buf_2
xbuf_settleb settleb vdd vdd 0 sg13g2_buf_2
xbias vdd 0 on iref vbn vbc vcm bias_settle bias_settleb bias_boost bias
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* one clock of differential input on I, then the inputs rest at their common mode
vkick kick 0 pwl(0 0 {tkick} 0 {tkick+tr} {kick} {tkick+ts} {kick} {tkick+ts+tr} 0)
bip srcip 0 v = incm + 0.5*v(kick)
bin srcin 0 v = incm - 0.5*v(kick)
vq srcq 0 {incm}
rip srcip inip 1k
rin srcin inin 1k
rqp srcq inqp 1k
rqn srcq inqn 1k

xgm_i vdd 0 on settle settleb 0 inip inin ip in vbn vbc vcm 0 gm_cell
xgm_q vdd 0 on settle settleb 0 inqp inqn qp qn vbn vbc vcm 0 gm_cell
* stage 2's lines idle, as the stage is driven alone
xdriver vdd 0 en s1 s2 s3 s4 0 0 0 0 0 0 0 0 0 0 0 0 0 ph1 ph2 ph3 ph4
+ oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph1o oph3o oph5o oph7o xygate sw_driver
xstage 0 ip qp in qn ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 cs_stage

* the next stage's Gm cells as load, their outputs on a stand-in for stage 2's 1.98 pF history node
xnext_i vdd 0 on settle settleb 0 ip in nip nin vbn vbc vcm 0 gm_cell
xnext_q vdd 0 on settle settleb 0 qp qn nqp nqn vbn vbc vcm 0 gm_cell
xnode_ip nip 0 cap_cmim w=36.2u l=36.2u
xnode_in nin 0 cap_cmim w=36.2u l=36.2u
xnode_qp nqp 0 cap_cmim w=36.2u l=36.2u
xnode_qn nqn 0 cap_cmim w=36.2u l=36.2u

.nodeset v(vcm)=0.29 v(ip)=0.29 v(in)=0.29 v(qp)=0.29 v(qn)=0.29

* tighter than the configuration's tolerances, which read the pole 0.004 high at ss_cold
* a ten times tighter reltol with trtol=1 reads the same as these
.option reltol=1e-4 trtol=7

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
tran 0.1n 640n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata pole.dat v(ip) v(in) v(qp) v(qn)
.endc
.end
