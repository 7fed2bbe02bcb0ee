* gm_transfer: large-signal transfer of one gm cell, outputs held at the history common mode

.param vmax = 0.6
.param polarity = 1
.param ramp = 10n
.param tstart = 5n

vdd vdd 0 {vdd}
.include benches/reference.inc
xbias vdd 0 vdd iref vbn vbc vcm settle settleb boost bias

* estimated wire loads
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* differential drive at the pins, a ramp from the operating point out to one end
* the inputs are ac-coupled, so a dc sweep never reaches the gates. the ramp is short against the gate
* bias network, whose bias drifts after a large swing, and each end is a run of its own from the
* operating point.
vcm_in cm 0 {vdd/2}
vsig sig 0 dc 0 ac 1 pwl(0 0 {tstart} 0 {tstart+ramp} {polarity*vmax})
esrcp inp cm sig 0 0.5
esrcn inn cm sig 0 -0.5
xgm vdd 0 vdd settle settleb boost inp inn outp outn vbn vbc vcm 0 gm_cell

* outputs held at vcm, the history common mode; the holding sources carry the output current
vdrivep drivep 0 0
vdriven driven 0 0
eholdp outp drivep vcm 0 1
eholdn outn driven vcm 0 1

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let vcm_history = v(vcm)
echo "vcm_history = $&vcm_history"

* small-signal gm at zero input, at 3 MHz as the trim bench reads gm1
ac lin 1 3meg 3meg
let gm_ac = mag((i(eholdp) - i(eholdn)) / v(sig))
echo "gm_ac = $&gm_ac"

* each end at two ramp rates, so that the displacement current can be taken out afterwards
set wr_singlescale
set wr_vecnames
tran 5p 15n 0 5p
let iout = i(eholdp) - i(eholdn)
let vin = v(inp) - v(inn)
wrdata gm_transfer_positive_fast.dat vin iout

alterparam ramp = 20n
reset
tran 5p 25n 0 5p
let iout = i(eholdp) - i(eholdn)
let vin = v(inp) - v(inn)
wrdata gm_transfer_positive_slow.dat vin iout

alterparam polarity = -1
alterparam ramp = 10n
reset
tran 5p 15n 0 5p
let iout = i(eholdp) - i(eholdn)
let vin = v(inp) - v(inn)
wrdata gm_transfer_negative_fast.dat vin iout

alterparam ramp = 20n
reset
tran 5p 25n 0 5p
let iout = i(eholdp) - i(eholdn)
let vin = v(inp) - v(inn)
wrdata gm_transfer_negative_slow.dat vin iout
.endc
.end
