gm cell transconductance, output resistance and input loss

* supplies
vcell vdd 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 {vdd}

* reference current source with a pmos output
vref refsup 0 {vdd}
iref refd 0 5u
xrefd refd refd refsup refsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo iref refd refsup refsup sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xbias vddb 0 en iref vbn vbc vcm settle settleb boost bias

* estimated wire loads
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* input through 1 kOhm per leg
vinp srcp 0 dc 0.3 ac 0.5
vinn srcn 0 dc 0.3 ac -0.5
rinp srcp inp 1k
rinn srcn inn 1k

xdut vdd 0 en settle settleb boost inp inn outp outn vbn vbc vcm 0 gm_cell

* ammeters and stage loads
vmp outp loadp dc 0 ac 0
vmn outn loadn dc 0 ac 0
xloadp loadp 0 cap_cmim w=41.63u l=41.63u
xloadn loadn 0 cap_cmim w=41.63u l=41.63u

.control
set num_threads=1
save all

op
let vcm_out = (v(outp) + v(outn)) / 2
let vcm_ref = v(vcm)
echo "vcm_out = $&vcm_out"
echo "vcm_ref = $&vcm_ref"

* gate bias offset from its reference
* it is mostly the 1 nS shunt that every node carries in simulation, since without it ff_hot reads 0.07 mV
let offset_np = abs(v(xdut.xcore.gnp) - v(xdut.xcore.nbias))
let offset_nn = abs(v(xdut.xcore.gnn) - v(xdut.xcore.nbias))
let offset_pp = abs(v(xdut.xcore.gpp) - v(xdut.xcore.pbias))
let offset_pn = abs(v(xdut.xcore.gpn) - v(xdut.xcore.pbias))
let gate_offset_mv = 1e3 * max(max(offset_np, offset_nn), max(offset_pp, offset_pn))
echo "gate_offset_mv = $&gate_offset_mv"

* transconductance from the input pins, and the coupling network loss at one pin
ac lin 1 3meg 3meg
let gm_us = 1e6 * mag(i(vmp) - i(vmn)) / mag(v(inp) - v(inn))
let yin = (v(srcp) - v(inp)) / 1k / v(inp)
let loss_pct = 100 * real(yin) * 15.625n / 2.6p
let cin_ff = 1e15 * imag(yin) / (2 * pi * 3meg)
echo "gm_us = $&gm_us"
echo "loss_pct = $&loss_pct"
echo "cin_ff = $&cin_ff"

* output resistance, driven differentially at the outputs
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vmp[acmag] = 1
alter @vmn[acmag] = -1
ac lin 1 3meg 3meg
let yout = -i(vmp) / v(outp)
let rout_kohm = 1e-3 / real(yout)
echo "rout_kohm = $&rout_kohm"

* cell supply current, running
tran 5n 3u
meas tran icell avg i(vcell) from=1u to=3u
let idd_ua = -1e6 * icell
echo "idd_ua = $&idd_ua"
.endc

.end
