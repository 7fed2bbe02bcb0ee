* whole-filter harness with a resetting SAR on the outputs, one conversion a clock
* the deck defines en_src, srcip, srcin, srcqp, srcqn and the params code0..code4

.include benches/harness_filter.inc

* track and reset gates from the IP's clock
* track falls one gate after the CLK rising edge, ahead of the ring's phases, and rises only once reset is low
xsar_late clk_late clk vbench 0 sg13g2_dlygate4sd3_1
xsar_reset reset clk clk_late vbench 0 sg13g2_and2_1
xsar_track track clk reset vbench 0 sg13g2_nor2_1

* reset level, a copy of the IP's VCM so that the resets draw no charge from it
esar_vcm sar_vcm 0 xdut.vcm 0 1

* SAR sampling capacitors with their track and reset switches
xtrack_ip outip track sar_ip 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrack_in outin track sar_in 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrack_qp outqp track sar_qp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrack_qn outqn track sar_qn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_ip sar_ip reset sar_vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_in sar_in reset sar_vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_qp sar_qp reset sar_vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_qn sar_qn reset sar_vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsar_ip sar_ip 0 cap_cmim w=8.12u l=8.12u
xsar_in sar_in 0 cap_cmim w=8.12u l=8.12u
xsar_qp sar_qp 0 cap_cmim w=8.12u l=8.12u
xsar_qn sar_qn 0 cap_cmim w=8.12u l=8.12u
.nodeset v(sar_ip)=0.29 v(sar_in)=0.29 v(sar_qp)=0.29 v(sar_qn)=0.29
