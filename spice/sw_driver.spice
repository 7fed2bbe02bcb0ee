.subckt sw_driver VDD VSS EN S1 S2 S3 S4 T1 T2 T3 T4 T5 T6 T7 T8 T1O T3O T5O T7O MERGE PH1 PH2 PH3 PH4 OPH1 OPH2 OPH3 OPH4 OPH5 OPH6 OPH7 OPH8 OPH1O OPH3O OPH5O OPH7O XYGATE

* stage 1, each phase waits for the previous one
xphase1 VDD VSS EN S1 PH4 PH1 sw_driver_phase
xphase2 VDD VSS EN S2 PH1 PH2 sw_driver_phase
xphase3 VDD VSS EN S3 PH2 PH3 sw_driver_phase
xphase4 VDD VSS EN S4 PH3 PH4 sw_driver_phase

* stage 2, each phase waits for every line of either phase that can precede it
* an odd phase follows the phase before it in the 4/8 mode and the odd phase before that in the 4/4 mode
xwait1 VDD VSS OPH7 OPH7O OPH8 CLEAR1 sw_driver_wait3
xwait2 VDD VSS OPH1 OPH1O CLEAR2 sw_driver_wait2
xwait3 VDD VSS OPH1 OPH1O OPH2 CLEAR3 sw_driver_wait3
xwait4 VDD VSS OPH3 OPH3O CLEAR4 sw_driver_wait2
xwait5 VDD VSS OPH3 OPH3O OPH4 CLEAR5 sw_driver_wait3
xwait6 VDD VSS OPH5 OPH5O CLEAR6 sw_driver_wait2
xwait7 VDD VSS OPH5 OPH5O OPH6 CLEAR7 sw_driver_wait3
xwait8 VDD VSS OPH7 OPH7O CLEAR8 sw_driver_wait2

* lines, the two of an odd phase sharing its wait
xline1 VDD VSS EN T1 CLEAR1 OPH1 sw_driver_line
xline1o VDD VSS EN T1O CLEAR1 OPH1O sw_driver_line
xline2 VDD VSS EN T2 CLEAR2 OPH2 sw_driver_line
xline3 VDD VSS EN T3 CLEAR3 OPH3 sw_driver_line
xline3o VDD VSS EN T3O CLEAR3 OPH3O sw_driver_line
xline4 VDD VSS EN T4 CLEAR4 OPH4 sw_driver_line
xline5 VDD VSS EN T5 CLEAR5 OPH5 sw_driver_line
xline5o VDD VSS EN T5O CLEAR5 OPH5O sw_driver_line
xline6 VDD VSS EN T6 CLEAR6 OPH6 sw_driver_line
xline7 VDD VSS EN T7 CLEAR7 OPH7 sw_driver_line
xline7o VDD VSS EN T7O CLEAR7 OPH7O sw_driver_line
xline8 VDD VSS EN T8 CLEAR8 OPH8 sw_driver_line

* x-y switch gates, MERGE buffered
xmerge_n1 MERGE_B MERGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmerge_p1 MERGE_B MERGE VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmerge_n2 XYGATE MERGE_B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmerge_p2 XYGATE MERGE_B VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* estimated wire loads
* stage 1's lines reach one cs_stage, stage 2's run along the octal stage's switch rows
cwire_ph1 PH1 VSS 20f
cwire_ph2 PH2 VSS 20f
cwire_ph3 PH3 VSS 20f
cwire_ph4 PH4 VSS 20f
cwire_oph1 OPH1 VSS 40f
cwire_oph2 OPH2 VSS 40f
cwire_oph3 OPH3 VSS 40f
cwire_oph4 OPH4 VSS 40f
cwire_oph5 OPH5 VSS 40f
cwire_oph6 OPH6 VSS 40f
cwire_oph7 OPH7 VSS 40f
cwire_oph8 OPH8 VSS 40f
cwire_oph1o OPH1O VSS 40f
cwire_oph3o OPH3O VSS 40f
cwire_oph5o OPH5O VSS 40f
cwire_oph7o OPH7O VSS 40f
cwire_xygate XYGATE VSS 40f
.ends

.subckt sw_driver_phase VDD VSS EN S PREV PH

* previous gate low
* PREV must be tapped at the far end of the previous phase line, so the wait covers its RC delay
* the weak long pull-up keeps the trip point low and sets most of the gap
xsense_n CLEAR PREV VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_p CLEAR PREV VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xline VDD VSS EN S CLEAR PH sw_driver_line
.ends

.subckt sw_driver_wait2 VDD VSS PREV1 PREV2 CLEAR

* both previous lines low
* the series pull-ups are sized so the gap matches stage 1's single pull-up, and the three-line wait, which
* also drives two lines, gets the wider ones
xsense_n1 CLEAR PREV1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_n2 CLEAR PREV2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_p1 STACK PREV1 VDD VDD sg13_lv_pmos w=0.3u l=0.17u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_p2 CLEAR PREV2 STACK VDD sg13_lv_pmos w=0.3u l=0.17u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt sw_driver_wait3 VDD VSS PREV1 PREV2 PREV3 CLEAR

* all three previous lines low
xsense_n1 CLEAR PREV1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_n2 CLEAR PREV2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_n3 CLEAR PREV3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_p1 STACK1 PREV1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xsense_p2 STACK2 PREV2 STACK1 VDD sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xsense_p3 CLEAR PREV3 STACK2 VDD sg13_lv_pmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
.ends

.subckt sw_driver_line VDD VSS EN S CLEAR PH

* enable
xnand_n1 GATE_B S STACK1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnand_n2 STACK1 CLEAR STACK2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnand_n3 STACK2 EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnand_p1 GATE_B S VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_p2 GATE_B CLEAR VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnand_p3 GATE_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gate buffer
xbuf1_n DRIVE_A GATE_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbuf1_p DRIVE_A GATE_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbuf2_n DRIVE_B DRIVE_A VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbuf2_p DRIVE_B DRIVE_A VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbuf3_n PH DRIVE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuf3_p PH DRIVE_B VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends
