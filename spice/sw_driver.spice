.subckt sw_driver VDD VSS EN S1 S2 S3 S4 PH1 PH2 PH3 PH4

* each phase waits for the previous one
xphase1 VDD VSS EN S1 PH4 PH1 sw_driver_phase
xphase2 VDD VSS EN S2 PH1 PH2 sw_driver_phase
xphase3 VDD VSS EN S3 PH2 PH3 sw_driver_phase
xphase4 VDD VSS EN S4 PH3 PH4 sw_driver_phase

* estimated wire loads, phase lines to both stages
cwire_ph1 PH1 VSS 40f
cwire_ph2 PH2 VSS 40f
cwire_ph3 PH3 VSS 40f
cwire_ph4 PH4 VSS 40f
.ends

.subckt sw_driver_phase VDD VSS EN S PREV PH

* previous gate low
* PREV must be tapped at the far end of the previous phase line, so the wait covers its RC delay
* the weak long pull-up keeps the trip point low and sets most of the gap
xsense_n CLEAR PREV VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_p CLEAR PREV VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
