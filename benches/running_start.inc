* the history nodes are held at the reference common mode while the operating point is found, and let go
* at the start. a DC solution holds the ring still, so each output would sit on the Gm's output resistance
* instead of the rotating ring's 13 kOhm, and stage 2's coupling capacitors would keep stage 1's static
* offset (up to 265 mV in a sample, a few mV running) and release it inside the windows. the deck sets
* history_start to VCM from a first operating point, because a common-mode step would reach stage 2's
* gates the same way.
.param history_start=0.29
.ic v(xdut.ip1)={history_start} v(xdut.in1)={history_start} v(xdut.qp1)={history_start}
.ic v(xdut.qn1)={history_start} v(outip)={history_start} v(outin)={history_start}
.ic v(outqp)={history_start} v(outqn)={history_start}

* the settle generator and the boost switches start in their running state, because the operating point
* at ss_cold otherwise falls back to a transient search
.nodeset v(xdut.settle)=0 v(xdut.boost)=0 v(xdut.xbias.late)=0 v(xdut.xbias.waiting)=0
.nodeset v(xdut.xbias.calm)={vdd} v(xdut.xbias.still)={vdd} v(xdut.xbias.delayed)={vdd}
.nodeset v(xdut.xbias.ready)={vdd} v(xdut.xbias.quiet)=0 v(xdut.xbias.moving)={vdd}
.nodeset v(xdut.xgm_i1.xcore.boostn)=0 v(xdut.xgm_i1.xcore.boostp)={vdd} v(xdut.xgm_i1.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_q1.xcore.boostn)=0 v(xdut.xgm_q1.xcore.boostp)={vdd} v(xdut.xgm_q1.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_i2.xcore.boostn)=0 v(xdut.xgm_i2.xcore.boostp)={vdd} v(xdut.xgm_i2.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_q2.xcore.boostn)=0 v(xdut.xgm_q2.xcore.boostp)={vdd} v(xdut.xgm_q2.xcore.boostb)={vdd}
