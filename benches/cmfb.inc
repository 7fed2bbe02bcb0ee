
* the common part of the cmfb decks: supplies, bias, drive, the cells and the loop break. the deck sets
* half (the Gm cells' HALF) and loads each cell's outputs with its stage

* supplies
vcell vdd 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 {vdd}
vhalf half 0 {half*vdd}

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

* inputs through 1 kOhm per leg
vin src 0 0.3
rinp1 src inp1 1k
rinn1 src inn1 1k
rinp2 src inp2 1k
rinn2 src inn2 1k

* closed loop
xclosed vdd 0 en settle settleb boost inp1 inn1 outp1 outn1 vbn vbc vcm half gm_cell
xclosed_q vdd 0 en settle settleb boost src src qp1 qn1 vbn vbc vcm half gm_cell

* loop opened between the sensing amplifier and the core
xcore vdd 0 en settle settleb boost inp2 inn2 outp2 outn2 vbn control half gm_core
xsense vdd 0 en outp2 outn2 vbn vbc vcm sensed half gm_cmfb
lbreak sensed control 1g
cinject drive control 1
vinject drive 0 dc 0 ac 1
xopen_q vdd 0 en settle settleb boost src src qp2 qn2 vbn vbc vcm half gm_cell

* the core's load on CMC, copied onto the open side: both CM current sources' gates and the wire
* their drains follow the open core's output common mode, so the gate-drain part is seen as in the loop
bcopy copy_drain 0 v = (v(outp2) + v(outn2)) / 2
xcopyp copy_drain sensed vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xcopyn copy_drain sensed vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u
cwcopy sensed 0 10f

.control
set num_threads=1
save all

op
let cm_closed = (v(outp1) + v(outn1)) / 2
let cm_open = (v(outp2) + v(outn2)) / 2
let cm_error_mv = 1e3 * (cm_closed - v(vcm))
echo "cm_closed = $&cm_closed"
echo "cm_open = $&cm_open"
echo "cm_error_mv = $&cm_error_mv"

ac dec 40 1k 1g
let loop = -v(sensed) / v(control)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac ugf when loop_db=0 fall=1
if ugf gt 0
  meas ac loop_deg_ugf find loop_deg at=ugf
  let ugf_mhz = ugf / 1e6
  let pm_deg = 180 + loop_deg_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
