* trim_blocks: Gm and stage capacitances at 3 MHz for the model's parameters

vdd vdd 0 {vdd}
.include benches/reference.inc
xbias vdd 0 vdd iref vbn vbc vcm bias

* estimated wire loads
cwvbn vbn 0 50f
cwvbc vbc 0 50f
cwvcm vcm 0 50f

* gm from the source through 1 kOhm per leg, outputs held at VCM
vcm_in cm 0 {vdd/2}
vsig sig 0 dc 0 ac 1
esrcp srcp cm sig 0 0.5
esrcn srcn cm sig 0 -0.5
rsrcp srcp inp 1k
rsrcn srcn inn 1k
xgm1 vdd 0 vdd inp inn outp outn vbn vbc vcm gm_cell
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0
eholdp outp drivep vcm 0 1
eholdn outn driven vcm 0 1

* input admittance of a second cell driven straight at its pins
vpinp pinp cm dc 0 ac 0.5
vpinn pinn cm dc 0 ac -0.5
xgm2 vdd 0 vdd pinp pinn out2p out2n vbn vbc vcm gm_cell
ehold2p out2p 0 vcm 0 1
ehold2n out2n 0 vcm 0 1

* history node of a stage at the history common mode, phase 1 on or every phase off
vphase phase 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vnode_on node_on 0 dc 0.3 ac 1
vrest_on rest_on 0 0.3
xon 0 node_on rest_on rest_on rest_on phase 0 0 0 trim0 trim1 trim2 trim3 trim4 cs_stage
vnode_off node_off 0 dc 0.3 ac 1
vrest_off rest_off 0 0.3
xoff 0 node_off rest_off rest_off rest_off 0 0 0 0 trim0 trim1 trim2 trim3 trim4 cs_stage

* stage 2's own loads, the balance cap and the SAR cap, as in nif_top and the harness
vload load 0 dc 0.3 ac 1
xbalance load 0 cap_cmim w=17.5u l=17.5u
xsar load 0 cap_cmim w=8.12u l=8.12u

.control
set num_threads=1
let w = 2*pi*3e6
op
let supply = v(vdd)
set supply = $&supply

ac lin 1 3meg 3meg
let gm1 = mag((i(eholdp) - i(eholdn)) / v(sig))
let gm1_deg = 180 / pi * cph((i(eholdp) - i(eholdn)) / v(sig))
let yin = -i(vpinp) / 0.5
let g_in2 = real(yin)
let c_in2 = imag(yin) / w
let ch_stage = imag(-i(vnode_off)) / w
let c_load2 = imag(-i(vload)) / w
let cr_code0 = imag(-i(vnode_on)) / w - ch_stage
echo "gm1 = $&gm1"
echo "gm1_deg = $&gm1_deg"
echo "g_in2 = $&g_in2"
echo "c_in2 = $&c_in2"
echo "ch_stage = $&ch_stage"
echo "c_load2 = $&c_load2"
echo "cr_fixed = $&cr_code0"
set ch_stage = $&ch_stage
set cr_fixed = $&cr_code0

* each trim bit alone
alter @vtrim0[dc] = $supply
ac lin 1 3meg 3meg
let cr_bit0 = imag(-i(vnode_on)) / w - $ch_stage - $cr_fixed
echo "cr_bit0 = $&cr_bit0"
alter @vtrim0[dc] = 0

alter @vtrim1[dc] = $supply
ac lin 1 3meg 3meg
let cr_bit1 = imag(-i(vnode_on)) / w - $ch_stage - $cr_fixed
echo "cr_bit1 = $&cr_bit1"
alter @vtrim1[dc] = 0

alter @vtrim2[dc] = $supply
ac lin 1 3meg 3meg
let cr_bit2 = imag(-i(vnode_on)) / w - $ch_stage - $cr_fixed
echo "cr_bit2 = $&cr_bit2"
alter @vtrim2[dc] = 0

alter @vtrim3[dc] = $supply
ac lin 1 3meg 3meg
let cr_bit3 = imag(-i(vnode_on)) / w - $ch_stage - $cr_fixed
echo "cr_bit3 = $&cr_bit3"
alter @vtrim3[dc] = 0

alter @vtrim4[dc] = $supply
ac lin 1 3meg 3meg
let cr_bit4 = imag(-i(vnode_on)) / w - $ch_stage - $cr_fixed
echo "cr_bit4 = $&cr_bit4"
alter @vtrim4[dc] = 0

* output admittance, driven differentially at the held outputs
alter @vsig[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = -0.5
ac lin 1 3meg 3meg
let yout = -i(eholdp) / 0.5
let rout = 1 / real(yout)
let c_out = imag(yout) / w
echo "rout = $&rout"
echo "c_out = $&c_out"
.endc
.end
