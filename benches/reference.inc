* 5 uA reference into iref from the IP's supply, so it is counted in the supply current; the current
* falls off within about 0.1 V of VDD, which gives the source a compliance while EN cuts the pin's path
* a PMOS mirror fed by an ideal sink stalled the time step on its nodes in whole-filter runs
biref vdd iref i = 5u*tanh((v(vdd)-v(iref))/0.1)
