gm cell common-mode loop gain, full current as in MODE low

.param half=0

* stage load: phase 1 held, trim code 16, the Q nodes driven by a closed-loop cell, and 0.56 pF per node
* for the next Gm's input, or the balance and SAR caps on stage 2
vph ph 0 {vdd}
xstage1 0 outp1 qp1 outn1 qn1 ph 0 0 0 0 0 0 0 ph cs_stage
xloadp1 outp1 0 cap_cmim w=19.3u l=19.3u
xloadn1 outn1 0 cap_cmim w=19.3u l=19.3u
xloadqp1 qp1 0 cap_cmim w=19.3u l=19.3u
xloadqn1 qn1 0 cap_cmim w=19.3u l=19.3u
xstage2 0 outp2 qp2 outn2 qn2 ph 0 0 0 0 0 0 0 ph cs_stage
xloadp2 outp2 0 cap_cmim w=19.3u l=19.3u
xloadn2 outn2 0 cap_cmim w=19.3u l=19.3u
xloadqp2 qp2 0 cap_cmim w=19.3u l=19.3u
xloadqn2 qn2 0 cap_cmim w=19.3u l=19.3u

.include benches/cmfb.inc

.end
