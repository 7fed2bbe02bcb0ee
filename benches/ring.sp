rotator ring at transistor level, self-correction, reset and release

.param ts=15.625n

vsup vdd 0 {vdd}
vmeas vdd vdd_rot 0

* clock and enable through kit buffers
vclk clk_src 0 pulse(0 {vdd} {0.5*ts-100p} 200p 200p {0.5*ts-200p} {ts})
ven en_src 0 pwl(0 {vdd} {20.75*ts-100p} {vdd} {20.75*ts+100p} 0 {22.75*ts-100p} 0 {22.75*ts+100p} {vdd})
xclkbuf clk clk_src vdd 0 sg13g2_buf_4
xenbuf en en_src vdd 0 sg13g2_buf_1
xmodebuf mode 0 vdd 0 sg13g2_buf_1

xrot clk en mode s1 s2 s3 s4 t1 t2 t3 t4 t5 t6 t7 t8 t1o t3o t5o t7o merge sample vdd_rot 0 rotator

* switch-driver input stand-ins
xload1 s1 0 cap_cmim w=2.58u l=2.58u
xload2 s2 0 cap_cmim w=2.58u l=2.58u
xload3 s3 0 cap_cmim w=2.58u l=2.58u
xload4 s4 0 cap_cmim w=2.58u l=2.58u

* stage 2's line inputs of the switch driver
xload_t1 t1 0 cap_cmim w=2.58u l=2.58u
xload_t2 t2 0 cap_cmim w=2.58u l=2.58u
xload_t3 t3 0 cap_cmim w=2.58u l=2.58u
xload_t4 t4 0 cap_cmim w=2.58u l=2.58u
xload_t5 t5 0 cap_cmim w=2.58u l=2.58u
xload_t6 t6 0 cap_cmim w=2.58u l=2.58u
xload_t7 t7 0 cap_cmim w=2.58u l=2.58u
xload_t8 t8 0 cap_cmim w=2.58u l=2.58u
xload_t1o t1o 0 cap_cmim w=2.58u l=2.58u
xload_t3o t3o 0 cap_cmim w=2.58u l=2.58u
xload_t5o t5o 0 cap_cmim w=2.58u l=2.58u
xload_t7o t7o 0 cap_cmim w=2.58u l=2.58u

* a .nodeset is lost in the gmin stepping this operating point needs, and every latch then
* settles in the legal state R1. the slave latches are held by .ic instead, so the ring starts
* running with every ring flop set (the R1 flop stores its complement). the names are those that
* synthesis gives the flops
.ic v(xrot.xdfrbpq_1_2.net5)=0 v(xrot.xring_2.net5)={vdd} v(xrot.xring_3.net5)={vdd} v(xrot.xring_4.net5)={vdd}
.ic v(xrot.xring_5.net5)={vdd} v(xrot.xring_6.net5)={vdd} v(xrot.xring_7.net5)={vdd} v(xrot.xring_8.net5)={vdd}
.ic v(xrot.xsync_0.net5)={vdd} v(xrot.xrun.net5)={vdd}

.control
set num_threads=1
save vdd clk en s1 s2 s3 s4 vmeas#branch
tran 1p 502n 0 250p
linearize vdd clk en s1 s2 s3 s4 vmeas#branch

let supply = v(vdd)[0]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let step = 1p
let period = 15.625n

* state at the operating point
let at_op = (v(s1)[0] gt half) * 1000 + (v(s2)[0] gt half) * 100 + (v(s3)[0] gt half) * 10 + (v(s4)[0] gt half)
echo "operating point state S1 S2 S3 S4 as digits: $&at_op"
let clean_op = 1
if (v(s1)[0] gt low) & (v(s1)[0] lt high)
  let clean_op = 0
end
if (v(s2)[0] gt low) & (v(s2)[0] lt high)
  let clean_op = 0
end
if (v(s3)[0] gt low) & (v(s3)[0] lt high)
  let clean_op = 0
end
if (v(s4)[0] gt low) & (v(s4)[0] lt high)
  let clean_op = 0
end
if clean_op = 0
  echo "an output sits at mid-rail after the operating point"
end
if at_op ne 1111
  echo "the operating point missed the illegal start state"
  let clean_op = 0
end

* position of the high output, 0 if not cleanly one-hot
* edge k is at (k - 0.5) ts and the state is read at k ts
let position = vector(33) * 0
let k = 1
while k le 32
  let index = floor(k * period / step + 0.5)
  let a = v(s1)[index]
  let b = v(s2)[index]
  let c = v(s3)[index]
  let d = v(s4)[index]
  let highs = (a gt high) + (b gt high) + (c gt high) + (d gt high)
  let lows = (a lt low) + (b lt low) + (c lt low) + (d lt low)
  if (highs = 1) & (lows = 3)
    let position[k] = (a gt high) + 2 * (b gt high) + 3 * (c gt high) + 4 * (d gt high)
  end
  let k = k + 1
end
print position

* one-hot from the eighth clock on
let onehot_ok = clean_op
let k = 8
while k le 32
  if position[k] = 0
    let onehot_ok = 0
  end
  let k = k + 1
end

* S1 to S4 in order while EN is high
let cycles_ok = 1
let k = 9
while k le 32
  if (k le 20) | (k ge 27)
    let expected = position[k - 1] + 1 - 4 * (position[k - 1] ge 4)
    if (position[k - 1] = 0) | (position[k] ne expected)
      let cycles_ok = 0
    end
  end
  let k = k + 1
end

* S1 alone while EN is low and for two clocks of release, then S2
let reset_ok = 1
let k = 21
while k le 25
  if position[k] ne 1
    let reset_ok = 0
  end
  let k = k + 1
end
if position[26] ne 2
  let reset_ok = 0
end

* clock to rising output, worst edge
let clk_to_q_ps = 0
let k = 9
while k le 32
  if ((k le 20) | (k ge 27)) & (position[k] gt 0)
    let first = floor(((k - 0.5) * period - 1n) / step)
    let last = first + 4000
    let clock_low = v(clk)[first,last] lt half
    let clock_cross = first + mean(clock_low) * length(clock_low)
    if position[k] = 1
      let output_low = v(s1)[first,last] lt half
    end
    if position[k] = 2
      let output_low = v(s2)[first,last] lt half
    end
    if position[k] = 3
      let output_low = v(s3)[first,last] lt half
    end
    if position[k] = 4
      let output_low = v(s4)[first,last] lt half
    end
    let output_cross = first + mean(output_low) * length(output_low)
    let delay = (output_cross - clock_cross) * step * 1e12
    if delay gt clk_to_q_ps
      let clk_to_q_ps = delay
    end
  end
  let k = k + 1
end

* rotator supply over eight clocks of the first run
let first = floor(8.25 * period / step + 0.5)
let last = floor(16.25 * period / step + 0.5) - 1
let idd_ua = mean(vmeas#branch[first,last]) * 1e6

echo "onehot_ok = $&onehot_ok"
echo "cycles_ok = $&cycles_ok"
echo "reset_ok = $&reset_ok"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "idd_ua = $&idd_ua"
.endc

.end
