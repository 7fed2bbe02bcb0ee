* whole-filter harness without the SAR: supplies, kit-buffered controls, mixer impedance
* the deck defines en_src, srcip, srcin, srcqp, srcqn and the params code0..code4 and mode

.include spice/nif_top.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

.include benches/reference.inc

* clock, enable and trim through kit buffers
vclk clk_src 0 pulse(0 {vdd} 0.2n 200p 200p 7.6125n 15.625n)
xclk clk clk_src vbench 0 sg13g2_buf_2
xen en en_src vbench 0 sg13g2_buf_1
vcode0 code0 0 {code0*vdd}
vcode1 code1 0 {code1*vdd}
vcode2 code2 0 {code2*vdd}
vcode3 code3 0 {code3*vdd}
vcode4 code4 0 {code4*vdd}
xtrim0 trim0 code0 vbench 0 sg13g2_buf_1
xtrim1 trim1 code1 vbench 0 sg13g2_buf_1
xtrim2 trim2 code2 vbench 0 sg13g2_buf_1
xtrim3 trim3 code3 vbench 0 sg13g2_buf_1
xtrim4 trim4 code4 vbench 0 sg13g2_buf_1
vmode mode_src 0 {mode*vdd}
xmode mode mode_src vbench 0 sg13g2_buf_1

* SAMPLE into a SAR's control input
xsample sample_load sample vbench 0 sg13g2_buf_1

* mixer source impedance
rip srcip inip 1k
rin srcin inin 1k
rqp srcqp inqp 1k
rqn srcqn inqn 1k

xdut vdd 0 clk en iref inip inin inqp inqn outip outin outqp outqn trim0 trim1 trim2 trim3 trim4 mode sample
+ nif_top

* the history nodes start from their common mode, because from zero the operating point fails
* on the common-mode loops at every corner once the stage is drawn, and falls back to a transient one
.nodeset v(xdut.vcm)=0.29 v(xdut.ip1)=0.29 v(xdut.in1)=0.29 v(xdut.qp1)=0.29 v(xdut.qn1)=0.29
.nodeset v(outip)=0.29 v(outin)=0.29 v(outqp)=0.29 v(outqn)=0.29
.nodeset v(xdut.xip2)=0.29 v(xdut.xin2)=0.29 v(xdut.xqp2)=0.29 v(xdut.xqn2)=0.29

* ten times the default gmin across the junctions, because the time step otherwise stalled on the IREF
* node at ss_cold, at points that moved with every change of step control
.option gmin=1e-11
