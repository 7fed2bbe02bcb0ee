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
.ic v(xdut.xip2)={history_start} v(xdut.xin2)={history_start} v(xdut.xqp2)={history_start}
.ic v(xdut.xqn2)={history_start}

