* the history nodes are held at their common mode while the operating point is found, and let go at the
* start. a DC solution holds the ring still, so each output would sit on the Gm's output resistance instead
* of the rotating ring's 13 kOhm, and stage 2's coupling capacitors would keep stage 1's static offset and
* release it inside the windows. a sample's static offset reaches 265 mV, the running one a few mV.
.ic v(xdut.ip1)=0.29 v(xdut.in1)=0.29 v(xdut.qp1)=0.29 v(xdut.qn1)=0.29
.ic v(outip)=0.29 v(outin)=0.29 v(outqp)=0.29 v(outqn)=0.29
