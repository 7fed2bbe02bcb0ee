* the settle generator and the boost switches start in their running state, because the tone decks'
* operating point at ss_cold otherwise falls back to a transient search. the sar deck leaves them out,
* because with them its own operating point at ss_cold fell back instead
.nodeset v(xdut.settle)=0 v(xdut.boost)=0 v(xdut.xbias.late)=0 v(xdut.xbias.waiting)=0
.nodeset v(xdut.xbias.calm)={vdd} v(xdut.xbias.still)={vdd} v(xdut.xbias.delayed)={vdd}
.nodeset v(xdut.xbias.ready)={vdd} v(xdut.xbias.quiet)=0 v(xdut.xbias.moving)={vdd}
.nodeset v(xdut.xgm_i1.xcore.boostn)=0 v(xdut.xgm_i1.xcore.boostp)={vdd} v(xdut.xgm_i1.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_q1.xcore.boostn)=0 v(xdut.xgm_q1.xcore.boostp)={vdd} v(xdut.xgm_q1.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_i2.xcore.boostn)=0 v(xdut.xgm_i2.xcore.boostp)={vdd} v(xdut.xgm_i2.xcore.boostb)={vdd}
.nodeset v(xdut.xgm_q2.xcore.boostn)=0 v(xdut.xgm_q2.xcore.boostp)={vdd} v(xdut.xgm_q2.xcore.boostb)={vdd}
