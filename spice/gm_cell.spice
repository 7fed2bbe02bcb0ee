.subckt gm_core VDD VSS EN SETTLE SETTLEB BOOST INP INN OUTP OUTN VBN CMC HALF

* enable
xenbp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* local gate bias, so that each cell charges its own gate networks at enable
* drawn as two halves, so that HALF halves the core's current and gm falls to about 0.62. 45% or less of
* the current lost the common mode at ss_cold, where the CMFB ran out of range
xnb pbias VBN VSS VSS sg13_lv_nmos w=2.5u l=3u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnbh pbias VBN halfsource VSS sg13_lv_nmos w=2.5u l=3u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpd pbias pbias VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.8u pd=42.8u
xpc nbias pbias VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.8u pd=42.8u
xnd nbias nbias VSS VSS sg13_lv_nmos w=12.2u l=3u ng=2 as=4.148p ad=4.148p ps=25.76u pd=25.76u
xclp pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcln nbias enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate bias resistors
* each gate is biased through a short MOS in weak inversion (2.7 to 6.7 MOhm over corners), whose gate
* comes from a replica carrying tens of nA. a poly resistor of that value is an RC line at 3 MHz, and
* its own substrate capacitance took four times the charge per clock of the lumped value.
xrepn ctrln ctrln nbias VSS sg13_lv_nmos w=2.4u l=2u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
xsrcn ctrln pbias VDD VDD sg13_lv_pmos w=1u l=2.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrepp ctrlp ctrlp pbias VDD sg13_lv_pmos w=2.4u l=2u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
xsnkp ctrlp nbias VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* at half current a second pair keeps the replicas' currents, and so the resistors, at their full-current
* value, so that leakage on a gate (the simulator's 1 nS shunt among it) moves it no further than at full
* current: the pmos is in weak inversion at ss_cold, where 14 mV on its gate is 66% more current, which
* is more than the CMFB can take back
xsrcnh srcdrain pbias VDD VDD sg13_lv_pmos w=1u l=2.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnkph snkdrain nbias VSS VSS sg13_lv_nmos w=1u l=25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost
* while BOOST is high, a device on the same gate voltage with 15 (nmos) and 28 (pmos) times the
* conductance parallels each gate bias resistor, so that the gates follow a rising supply. its gate is
* switched rather than its channel, because a series switch conducts poorly on the bias nodes while the
* supply is low. the cross-coupled pair's gates keep up without one, and a junction there would lower rout
xbinvp boostb BOOST VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbinvn boostb BOOST VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbtnn boostn BOOST ctrln VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbtnp boostn boostb ctrln VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbton boostn boostb VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbtpn boostp BOOST ctrlp VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbtpp boostp boostb ctrlp VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbtop boostp BOOST VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbnp gnp boostn nbias VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbnn gnn boostn nbias VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbpp gpp boostp pbias VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xbpn gpn boostp pbias VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* positive half
xccnp INP gnp cap_cmim w=31u l=31u
xccpp INP gpp cap_cmim w=27u l=27u
xrnp gnp ctrln nbias VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrpp gpp ctrlp pbias VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate load, which keeps the input near 0.55 pF of stage 1's history capacitance
* the top plate is on VSS, so the cap's series node stays off the gate
xcgnp VSS gnp cap_cmim w=10.4u l=10.4u
xcgpp VSS gpp cap_cmim w=12.65u l=12.65u
* gate bypass
* near 0.8 V both bias nodes sit close to mid-supply, where neither switch polarity is fully on, so the
* pmos gate gets an nmos and a pmos switch, the pmos in its own well on pbias to remove the body effect
xsnp gnp SETTLE nbias VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnp gpp SETTLE pbias VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xspp gpp SETTLEB pbias pbias sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wide for a low Vdsat, so that 50 mV of headroom is left at ff, 1.08 V and 85 C, where VCM follows the
* supply down while Vdsat is highest
xmnp OUTP gnp VSS VSS sg13_lv_nmos w=14u l=3u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xmpp OUTP gpp VDD VDD sg13_lv_pmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.7u pd=30.7u
xmcmp OUTP CMC VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
* cross-coupled caps cancel the overlap feedback, which would load the driving node
xnenp OUTN gnp cap_cmim w=1.4u l=1.4u
xnepp OUTN gpp cap_cmim w=2.4u l=2.4u

* negative half
xccnn INN gnn cap_cmim w=31u l=31u
xccpn INN gpn cap_cmim w=27u l=27u
xrnn gnn ctrln nbias VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrpn gpn ctrlp pbias VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcgnn VSS gnn cap_cmim w=10.4u l=10.4u
xcgpn VSS gpn cap_cmim w=12.65u l=12.65u
xsnn gnn SETTLE nbias VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnn gpn SETTLE pbias VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xspn gpn SETTLEB pbias pbias sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnn OUTN gnn VSS VSS sg13_lv_nmos w=14u l=3u ng=2 as=4.76p ad=4.76p ps=29.36u pd=29.36u
xmpn OUTN gpn VDD VDD sg13_lv_pmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.7u pd=30.7u
xmcmn OUTN CMC VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
* overlap neutralization
xnenn OUTP gnn cap_cmim w=1.4u l=1.4u
xnepn OUTP gpn cap_cmim w=2.4u l=2.4u

* cross-coupled pair
* the core nmos has a gm/gds near 35, and twice its length gained under 20%, so about half of the output
* conductance is cancelled here instead. the gates are ac-coupled and biased from nbias, so the pair gives
* no positive feedback at dc. 0.4 um wide, because that width keeps rout flat over the corners
xxp OUTP gxp VSS VSS sg13_lv_nmos w=0.4u l=3u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xxn OUTN gxn VSS VSS sg13_lv_nmos w=0.4u l=3u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcxp OUTN gxp cap_cmim w=8.2u l=8.2u
xcxn OUTP gxn cap_cmim w=8.2u l=8.2u
xrxp gxp ctrln nbias VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrxn gxn ctrln nbias VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire load
cwcmc CMC VSS 10f

* half current
* HALF opens the source of the bias sink's second half and closes the drains of the replicas' second pair.
* the gates stay on their bias, because a pass gate on VBN is in weak inversion at ss_cold and the
* simulator's shunt then pulls the gate down. the sink's switch is wide, so that its drop moves the half's
* current by under 1%; the replicas carry tens of nA, so theirs are small. the replicas' switches sit at
* the drains, so that an open one leaves its node on a conducting channel rather than floating, which the
* whole filter's operating point at ss_cold needs
xhinvp full HALF VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhinvn full HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhcore halfsource full VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xhsrc ctrln full srcdrain VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhsnk ctrlp HALF snkdrain VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends gm_core

.subckt gm_cmfb VDD VSS EN OUTP OUTN VBN VBC VCM CMC HALF

* tail bias
xnt tail VBC VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xptd tail tail VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* sensing pairs
xt1 s1 tail VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xt2 s2 tail VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsp sense OUTP s1 s1 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp reference VCM s1 s1 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn sense OUTN s2 s2 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrn reference VCM s2 s2 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output mirrors, twice the sensed current less the reference current
xda sense sense VSS VSS sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna CMC sense VSS VSS sg13_lv_nmos w=4u l=3u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdr reference reference VSS VSS sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr return reference VSS VSS sg13_lv_nmos w=2u l=3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr return return VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xpm CMC return VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* drawn as the core's current sources, so that CMC copies its own current onto them 1:1. at half current
* a second one joins it and the core's sources take half of CMC's current, so the balance copy stays
* whole, and the loop gain halves where the 4/8 stage's X nodes load the core less than cs_stage does.
* its drain is the switched end, so that at full current it sits on VDD through its own channel
xdp CMC CMC VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdph diodedrain CMC VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* balance point, set by a copy of the core current rather than by the tail current
* xnx is sized from simulation with the 1 nS simulator shunt removed, which leaves the output common
* mode within 1.7 mV of VCM at full current and within 5.7 mV at half, at tt, ss_cold and ff_hot
xtc CMC tail VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xnx CMC VBN VSS VSS sg13_lv_nmos w=2.6u l=3u as=0.884p ad=0.884p ps=5.88u pd=5.88u

* disable clamps
xclt tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclr return EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclc CMC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half current: HALF closes the second diode's drain onto CMC, through a switch whose drop is a few mV
xhinvp full HALF VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhinvn full HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhcmfb CMC full diodedrain VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends gm_cmfb

.subckt gm_cell VDD VSS EN SETTLE SETTLEB BOOST INP INN OUTP OUTN VBN VBC VCM HALF
* HALF halves the core's current, and gm falls to about 0.62
xcore VDD VSS EN SETTLE SETTLEB BOOST INP INN OUTP OUTN VBN cmc HALF gm_core
xcmfb VDD VSS EN OUTP OUTN VBN VBC VCM cmc HALF gm_cmfb
.ends gm_cell
