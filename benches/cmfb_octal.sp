gm cell common-mode loop gain at half current, as stage 2 runs in MODE high

.param half=1

* stage load: stage 2's 4/8 stage held in its second phase, which puts every bank on an X or Y node, trim
* code 16, X and Y apart, the 100 fF SAR caps on the Y nodes
vph ph 0 {vdd}
xstage1 0 outp1 yp1 qp1 yqp1 outn1 yn1 qn1 yqn1 0 ph 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ph cs_stage_octal
xstage2 0 outp2 yp2 qp2 yqp2 outn2 yn2 qn2 yqn2 0 ph 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ph cs_stage_octal
xsarp1 yp1 0 cap_cmim w=8.12u l=8.12u
xsarqp1 yqp1 0 cap_cmim w=8.12u l=8.12u
xsarn1 yn1 0 cap_cmim w=8.12u l=8.12u
xsarqn1 yqn1 0 cap_cmim w=8.12u l=8.12u
xsarp2 yp2 0 cap_cmim w=8.12u l=8.12u
xsarqp2 yqp2 0 cap_cmim w=8.12u l=8.12u
xsarn2 yn2 0 cap_cmim w=8.12u l=8.12u
xsarqn2 yqn2 0 cap_cmim w=8.12u l=8.12u

.include benches/cmfb.inc

.end
