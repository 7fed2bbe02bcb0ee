.subckt bias VDD VSS EN IREF VBN VBC VCM SETTLE SETTLEB BOOST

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

* current-ready comparator
* a copy of the beta multiplier with 1.2 times its degeneration. its degenerated side carries more below
* about 80% of the running current and holds short high
xrdya short VBN VSS VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrdyb mirror VBN degenerated VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrdyc mirror VBN degenerated VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrdyd mirror VBN degenerated VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrdye mirror VBN degenerated VSS sg13_lv_nmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrdyr degenerated VSS VSS rppd w=1u l=180u
xrdyp mirror mirror top VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdyo short mirror top VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* short is clamped low while disabled, because a clamp to VDD feeds the switched-off top through xrdyo
xcls short enb VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrdyi ready short VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrdyj ready short VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrdyk waiting ready VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xrdyl waiting ready VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* supply slope detector
* each sense cap drives its diode with C dV/dt, and a mirror of the diode is set against a copy of the bias
* current. calm falls while VDD rises faster than 13, 28 and 48 mV/us (ss_cold, tt, ff_hot) and holds
* SETTLE. still falls above 0.47, 0.58 and 0.78 mV/us and raises BOOST.
xcrh VDD sense_hard cap_cmim w=18u l=18u
* wide enough to stay in weak inversion at its threshold, so that calm returns within about n UT over the
* threshold slope (1 to 2 us) after a ramp ends
xdrh sense_hard sense_hard VSS VSS sg13_lv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmhard calm sense_hard VSS VSS sg13_lv_nmos w=2.2u l=4u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xrefh calm vbp top VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrs VDD sense_soft cap_cmim w=30u l=30u
* long and narrow, so that the leakage of xmsoft at 85 C stays under its reference
xdrs sense_soft sense_soft VSS VSS sg13_lv_nmos w=0.15u l=80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sized from simulation at the three corners, since the ratio to the narrow diode is not its w/l
xmsoft still sense_soft VSS VSS sg13_lv_nmos w=6.25u l=10u as=2.125p ad=2.125p ps=13.18u pd=13.18u
xrefs still vbp top VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* both comparators are clamped low while disabled, for the same reason as short
xclh calm enb VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclst still enb VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* settle delay
* about 1/40 of the bias current charges xcdly in about 2 us. the resets are long to keep their leakage
* at 85 C well under that current
xdly delayed vbp top VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcdly delayed VSS cap_cmim w=12u l=12u
xdis delayed enb VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrss delayed waiting VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* settle outputs
* late is high until the delay has run and while calm is low, so a fast ramp does not restart the delay.
* long gates keep the crowbar current small on the slow edges of delayed and calm
xholdpa late delayed VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xholdpb late calm VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xholdna late delayed series VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdnb series calm VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsetbp SETTLEB late VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetbn SETTLEB late VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetp SETTLE SETTLEB VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetn SETTLE SETTLEB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost output
* the first two stages square up the slow edge of still. the last is weak, because a fast fall of BOOST
* kicks nbias in every gm cell by up to 5 mV. xcquiet and xcmoving slow the internal edges, since
* ngspice stopped on a time step too small in 2 of 12 ramp records when these nodes switched bare
xbsap quiet still VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsan quiet still VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbsbp moving quiet VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsbn moving quiet VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcquiet quiet VSS cap_cmim w=5u l=5u
xcmoving moving VSS cap_cmim w=5u l=5u
xbstp BOOST moving VDD VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbstn BOOST moving VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends bias
