bias start-up after enable and after a supply ramp

* running copy, steered into its running state for the reference current
vsup0 vdd0 0 {vdd}
vref0 refsup0 0 {vdd}
iref0 refd0 0 5u
xrefd0 refd0 refd0 refsup0 refsup0 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo0 iref0 refd0 refsup0 refsup0 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias0 vdd0 0 vdd0 iref0 vbn0 vbc0 vcm0 settle0 settleb0 boost0 bias
cwvbn0 vbn0 0 50f
xmirror0 drain0 vbn0 0 0 sg13_lv_nmos w=7u l=3u as=2.38p ad=2.38p ps=14.7u pd=14.7u
vdrain0 drain0 0 0.3

* enable edge at 1 us with the supply up
vsup1 vdd1 0 {vdd}
vref1 refsup1 0 {vdd}
iref1 refd1 0 5u
xrefd1 refd1 refd1 refsup1 refsup1 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo1 refo1 refd1 refsup1 refsup1 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vpin1 refo1 iref1 0
vstep step1 0 pwl(0 0 1u 0 1.05u {vdd})
xbuf1 en1 step1 refsup1 0 sg13g2_buf_1
xbias1 vdd1 0 en1 iref1 vbn1 vbc1 vcm1 settle1 settleb1 boost1 bias
cwvbn1 vbn1 0 50f
xmirror1 drain1 vbn1 0 0 sg13_lv_nmos w=7u l=3u as=2.38p ad=2.38p ps=14.7u pd=14.7u
vdrain1 drain1 0 0.3

* supply ramp over 10 us with enable tied high
vsup2 vdd2 0 pwl(0 0 1u 0 11u {vdd})
vref2 refsup2 0 pwl(0 0 1u 0 11u {vdd})
iref2 refd2 0 5u
xrefd2 refd2 refd2 refsup2 refsup2 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo2 iref2 refd2 refsup2 refsup2 sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias2 vdd2 0 vdd2 iref2 vbn2 vbc2 vcm2 settle2 settleb2 boost2 bias
cwvbn2 vbn2 0 50f
xmirror2 drain2 vbn2 0 0 sg13_lv_nmos w=7u l=3u as=2.38p ad=2.38p ps=14.7u pd=14.7u
vdrain2 drain2 0 0.3

.nodeset v(vbn0)=0.3

.control
set num_threads=1
save vdd0 vdd1 vdd2 en1 i(vdrain0) i(vdrain1) i(vdrain2) i(vsup1) i(vpin1)

* running current of the mirror
op
let i_run_ua = -1e6 * i(vdrain0)
echo "i_run_ua = $&i_run_ua" > startup_op.txt
echo "i_design_ua = 6" >> startup_op.txt

tran 5n 16u

* waveforms for the measurement script
set wr_singlescale
set wr_vecnames
let vdd = v(vdd1)
let en = v(en1)
let imirror = -i(vdrain1)
wrdata startup_enable.dat vdd en imirror
let vdd = v(vdd2)
let en = v(vdd2)
let imirror = -i(vdrain2)
wrdata startup_ramp.dat vdd en imirror

* disabled current before the edge
meas tran off_supply avg i(vsup1) from=0.2u to=0.9u
meas tran off_pin avg i(vpin1) from=0.2u to=0.9u
let idd_off_na = -1e9 * off_supply
let iref_off_na = 1e9 * off_pin
echo "idd_off_na = $&idd_off_na"
echo "iref_off_na = $&iref_off_na"

.endc

.end
