ota2 gain and loop gain, integrating phase

.include $ROOT/spice/quantizer.spice

* supplies and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vmeter vdd vdd_ota 0
vcm cm 0 0.6
vrp refp 0 0.943
vrn refn 0 0.257
vpd pd 0 0

* bias
xbias vdd 0 pd vcmi ibota1 ibota2 bias_ok bias
vib1 ibota1 vdd 0

* phase 1 held, in which the second integrator integrates
* The CMFB refresh capacitors sit on their references. With every switch open their plates
* float, and the direct operating point fails.
vp1 p1 0 {vdd}
vp2 p2 0 0
vp1b p1b 0 0
vp2b p2b 0 {vdd}
vgs gs 0 1.5

* amplifier
xota vdd_ota 0 pd inp inn outp outn ibota2 vcmi p1 p2 p1b p2b cmg cmg ota2

* Hold the SC CMFB's DC state through 10 MOhm, so that AC analysis has an operating point.
* The path is open above 50 kHz, and the gain of 10 overrides switch leakage on CMG.
* clamped to the supply, so that no operating point can hold CMG outside it
bcmfb cmref 0 v = min(max(v(ibota2) + 10 * ((v(outp) + v(outn)) / 2 - v(vcmi)), 0), v(vdd))
rcmfb cmref cmg 10meg

* loop broken at the inputs by differential voltage injection
vinjp inp fbp dc 0 ac 0.5
vinjn inn fbn dc 0 ac 0.5 180

* integrating capacitors, 2 Cu, with a DC path for the operating point
xcip outn fbp cap_cmim w=7.5e-6 l=7.5e-6 m=2
xcin outp fbn cap_cmim w=7.5e-6 l=7.5e-6 m=2
rdcp dcp fbp 1g
rdcn dcn fbn 1g

* differential output offset, half in each DC path
.param offset = 0
voffp dcp outn dc {offset / 2}
voffn dcn outp dc {-offset / 2}

* sampling units, 2 Cu, bottom plates on VCMI, with the top-plate and virtual-ground wires
xcsp fbp vcmi cap_cmim w=7.5e-6 l=7.5e-6 m=2
xcsn fbn vcmi cap_cmim w=7.5e-6 l=7.5e-6 m=2
xpsp fbp 0 cparasitic c=20f
xpsn fbn 0 cparasitic c=20f
xpop outp 0 cparasitic c=15f
xpon outn 0 cparasitic c=15f

* next stage: the summer samples I2 in phase 1, loaded by the powered quantizer
xsum vdd 0 cm cm cm vcmi vcmi vcmi outp outn gs gs 0 p1 p2 0 sump sumn summer
* The quantizer is powered with LATCH low, so the preamplifiers are biased and their input gates
* load the summer with their channel, while the StrongARM latches sit in reset. The threshold
* nodes are held in their reset phase, tied to VCMI, because in phase 1 they float and the direct
* operating point fails. They touch no summer node, so the summer's load is the same.
xquant vdd 0 pd 0 0 vdd vdd vcmi sump sumn refp refn t0 t1 t2 t3 t4 t5 t6 quantizer
* The summer's top plates float in phase 1, and a floating node fails the direct operating point.
rsump sump vcmi 10meg
rsumn sumn vcmi 10meg

.control
set num_threads=1
set failed = 0

* Deselect ngspice's transient fallback, so that a failed operating point fails the deck
* instead of handing on a transient's end point.
optran 1 1 1 0 10u 0

* operating point
let current_ua = 1e9
op
let current_ua = i(vmeter) * 1e6
let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcmi)) * 1000
let vcmi_v = v(vcmi)
if current_ua > 1e8
  echo "error: no operating point"
  quit 1
end
echo "current_ua = $&current_ua"
echo "vocm_mv = $&vocm_mv"
echo "vcmi_v = $&vcmi_v"

* open-loop gain and loop gain
* Each result is set to a sentinel after the analysis and before its meas, so a failed meas
* cannot leave a value that passes. The meas printout is discarded, and only checked values are
* printed.
destroy all
ac dec 40 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gdb = db(gain)
let loop = -(v(fbp) - v(fbn)) / (v(inp) - v(inn))
let ldb = db(loop)
let lph = 180 / pi * cph(loop)
let gain_db = -1e9
let ugf = -1
let phase_ugf = -1e9
let gbw = -1
meas ac gain_db find gdb at=10 > /dev/null
meas ac ugf when ldb=0 > /dev/null
meas ac phase_ugf find lph when ldb=0 > /dev/null
meas ac gbw when gdb=0 > /dev/null
if gain_db > -1e9 and ugf > 0 and phase_ugf > -1e9 and gbw > 0
  let ugf_mhz = ugf / 1e6
  let gbw_mhz = gbw / 1e6
  let pm_deg = 180 + phase_ugf
  echo "gain_db = $&gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "gbw_mhz = $&gbw_mhz"
else
  echo "error: open-loop gain, crossover or phase not measured"
  set failed = 1
end

* gain against output offset
* Every plot is destroyed before an analysis and each result starts at a sentinel, so a failed
* analysis cannot leave an earlier value to be printed.
set sign = -1
set mv_end = _mv
set db_end = _db
foreach side m p
  foreach mv 340 300 250 170 100
    destroy all
    let target = $sign * $mv / 1000
    alterparam offset = $&target
    reset

    * offset reached, within 5 % of the target
    let reached = 1e9
    op
    let reached = v(outp) - v(outn)
    if abs(reached - target) >= 0.05 * abs(target)
      echo "error: output offset $&reached V, target $&target V"
      set failed = 1
      continue
    end
    let reached_mv = 1000 * reached
    echo "out_$side$mv$mv_end = $&reached_mv"

    * gain at 10 Hz
    destroy all
    let gain = 1e9
    ac lin 1 10 10
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    if gain < 1e9
      echo "gain_$side$mv$db_end = $&gain"
    else
      echo "error: no gain at offset $side$mv"
      set failed = 1
    end
  end
  set sign = 1
end
if $failed = 1
  quit 1
end
.endc
.end
