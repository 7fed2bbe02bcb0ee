* 5 uA reference into iref from a PMOS mirror on the IP's supply, so it is counted in the supply current
* and has a real compliance while EN cuts the pin's path

iref_set iref_diode 0 5u
xiref_diode iref_diode iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xiref_out iref iref_diode vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the mirror gate alone is a few fF against an ideal sink, which stalled the time step at ss_cold
ciref_diode iref_diode vdd 2p
