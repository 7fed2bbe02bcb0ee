* whole-filter harness with the SAR capacitors held on the outputs
* the deck defines en_src, srcip, srcin, srcqp, srcqn and the params code0..code4

.include benches/harness_filter.inc

* SAR sampling capacitors
xsar_ip outip 0 cap_cmim w=8.12u l=8.12u
xsar_in outin 0 cap_cmim w=8.12u l=8.12u
xsar_qp outqp 0 cap_cmim w=8.12u l=8.12u
xsar_qn outqn 0 cap_cmim w=8.12u l=8.12u
