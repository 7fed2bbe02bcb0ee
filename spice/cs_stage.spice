.subckt cs_stage VSS IP QP IN QN PH1 PH2 PH3 PH4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* history capacitors
* 1.36 pF of MIM per node leaves 0.64 pF of the 2.00 pF history capacitance for the next Gm's coupling input
* (0.56 pF, or its balance cap on stage 2), the Gm output, the switch junctions and the wiring (77 to 81 fF
* in the extraction)
xhold_ip1 IP VSS cap_cmim w=15u l=15u
xhold_ip2 IP VSS cap_cmim w=15u l=15u
xhold_ip3 IP VSS cap_cmim w=15u l=15u
xhold_ip4 IP VSS cap_cmim w=15u l=15u
xhold_qp1 QP VSS cap_cmim w=15u l=15u
xhold_qp2 QP VSS cap_cmim w=15u l=15u
xhold_qp3 QP VSS cap_cmim w=15u l=15u
xhold_qp4 QP VSS cap_cmim w=15u l=15u
xhold_in1 IN VSS cap_cmim w=15u l=15u
xhold_in2 IN VSS cap_cmim w=15u l=15u
xhold_in3 IN VSS cap_cmim w=15u l=15u
xhold_in4 IN VSS cap_cmim w=15u l=15u
xhold_qn1 QN VSS cap_cmim w=15u l=15u
xhold_qn2 QN VSS cap_cmim w=15u l=15u
xhold_qn3 QN VSS cap_cmim w=15u l=15u
xhold_qn4 QN VSS cap_cmim w=15u l=15u

* rotating banks
xbank0 R0 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_bank
xbank1 R1 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_bank
xbank2 R2 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_bank
xbank3 R3 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_bank

* rotation switches, bank m on node (m + k) mod 4 in phase k
xrot1_0 QP PH1 R0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_1 IN PH1 R1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_2 QN PH1 R2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_3 IP PH1 R3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot2_0 IN PH2 R0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_1 QN PH2 R1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_2 IP PH2 R2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_3 QP PH2 R3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot3_0 QN PH3 R0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_1 IP PH3 R1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_2 QP PH3 R2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_3 IN PH3 R3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot4_0 IP PH4 R0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_1 QP PH4 R1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_2 IN PH4 R2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_3 QN PH4 R3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

.subckt cs_stage_bank TOP VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* fixed part, four squares of about 20 units
* the fixed MIM is 78 units rather than 84 because the extraction adds about 6 units to the bank node:
* the rotation and trim switch junctions, the top-plate tabs and 29 to 35 fF of bank-line wiring
xfixed1 TOP VSS cap_cmim w=8.83u l=8.83u
xfixed2 TOP VSS cap_cmim w=8.83u l=8.83u
xfixed3 TOP VSS cap_cmim w=8.83u l=8.83u
xfixed4 TOP VSS cap_cmim w=8.83u l=8.83u

* binary trim units
* each unit's MIM is 4.4 fF rather than 6.06 fF because its top-plate tab, the TopMetal1 fringe and the
* bit wiring add 1.5 to 2.2 fF a unit in the extraction
* unselected units float, so a deck needs a DC shunt such as rshunt for its operating point to converge
xtrim0 TOP TRIM0 BIT0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit0_1 BIT0 VSS cap_cmim w=1.66u l=1.66u

xtrim1 TOP TRIM1 BIT1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit1_1 BIT1 VSS cap_cmim w=1.66u l=1.66u
xunit1_2 BIT1 VSS cap_cmim w=1.66u l=1.66u

xtrim2 TOP TRIM2 BIT2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit2_1 BIT2 VSS cap_cmim w=1.66u l=1.66u
xunit2_2 BIT2 VSS cap_cmim w=1.66u l=1.66u
xunit2_3 BIT2 VSS cap_cmim w=1.66u l=1.66u
xunit2_4 BIT2 VSS cap_cmim w=1.66u l=1.66u

xtrim3 TOP TRIM3 BIT3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xunit3_1 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_2 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_3 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_4 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_5 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_6 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_7 BIT3 VSS cap_cmim w=1.66u l=1.66u
xunit3_8 BIT3 VSS cap_cmim w=1.66u l=1.66u

xtrim4 TOP TRIM4 BIT4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4_1 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_2 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_3 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_4 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_5 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_6 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_7 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_8 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_9 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_10 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_11 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_12 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_13 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_14 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_15 BIT4 VSS cap_cmim w=1.66u l=1.66u
xunit4_16 BIT4 VSS cap_cmim w=1.66u l=1.66u
.ends
