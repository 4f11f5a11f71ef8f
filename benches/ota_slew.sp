ota1 and ota2 differential slew rate, integrating phase

.include $ROOT/spice/quantizer.spice

* supplies and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vref vref_src 0 0.6
rref vref_src vref 10
vcm cm 0 0.6
vrp refp 0 0.943
vrn refn 0 0.257
vpd pd 0 0

* bias, shared by both amplifiers as in the modulator
xbias vdd 0 pd vcmi ibota1 ibota2 bias_ok bias

* phase 1 held
* The CMFB refresh capacitors sit on their references. With every switch open their plates
* float, and the direct operating point fails.
vp1 p1 0 {vdd}
vp2 p2 0 0
vp1b p1b 0 0
vp2b p2b 0 {vdd}
vgs gs 0 1.5

* Each output starts at -250 mV differential, forced through the 1 GOhm DC paths, and a step of
* 500 mV on the far plates of the sampling capacitors carries it to +250 mV and back. The DC
* paths act over milliseconds, so they hold no charge during the run.
* steps at 50 ns and 550 ns, with 0.1 ns edges
.param offset = -0.25
vstepp farp 0 pwl(0 0 50n 0 50.1n 0.25 550n 0.25 550.1n 0)
vstepn farn 0 pwl(0 0 50n 0 50.1n -0.25 550n -0.25 550.1n 0)
eref1p far1p vref farp 0 1
eref1n far1n vref farn 0 1
eref2p far2p vcmi farp 0 1
eref2n far2n vcmi farn 0 1

* Hold each SC CMFB's DC state through 10 MOhm, as in the DC decks. With the CMG gates the path
* takes microseconds, so the CMFB capacitors carry the common mode through the steps. A 1e9 H
* fixture, as in the loop benches, stopped the transient in its first femtoseconds.
* clamped to the supply, so that no operating point can hold CMG outside it
bcmfb1 cmref1 0 v = min(max(v(ibota1) + 10 * ((v(outp1) + v(outn1)) / 2 - v(vcmi)), 0), v(vdd))
rcmfb1 cmref1 cmg1 10meg
bcmfb2 cmref2 0 v = min(max(v(ibota2) + 10 * ((v(outp2) + v(outn2)) / 2 - v(vcmi)), 0), v(vdd))
rcmfb2 cmref2 cmg2 10meg

* first integrator as in ota1_dc
xota1 vdd 0 pd fbp1 fbn1 outp1 outn1 ibota1 vcmi p1 p2 p1b p2b cmg1 cmg1 ota1

* integrating capacitors, 8 Cu, with DC paths
xcip1 outn1 fbp1 cap_cmim w=7.5e-6 l=7.5e-6 m=8
xcin1 outp1 fbn1 cap_cmim w=7.5e-6 l=7.5e-6 m=8
voffp1 dcp1 outn1 dc {offset / 2}
voffn1 dcn1 outp1 dc {-offset / 2}
rdcp1 dcp1 fbp1 1g
rdcn1 dcn1 fbn1 1g

* sampling units, 8 Cu, stepped, and the DAC half unit on the reference
xcsp1 fbp1 far1p cap_cmim w=7.5e-6 l=7.5e-6 m=8
xcsn1 fbn1 far1n cap_cmim w=7.5e-6 l=7.5e-6 m=8
xchp1 fbp1 vref cap_cmim w=7.5e-6 l=3.75e-6 m=1
xchn1 fbn1 vref cap_cmim w=7.5e-6 l=3.75e-6 m=1
xpsp1 fbp1 0 cparasitic c=60f
xpsn1 fbn1 0 cparasitic c=60f

* next stage: integ2 sampling units, 2 Cu, and wire
xlp1 outp1 vcmi cap_cmim w=7.5e-6 l=7.5e-6 m=2
xln1 outn1 vcmi cap_cmim w=7.5e-6 l=7.5e-6 m=2
xwp1 outp1 0 cparasitic c=80f
xwn1 outn1 0 cparasitic c=80f

* second integrator as in ota2_dc
xota2 vdd 0 pd fbp2 fbn2 outp2 outn2 ibota2 vcmi p1 p2 p1b p2b cmg2 cmg2 ota2

* integrating capacitors, 2 Cu, with DC paths
xcip2 outn2 fbp2 cap_cmim w=7.5e-6 l=7.5e-6 m=2
xcin2 outp2 fbn2 cap_cmim w=7.5e-6 l=7.5e-6 m=2
voffp2 dcp2 outn2 dc {offset / 2}
voffn2 dcn2 outp2 dc {-offset / 2}
rdcp2 dcp2 fbp2 1g
rdcn2 dcn2 fbn2 1g

* sampling units, 2 Cu, stepped about VCMI, with the top-plate and virtual-ground wires
xcsp2 fbp2 far2p cap_cmim w=7.5e-6 l=7.5e-6 m=2
xcsn2 fbn2 far2n cap_cmim w=7.5e-6 l=7.5e-6 m=2
xpsp2 fbp2 0 cparasitic c=20f
xpsn2 fbn2 0 cparasitic c=20f
xpop2 outp2 0 cparasitic c=15f
xpon2 outn2 0 cparasitic c=15f

* next stage: the summer samples I2 in phase 1, loaded by the powered quantizer
xsum vdd 0 cm cm cm vcmi vcmi vcmi outp2 outn2 gs gs 0 p1 p2 0 sump sumn summer
* The quantizer is powered with LATCH low and its threshold nodes held in reset, as in ota2_dc.
xquant vdd 0 pd 0 0 vdd vdd vcmi sump sumn refp refn t0 t1 t2 t3 t4 t5 t6 quantizer
* The summer's top plates float in phase 1, and a floating node fails the direct operating point.
rsump sump vcmi 10meg
rsumn sumn vcmi 10meg

* no table of the initial solution in the log
.option noinit

.control
set num_threads=1
set failed = 0

* Deselect ngspice's transient fallback, so that a failed operating point fails the deck
* instead of starting the run from a transient's end point.
optran 1 1 1 0 10u 0

let done = 0
save outp1 outn1 outp2 outn2
tran 0.1n 1050n 0 0.5n
let done = time[length(time) - 1]
if done < 1049n
  echo "error: transient stopped at $&done s"
  quit 1
end
let vd_slew = v(outp1) - v(outn1)
let vd_slew2 = v(outp2) - v(outn2)

* slope between the 20 % and 80 % crossings of each edge
* Every result is set to a sentinel before its meas, because a failed meas keeps the old value.
* The meas printout is discarded, and only checked values are printed.
set vus_end = _vus
set neg_end = _neg_vus
foreach tag slew slew2
  let vd = 0 * time
  let vd = vd_$tag
  let before = 1e9
  let high = 1e9
  let after = 1e9
  meas tran before find vd at=49n > /dev/null
  meas tran high find vd at=549n > /dev/null
  meas tran after find vd at=1049n > /dev/null
  if before > 1e8 or high > 1e8 or after > 1e8
    echo "error: $tag levels not measured"
    set failed = 1
    continue
  end

  * each edge must swing 500 mV within 5 %
  let swing_up = high - before
  let swing_down = high - after
  if abs(swing_up - 0.5) > 0.025 or abs(swing_down - 0.5) > 0.025
    echo "error: $tag swings $&swing_up V up and $&swing_down V down, not 0.5 V"
    set failed = 1
    continue
  end

  * rising edge
  let level20 = before + 0.2 * swing_up
  let level80 = before + 0.8 * swing_up
  let t20 = -1
  let t80 = -1
  meas tran t20 when vd=$&level20 rise=1 td=50n > /dev/null
  meas tran t80 when vd=$&level80 rise=1 td=50n > /dev/null
  if t20 > 50n and t80 > t20
    let rate = 0.6 * swing_up / (t80 - t20) / 1e6
    echo "$tag$vus_end = $&rate"
  else
    echo "error: $tag rising edge not measured"
    set failed = 1
  end

  * falling edge
  let level80 = after + 0.8 * swing_down
  let level20 = after + 0.2 * swing_down
  let t80 = -1
  let t20 = -1
  meas tran t80 when vd=$&level80 fall=1 td=550n > /dev/null
  meas tran t20 when vd=$&level20 fall=1 td=550n > /dev/null
  if t80 > 550n and t20 > t80
    let rate = 0.6 * swing_down / (t20 - t80) / 1e6
    echo "$tag$neg_end = $&rate"
  else
    echo "error: $tag falling edge not measured"
    set failed = 1
  end
end
if $failed = 1
  quit 1
end
.endc
.end
