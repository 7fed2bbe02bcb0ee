.subckt bias VDD VSS EN IREF VBN VBC VCM SETTLE SETTLEB

* enable buffers
xenbp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xenhp enh enb VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenhn enh enb VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* supply header, so that no branch leaks while disabled
xhead top enb VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* beta multiplier
xm1 VBN VBN VSS VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2a vbp VBN src VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2b vbp VBN src VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2c vbp VBN src VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2d vbp VBN src VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrs src VSS VSS rppd w=1u l=150u
xm3 VBN vbp top VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 vbp vbp top VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
xsup sense enb VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsdn sense VBN VSS VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsoff sense enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xkick vbp sense VBN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable clamp
xcln VBN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* reference current
xpass IREF EN VBC VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmca VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcb VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcc VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcd VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmce VBC VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclc VBC enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* common-mode reference
* the follower tracks VDD - Vth,n and about an eighth of it is mixed with the IREF part,
* so VCM falls slightly at ss_cold where IREF times rppd alone would rise
xmv vbv VBC VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvd vbv vbv top VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvs VCM vbv top VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx top enh track VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrt track VCM VSS rppd w=0.5u l=2608u
xrg VCM VSS VSS rppd w=0.5u l=364u
xcv VCM VSS cap_cmim w=26u l=26u

* settle pulse for the gm cells' gate bypass
xrdly EN delayed VSS rppd w=0.5u l=2920u
xcdly delayed VSS cap_cmim w=36.5u l=36.5u
xdis delayed enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdlyp late delayed VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdlyn late delayed VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsetbp SETTLEB late VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetbn SETTLEB late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetp SETTLE SETTLEB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsetn SETTLE SETTLEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
