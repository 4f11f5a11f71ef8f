Quantizer thresholds and kickback behind the summer

.include $ROOT/spice/quantizer.spice

* differential test levels at the summer's input, one a comparator
.param x0=0 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0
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

* input through 1 kOhm a side
* Clocks 0 and 1 see zero input, clock k + 2 tests comparator k. Each level is set 60 ns
* after CLK falls, so it has settled before the next phase 1.
vinp0 inp0 0 pwl(0 0 200n {vcm} {tpu + 640n} {vcm} {tpu + 641n} {vcm + x0/2} {tpu + 890n} {vcm + x0/2} {tpu + 891n} {vcm + x1/2}
+ {tpu + 1140n} {vcm + x1/2} {tpu + 1141n} {vcm + x2/2} {tpu + 1390n} {vcm + x2/2} {tpu + 1391n} {vcm + x3/2}
+ {tpu + 1640n} {vcm + x3/2} {tpu + 1641n} {vcm + x4/2} {tpu + 1890n} {vcm + x4/2} {tpu + 1891n} {vcm + x5/2}
+ {tpu + 2140n} {vcm + x5/2} {tpu + 2141n} {vcm + x6/2})
vinn0 inn0 0 pwl(0 0 200n {vcm} {tpu + 640n} {vcm} {tpu + 641n} {vcm - x0/2} {tpu + 890n} {vcm - x0/2} {tpu + 891n} {vcm - x1/2}
+ {tpu + 1140n} {vcm - x1/2} {tpu + 1141n} {vcm - x2/2} {tpu + 1390n} {vcm - x2/2} {tpu + 1391n} {vcm - x3/2}
+ {tpu + 1640n} {vcm - x3/2} {tpu + 1641n} {vcm - x4/2} {tpu + 1890n} {vcm - x4/2} {tpu + 1891n} {vcm - x5/2}
+ {tpu + 2140n} {vcm - x5/2} {tpu + 2141n} {vcm - x6/2})
rinp inp0 vinp 1k
rinn inn0 vinn 1k

* array1's sampling units load the input in phase 1
cinp vinp 0 0.68p
cinn vinn 0 0.68p

* integrator outputs held at their common mode, VCMI, through an OTA's output resistance and load
ecm1 i1src 0 vcmi 0 1
ri1p i1src i1p 1k
ri1n i1src i1n 1k
ri2p i1src i2p 1k
ri2n i1src i2n 1k
ci1p i1p 0 0.5p
ci1n i1n 0 0.5p
ci2p i2p 0 0.5p
ci2n i2n 0 0.5p

* bootstrapped gates and the summer
xbootp vdd 0 vinp p1 p1b gsp bootstrap
xbootn vdd 0 vinn p1 p1b gsn bootstrap
xbootv vdd 0 vcm p2 p2b gsv bootstrap
xsum vdd 0 vinp vinn vcm vcmi i1p i1n i2p i2n gsp gsn gsv p1 p2 p2e sump sumn summer

* device under test with the logic inputs as its load
vddq vddq 0 pwl(0 0 200n {vdd})
xdut vddq 0 pd latch p1 p2 p2e vcmi sump sumn vrefp vrefn t0 t1 t2 t3 t4 t5 t6 quantizer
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
.tran 0.05n {tpu + 2.4u} 0 2n

.control
save v(vdd) v(vcmi) v(latch) v(p2e) v(sump) v(sumn) v(xdut.th4)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(rp0) v(rn0) v(vddq) i(vrp0) i(vrn0) i(vddq)

* Search each threshold by bisection over seven passes of nine clocks, starting one step
* either side of its ideal level (step = 2 FS / 7, FS = 0.6 V). Every tested level and its
* decision goes to quant_tests.txt for the post script.
let step = 2*0.6/7
let ideal = (vector(7) - 3)*step
let low = ideal - step
let high = ideal + step
shell rm -f quant_tests.txt
let pass = 0
while pass < 7
  let middle = 0.5*(low + high)
  foreach k 0 1 2 3 4 5 6
    let level = middle[$k]
    alterparam x$k = $&level
  end
  reset
  run

  * keep the first pass for the kickback and common-mode figures
  if pass = 0
    wrdata quant_wave.txt v(latch) v(p2e) v(sump) v(sumn) v(xdut.th4)
    let vcmi_avg = -1
    meas tran vcmi_avg avg v(vcmi) from=6.2u to=8.4u
    let vcmi_mv = 1000*vcmi_avg
    let iref_avg = 1
    meas tran iref_avg avg i(vrp0) from=6.2u to=8.4u
    let iref_ua = -1e6*iref_avg
    echo "vcmi_mv = $&vcmi_mv"
    echo "iref_ua = $&iref_ua"

    * quantizer power from its own supply and both references
    let supply_power = 1
    let refp_power = 1
    let refn_power = 1
    let supply_flow = -v(vddq)*i(vddq)
    let refp_flow = -v(rp0)*i(vrp0)
    let refn_flow = -v(rn0)*i(vrn0)
    meas tran supply_power avg supply_flow from=6.2u to=8.4u
    meas tran refp_power avg refp_flow from=6.2u to=8.4u
    meas tran refn_power avg refn_flow from=6.2u to=8.4u
    let power_uw = 1e6*(supply_power + refp_power + refn_power)
    echo "power_uw = $&power_uw"
  end

  * read comparator k about 60 ns after the LATCH edge that ends clock k + 2 (times from tpu,
  * 6 us; the averages above run from 200 ns to 2.4 us after it)
  let half = 0.5*v(vdd)[length(time) - 1]
  foreach k 0 1 2 3 4 5 6
    let at = 6e-6 + 383e-9 + 250e-9*($k + 2)
    let index = floor(mean(time lt at)*length(time))
    let out = v(t$k)[index]
    let level = middle[$k]
    if out > half
      let high[$k] = level
      echo "$k $&level 1" >> quant_tests.txt
    else
      let low[$k] = level
      echo "$k $&level 0" >> quant_tests.txt
    end
  end
  echo "progress: pass $&pass done"
  destroy
  let pass = pass + 1
end

.endc

.end
