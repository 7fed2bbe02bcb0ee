* octal_blocks: cs_stage_octal's history nodes and bank at 3 MHz, beside the extracted cs_stage

vdd vdd 0 {vdd}

* held phases, trim and mode
vphase phase 0 {vdd}
vmerge_on merge_on 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* X and Y apart, every phase off
vxip_off xip_off 0 dc 0.3 ac 1
vyip_off yip_off 0 dc 0.3 ac 0
vrest_off rest_off 0 0.3
xoff 0 xip_off yip_off rest_off rest_off rest_off rest_off rest_off rest_off 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim0 trim1 trim2 trim3 trim4 cs_stage_octal

* X and Y merged, every phase off, Y reached through its x-y switch
vmerged merged 0 dc 0.3 ac 1
vrest_merged rest_merged 0 0.3
xmerged 0 merged yip_merged rest_merged yqp_merged rest_merged yin_merged rest_merged yqn_merged
+ 0 0 0 0 0 0 0 0 0 0 0 0 merge_on trim0 trim1 trim2 trim3 trim4 cs_stage_octal

* bank 0 on XI+ in phase 1
vnode_on node_on 0 dc 0.3 ac 1
vrest_on rest_on 0 0.3
xon 0 node_on rest_on rest_on rest_on rest_on rest_on rest_on rest_on phase 0 0 0 0 0 0 0 0 0 0 0 0
+ trim0 trim1 trim2 trim3 trim4 cs_stage_octal

* stage 1 beside it, phase 1 on or every phase off
vnode1_on node1_on 0 dc 0.3 ac 1
vrest1_on rest1_on 0 0.3
xon1 0 node1_on rest1_on rest1_on rest1_on phase 0 0 0 trim0 trim1 trim2 trim3 trim4 cs_stage
vnode1_off node1_off 0 dc 0.3 ac 1
vrest1_off rest1_off 0 0.3
xoff1 0 node1_off rest1_off rest1_off rest1_off 0 0 0 0 trim0 trim1 trim2 trim3 trim4 cs_stage

* the SAR cap of the harness
vsar sar 0 dc 0.3 ac 1
xsar sar 0 cap_cmim w=8.12u l=8.12u

.control
set num_threads=1
let w = 2*pi*3e6
op
let supply = v(vdd)
set supply = $&supply

ac lin 1 3meg 3meg
let ch_x2 = imag(-i(vxip_off)) / w
let ch_merged2 = imag(-i(vmerged)) / w
let ch_stage1 = imag(-i(vnode1_off)) / w
let c_sar = imag(-i(vsar)) / w
echo "ch_x2 = $&ch_x2"
echo "ch_merged2 = $&ch_merged2"
echo "ch_stage1 = $&ch_stage1"
echo "c_sar = $&c_sar"
set ch_x2 = $&ch_x2
set ch_merged2 = $&ch_merged2
set ch_stage1 = $&ch_stage1
set c_sar = $&c_sar

alter @vxip_off[acmag] = 0
alter @vyip_off[acmag] = 1
ac lin 1 3meg 3meg
let ch_y2 = imag(-i(vyip_off)) / w
echo "ch_y2 = $&ch_y2"
set ch_y2 = $&ch_y2

* bank at every code, both stages
set spread = 0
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
  let cr2 = imag(-i(vnode_on)) / w - $ch_x2
  let cr1 = imag(-i(vnode1_on)) / w - $ch_stage1
  let spread = max($spread, abs(cr2/cr1 - 1))
  set spread = $&spread
  echo "cr2_code$number = $&cr2"
  echo "cr1_code$number = $&cr1"
  if $number eq 16
    set cr2_16 = $&cr2
    set cr1_16 = $&cr1
  end
  set number = $following
end
let cr_spread_pct = 100*$spread
echo "cr_spread_pct = $&cr_spread_pct"

* lossless centres at code 16
* the Gm's output and input capacitance are trim_blocks' figures at tt (c_out, c_in2), and the input, which is
* mostly the Gm's MIM coupling network, follows the corner's MIM as the SAR cap does
let fs = 64e6
let c_gm_out = 54e-15
let c_gm_in = 555e-15*$c_sar/100.2e-15
let ch_low = $ch_merged2 + c_gm_out + $c_sar
let ch_x = $ch_x2 + c_gm_out
let ch_y = $ch_y2 + $c_sar
let ch_high = 0.5*(ch_x + ch_y)
let ch1 = $ch_stage1 + c_gm_out + c_gm_in
let fc2_low_mhz = fs/(2*pi)*atan($cr2_16/ch_low)/1e6
let a = ch_high/(ch_high + $cr2_16)
let pole_re = a + (1 - a)*cos(pi/4)
let pole_im = (1 - a)*sin(pi/4)
let fc2_high_mhz = fs/(2*pi)*atan(pole_im/pole_re)/1e6
let fc1_mhz = fs/(2*pi)*atan($cr1_16/ch1)/1e6
let ch_match_pct = 100*(ch_low/ch1 - 1)
let xy_match_pct = 100*(ch_x/ch_y - 1)
echo "fc2_low_mhz = $&fc2_low_mhz"
echo "fc2_high_mhz = $&fc2_high_mhz"
echo "fc1_mhz = $&fc1_mhz"
echo "ch_match_pct = $&ch_match_pct"
echo "xy_match_pct = $&xy_match_pct"
.endc
.end
