.subckt cs_stage_octal VSS XIP YIP XQP YQP XIN YIN XQN YQN PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH1O PH3O PH5O PH7O MERGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* history capacitors
* X and Y are each half of a merged node that matches stage 1's extracted history node with its loads, so X
* leaves room for the Gm output (54 fF at tt) and Y for the 100 fF SAR cap
xhold_xip XIP VSS cap_cmim w=24.05u l=24.05u
xhold_yip YIP VSS cap_cmim w=23.41u l=23.41u
xhold_xqp XQP VSS cap_cmim w=24.05u l=24.05u
xhold_yqp YQP VSS cap_cmim w=23.41u l=23.41u
xhold_xin XIN VSS cap_cmim w=24.05u l=24.05u
xhold_yin YIN VSS cap_cmim w=23.41u l=23.41u
xhold_xqn XQN VSS cap_cmim w=24.05u l=24.05u
xhold_yqn YQN VSS cap_cmim w=23.41u l=23.41u

* estimated wire loads, history nodes
* cs_stage's extraction adds 66 to 71 fF a node, and each node here reaches eight switches and a split array
cwire_xip XIP VSS 70f
cwire_yip YIP VSS 70f
cwire_xqp XQP VSS 70f
cwire_yqp YQP VSS 70f
cwire_xin XIN VSS 70f
cwire_yin YIN VSS 70f
cwire_xqn XQN VSS 70f
cwire_yqn YQN VSS 70f

* x-y switches
* closed in the 4/4 mode, so X and Y form one node and the Y nodes see only the even banks through X
* the rotation switch's size settles Y on X within a fraction of a nanosecond and loads both sides alike
xmerge_ip XIP MERGE YIP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmerge_qp XQP MERGE YQP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmerge_in XIN MERGE YIN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmerge_qn XQN MERGE YQN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rotating banks
xbank0 B0 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank1 B1 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank2 B2 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank3 B3 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank4 B4 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank5 B5 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank6 B6 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank
xbank7 B7 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 cs_stage_octal_bank

* rotation switches, bank m on node (m + k - 1) mod 8 in phase k
* cs_stage's switch size, so the on-resistance and the junctions per switch are those of stage 1
* the odd banks take their odd phases from lines of their own, held low in the 4/4 mode

xrot1_0 XIP PH1 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_1 YIP PH1O B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_2 XQP PH1 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_3 YQP PH1O B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_4 XIN PH1 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_5 YIN PH1O B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_6 XQN PH1 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot1_7 YQN PH1O B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot2_0 YIP PH2 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_1 XQP PH2 B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_2 YQP PH2 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_3 XIN PH2 B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_4 YIN PH2 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_5 XQN PH2 B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_6 YQN PH2 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot2_7 XIP PH2 B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot3_0 XQP PH3 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_1 YQP PH3O B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_2 XIN PH3 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_3 YIN PH3O B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_4 XQN PH3 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_5 YQN PH3O B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_6 XIP PH3 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot3_7 YIP PH3O B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot4_0 YQP PH4 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_1 XIN PH4 B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_2 YIN PH4 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_3 XQN PH4 B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_4 YQN PH4 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_5 XIP PH4 B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_6 YIP PH4 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot4_7 XQP PH4 B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot5_0 XIN PH5 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_1 YIN PH5O B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_2 XQN PH5 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_3 YQN PH5O B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_4 XIP PH5 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_5 YIP PH5O B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_6 XQP PH5 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot5_7 YQP PH5O B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot6_0 YIN PH6 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_1 XQN PH6 B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_2 YQN PH6 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_3 XIP PH6 B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_4 YIP PH6 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_5 XQP PH6 B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_6 YQP PH6 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot6_7 XIN PH6 B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot7_0 XQN PH7 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_1 YQN PH7O B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_2 XIP PH7 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_3 YIP PH7O B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_4 XQP PH7 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_5 YQP PH7O B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_6 XIN PH7 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot7_7 YIN PH7O B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xrot8_0 YQN PH8 B0 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_1 XIP PH8 B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_2 YIP PH8 B2 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_3 XQP PH8 B3 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_4 YQP PH8 B4 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_5 XIN PH8 B5 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_6 YIN PH8 B6 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrot8_7 XQN PH8 B7 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dummy gate load
* an odd-phase line drives four switches and an even-phase line eight, so each odd line carries the gate
* charge of four more switches. A 14 um gate over a channel at VSS draws the charge of four 4 um switches
* at 0.3 V (7.2 fC each at tt) up to VDD
xdummy_ph1 VSS PH1 VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph3 VSS PH3 VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph5 VSS PH5 VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph7 VSS PH7 VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph1o VSS PH1O VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph3o VSS PH3O VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph5o VSS PH5O VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
xdummy_ph7o VSS PH7O VSS VSS sg13_lv_nmos w=14u l=0.13u as=4.76p ad=4.76p ps=28.68u pd=28.68u
.ends

.subckt cs_stage_octal_bank TOP VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* fixed part
* cut so that the bank with its eight rotation switches and estimated wiring equals cs_stage's extracted bank
xfixed TOP VSS cap_cmim w=17.31u l=17.31u

* estimated wire load, bank line
* twice the reach of cs_stage's bank line (19 to 25 fF in its extraction), since it runs to eight switches
cwire TOP VSS 40f

* binary trim units, one MIM of 1, 2, 4, 8 and 16 units' area per bit, with cs_stage's trim switches
* a unit is cs_stage's 1.66 um square
* each bit's wire load stands for the unit tabs and bit wiring that cs_stage's extraction adds, fitted so the
* steps match its extracted bank
* unselected units float, so a deck needs a DC shunt such as rshunt for its operating point to converge
xtrim0 TOP TRIM0 BIT0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit0 BIT0 VSS cap_cmim w=1.66u l=1.66u
cwire0 BIT0 VSS 0.37f

xtrim1 TOP TRIM1 BIT1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit1 BIT1 VSS cap_cmim w=2.35u l=2.345u
cwire1 BIT1 VSS 2.55f

xtrim2 TOP TRIM2 BIT2 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xunit2 BIT2 VSS cap_cmim w=3.32u l=3.32u
cwire2 BIT2 VSS 4.58f

xtrim3 TOP TRIM3 BIT3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xunit3 BIT3 VSS cap_cmim w=4.7u l=4.69u
cwire3 BIT3 VSS 10.41f

xtrim4 TOP TRIM4 BIT4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xunit4 BIT4 VSS cap_cmim w=6.64u l=6.64u
cwire4 BIT4 VSS 24.15f
.ends
