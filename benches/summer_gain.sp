Summer gains from each input

.include $ROOT/spice/quantizer.spice

* differential test step and references
.param d=0.1
.param vrefp=0.943 vrefn=0.257 vcm=0.6
* power-up: every supply, reference and input ramps from 0 V in 200 ns, so the operating point
* is the unpowered circuit, which always converges. With the supplies up at time 0 the operating
* point needed source stepping at every corner and was not found at all at ss, 1.08 V, -20 C with
* best-case resistors and capacitors. The bias block then starts. At ss_cold VCMI settles with a
* time constant of about 0.6 us and is still 5 mV high 3 us after the ramp, so the tests start
* after tpu = 6 us, when it is within 0.1 mV of its final value.
.param tpu=6u

* supply, references through 10 ohm, reference decoupling
vdd vdd 0 pwl(0 0 200n {vdd})
vrp0 rp0 0 pwl(0 0 200n {vrefp})
rrp rp0 vrefp 10
vrn0 rn0 0 pwl(0 0 200n {vrefn})
rrn rn0 vrefn 10
vcm0 cm0 0 pwl(0 0 200n {vcm})
rcm cm0 vcm 10
xdecap 0 vrefp vrefn vcm decap

* bias block for VCMI at the corner, OTA bias diodes as its loads
* The bias block is never powered down; it starts with the supply ramp.
xbias vdd 0 0 vcmi ibota1 ibota2 bias_ok bias
xmib1 ibota1 ibota1 vdd vdd sg13_lv_pmos w=4u l=1u
xmib2 ibota2 ibota2 vdd vdd sg13_lv_pmos w=4u l=1u

* clock and power-down from kit buffers on their own supply
* PD clears the SR latches before the first clock, then falls 50 ns after tpu. CLK rises 200 ns
* after tpu. Every time below counts from tpu.
vddb vddb 0 pwl(0 0 200n {vdd})
vclk clk0 0 pulse(0 {vdd} {tpu + 200n} 0.2n 0.2n 124.8n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 200n {vdd} {tpu + 50n} {vdd} {tpu + 50.2n} 0)
xpdbuf pd pd0 vddb 0 sg13g2_buf_1
xclock vdd 0 clk pd clkg p1 p1b p1e p2 p2b p2e p2d p2db latch clkgen

* test levels, one a clock
* Clocks 0 and 1 are quiet. Clocks 2 to 7 see X = +d, X = -d, I1 = +d, I1 = -d, I2 = +d and
* I2 = -d. Each level is set 60 ns after CLK falls, so it has settled before the next phase 1.
vinp0 inp0 0 pwl(0 0 200n {vcm} {tpu + 640n} {vcm} {tpu + 641n} {vcm + d/2} {tpu + 890n} {vcm + d/2}
+ {tpu + 891n} {vcm - d/2} {tpu + 1140n} {vcm - d/2} {tpu + 1141n} {vcm})
vinn0 inn0 0 pwl(0 0 200n {vcm} {tpu + 640n} {vcm} {tpu + 641n} {vcm - d/2} {tpu + 890n} {vcm - d/2}
+ {tpu + 891n} {vcm + d/2} {tpu + 1140n} {vcm + d/2} {tpu + 1141n} {vcm})
vd1 d1 0 pwl(0 0 {tpu + 1140n} 0 {tpu + 1141n} {d} {tpu + 1390n} {d} {tpu + 1391n} {-d}
+ {tpu + 1640n} {-d} {tpu + 1641n} 0)
vd2 d2 0 pwl(0 0 {tpu + 1640n} 0 {tpu + 1641n} {d} {tpu + 1890n} {d} {tpu + 1891n} {-d}
+ {tpu + 2140n} {-d} {tpu + 2141n} 0)

* input through 1 kOhm a side
rinp inp0 vinp 1k
rinn inn0 vinn 1k

* array1's sampling units load the input in phase 1
cinp vinp 0 0.68p
cinn vinn 0 0.68p

* integrator outputs at VCMI plus their test offsets, through an OTA's output resistance and load
bi1p i1srcp 0 v = v(vcmi) + v(d1)/2
bi1n i1srcn 0 v = v(vcmi) - v(d1)/2
bi2p i2srcp 0 v = v(vcmi) + v(d2)/2
bi2n i2srcn 0 v = v(vcmi) - v(d2)/2
ri1p i1srcp i1p 1k
ri1n i1srcn i1n 1k
ri2p i2srcp i2p 1k
ri2n i2srcn i2n 1k
ci1p i1p 0 0.5p
ci1n i1n 0 0.5p
ci2p i2p 0 0.5p
ci2n i2n 0 0.5p

* bootstrapped gates and the summer
xbootp vdd 0 vinp p1 p1b gsp bootstrap
xbootn vdd 0 vinn p1 p1b gsn bootstrap
xbootv vdd 0 vcm p2 p2b gsv bootstrap
xsum vdd 0 vinp vinn vcm vcmi i1p i1n i2p i2n gsp gsn gsv p1 p2 p2e sump sumn summer

* quantizer as the summer's load, logic inputs behind it
vddq vddq 0 pwl(0 0 200n {vdd})
xquant vddq 0 pd latch p1 p2 p2e vcmi sump sumn vrefp vrefn t0 t1 t2 t3 t4 t5 t6 quantizer
xload0 l0 t0 vddb 0 sg13g2_buf_1
xload1 l1 t1 vddb 0 sg13g2_buf_1
xload2 l2 t2 vddb 0 sg13g2_buf_1
xload3 l3 t3 vddb 0 sg13g2_buf_1
xload4 l4 t4 vddb 0 sg13g2_buf_1
xload5 l5 t5 vddb 0 sg13g2_buf_1
xload6 l6 t6 vddb 0 sg13g2_buf_1

* The summer, threshold and bottom-plate nodes float while PD holds the phases low, for the first
* tpu. rshunt gives them 100 GOhm to ground, 10 pA at 1 V, about 10 uV on 150 fF over a
* phase; without it the operating point failed in a mismatch sample at ss_cold.
.options method=gear reltol=1e-3 rshunt=1e11
.tran 0.05n {tpu + 2.2u} 0 2n

.control
set num_threads=1
set failed = 0
save v(vdd) v(latch) v(sump) v(sumn) v(d1)

* Deselect ngspice's transient fallback, so that a failed operating point fails the deck
* instead of starting the run from a transient's end point.
optran 1 1 1 0 10u 0

* run and check that it reached the end
run
let done = 0
let done = time[length(time) - 1]
if done < 8.199u
  echo "error: transient stopped at $&done s"
  quit 1
end

* read the sum before each LATCH rise
* Each result is set to a sentinel before its meas, because a failed meas keeps the old value.
* The search starts in phase 1 of clock 0, so rise k + 1 ends clock k. An edge outside the
* 30 ns after its CLK fall is rejected.
let half = 0.5*v(vdd)[length(time) - 1]
let sum_diff = v(sump) - v(sumn)
let sums = vector(6)
foreach test 0 1 2 3 4 5
  let clock = $test + 2
  let edge = clock + 1
  let clk_fall = 6.325u + 250n*clock
  let latch_rise = -1
  meas tran latch_rise when v(latch)=$&half rise=$&edge td=6.26u > /dev/null
  if latch_rise < clk_fall or latch_rise > clk_fall + 30n
    echo "error: LATCH rise of clock $&clock not found after $&clk_fall s"
    set failed = 1
    continue
  end
  let at = latch_rise - 0.5n
  let sum_at = 1e9
  meas tran sum_at find sum_diff at=$&at > /dev/null
  if abs(sum_at) > 1e8
    echo "error: sum of clock $&clock not read at $&at s"
    set failed = 1
    continue
  end
  let sums[$test] = sum_at
  echo "progress: clock $&clock, LATCH rises at $&latch_rise s, sum $&sum_at V"
end
if $failed = 1
  quit 1
end

* read the step from its source, in clock 4
let step = -1
meas tran step find v(d1) at=7.3u > /dev/null
if step < 0.01 or step > 1
  echo "error: test step not read from v(d1)"
  quit 1
end

* gains from each pair of opposite steps, weights against X
let gain_x = (sums[0] - sums[1])/(2*step)
let gain_i1 = (sums[2] - sums[3])/(2*step)
let gain_i2 = (sums[4] - sums[5])/(2*step)
foreach name gain_x gain_i1 gain_i2
  let gain = $name
  if gain < 0.05 or gain > 1
    echo "error: $name is $&gain V/V, outside 0.05 to 1"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end
let weight_i1 = gain_i1/gain_x
let weight_i2 = gain_i2/gain_x
echo "gain_x = $&gain_x"
echo "gain_i1 = $&gain_i1"
echo "gain_i2 = $&gain_i2"
echo "weight_i1 = $&weight_i1"
echo "weight_i2 = $&weight_i2"
.endc

.end
