* native_if_filter top level

.subckt nif_top VDD VSS CLK EN IREF INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* bias
xbias VDD VSS EN IREF vbn vbc vcm settle settleb boost bias

* stage 1
xgm_i1 VDD VSS EN settle settleb boost INIP ININ ip1 in1 vbn vbc vcm gm_cell
xgm_q1 VDD VSS EN settle settleb boost INQP INQN qp1 qn1 vbn vbc vcm gm_cell
xstage1 VSS ip1 qp1 in1 qn1 ph1 ph2 ph3 ph4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage

* stage 2
xgm_i2 VDD VSS EN settle settleb boost ip1 in1 OUTIP OUTIN vbn vbc vcm gm_cell
xgm_q2 VDD VSS EN settle settleb boost qp1 qn1 OUTQP OUTQN vbn vbc vcm gm_cell
xstage2 VSS OUTIP OUTQP OUTIN OUTQN ph1 ph2 ph3 ph4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage

* stage 2 carries the 0.56 pF that stage 2's Gm input puts on stage 1, less the 100 fF SAR cap
xbalance_ip OUTIP VSS cap_cmim w=17.5u l=17.5u
xbalance_qp OUTQP VSS cap_cmim w=17.5u l=17.5u
xbalance_in OUTIN VSS cap_cmim w=17.5u l=17.5u
xbalance_qn OUTQN VSS cap_cmim w=17.5u l=17.5u

* phases
xrotator CLK EN s1 s2 s3 s4 VDD VSS rotator
xdriver VDD VSS EN s1 s2 s3 s4 ph1 ph2 ph3 ph4 sw_driver

.ends nif_top
