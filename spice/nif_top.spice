* native_if_filter top level

.subckt nif_top VDD VSS CLK EN IREF INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ MODE SAMPLE

* bias
xbias VDD VSS EN IREF vbn vbc vcm settle settleb boost bias

* stage 1
xgm_i1 VDD VSS EN settle settleb boost INIP ININ ip1 in1 vbn vbc vcm VSS gm_cell
xgm_q1 VDD VSS EN settle settleb boost INQP INQN qp1 qn1 vbn vbc vcm VSS gm_cell
xstage1 VSS ip1 qp1 in1 qn1 ph1 ph2 ph3 ph4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage

* stage 2
* its Gm runs at half current in MODE high, where the 4/8 ring doubles the gain and the X swing.
* it takes the pin, not the rotator's mode flop, so that its bias is known in any operating point
xgm_i2 VDD VSS EN settle settleb boost ip1 in1 xip2 xin2 vbn vbc vcm MODE gm_cell
xgm_q2 VDD VSS EN settle settleb boost qp1 qn1 xqp2 xqn2 vbn vbc vcm MODE gm_cell
xstage2 VSS xip2 OUTIP xqp2 OUTQP xin2 OUTIN xqn2 OUTQN oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8
+ oph1o oph3o oph5o oph7o xygate TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal

* phases
xrotator CLK EN MODE s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 t8 t1o t3o t5o t7o merge SAMPLE VDD VSS rotator
xdriver VDD VSS EN s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 t8 t1o t3o t5o t7o merge ph1 ph2 ph3 ph4
+ oph1 oph2 oph3 oph4 oph5 oph6 oph7 oph8 oph1o oph3o oph5o oph7o xygate sw_driver

.ends nif_top
