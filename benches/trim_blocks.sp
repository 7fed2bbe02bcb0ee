* trim_blocks: Gm and stage capacitances at 3 MHz for the model's parameters

vdd vdd 0 {vdd}
.include benches/reference.inc
xbias vdd 0 vdd iref vbn vbc vcm settle settleb boost bias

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
xgm1 vdd 0 vdd settle settleb boost inp inn outp outn vbn vbc vcm 0 gm_cell
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0
eholdp outp drivep vcm 0 1
eholdn outn driven vcm 0 1

* stage 2's cell at half current, as it runs in MODE high, on the same drive
rsrchp srcp inhp 1k
rsrchn srcn inhn 1k
xgmh vdd 0 vdd settle settleb boost inhp inhn outhp outhn vbn vbc vcm vdd gm_cell
eholdhp outhp drivep vcm 0 1
eholdhn outhn driven vcm 0 1

* input admittance of a second cell driven straight at its pins
vpinp pinp cm dc 0 ac 0.5
vpinn pinn cm dc 0 ac -0.5
xgm2 vdd 0 vdd settle settleb boost pinp pinn out2p out2n vbn vbc vcm 0 gm_cell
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

* stage 2's own load, the SAR cap of the harness
vload load 0 dc 0.3 ac 1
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
let gm_half = mag((i(eholdhp) - i(eholdhn)) / v(sig))
let yin = -i(vpinp) / 0.5
let g_in2 = real(yin)
let c_in2 = imag(yin) / w
let ch_stage = imag(-i(vnode_off)) / w
let c_load2 = imag(-i(vload)) / w
echo "gm1 = $&gm1"
echo "gm1_deg = $&gm1_deg"
echo "gm_half = $&gm_half"
echo "g_in2 = $&g_in2"
echo "c_in2 = $&c_in2"
echo "ch_stage = $&ch_stage"
echo "c_load2 = $&c_load2"
set ch_stage = $&ch_stage

* bank at every code
* the bits do not add, because the wiring of a selected bit couples to the floating units of the others
set number = 0
repeat 32
  let code = $number
  let level0 = (code - 2*floor(code/2))*$supply
  let level1 = (floor(code/2) - 2*floor(code/4))*$supply
  let level2 = (floor(code/4) - 2*floor(code/8))*$supply
  let level3 = (floor(code/8) - 2*floor(code/16))*$supply
  let level4 = floor(code/16)*$supply
  let next = code + 1
  set following = $&next
  set level0 = $&level0
  set level1 = $&level1
  set level2 = $&level2
  set level3 = $&level3
  set level4 = $&level4
  alter @vtrim0[dc] = $level0
  alter @vtrim1[dc] = $level1
  alter @vtrim2[dc] = $level2
  alter @vtrim3[dc] = $level3
  alter @vtrim4[dc] = $level4
  ac lin 1 3meg 3meg
  let cr = imag(-i(vnode_on)) / w - $ch_stage
  echo "cr_code$number = $&cr"
  set number = $following
end
alter @vtrim0[dc] = 0
alter @vtrim1[dc] = 0
alter @vtrim2[dc] = 0
alter @vtrim3[dc] = 0
alter @vtrim4[dc] = 0

* output admittance, driven differentially at the held outputs
alter @vsig[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = -0.5
ac lin 1 3meg 3meg
let yout = -i(eholdp) / 0.5
let rout = 1 / real(yout)
let c_out = imag(yout) / w
let yout_half = -i(eholdhp) / 0.5
let rout_half = 1 / real(yout_half)
let c_out_half = imag(yout_half) / w
echo "rout = $&rout"
echo "c_out = $&c_out"
echo "rout_half = $&rout_half"
echo "c_out_half = $&c_out_half"
.endc
.end
