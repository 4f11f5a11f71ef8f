First integrator loop gain in both phases
* The loop is broken at the OTA outputs (differential mode) and between the CMFB
* sense node and the load gates (common mode), by Middlebrook's voltage and current
* injection, so the OTA keeps its real load on both sides of the break.

.include $ROOT/spice/quantizer.spice

* integrator with its next stage, phases set by static levels
.subckt rig VDD PD P1 P1B P1E P2 P2B P2E P2D P2DB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ OP ON LP LN CMS CMG
xbias VDD 0 PD VCMI IB1 IB2 BIAS_OK bias
xota VDD 0 PD VGN VGP OP ON IB1 VCMI P1 P2 P1B P2B CMS CMG ota1
xarray VDD 0 INP INN REFP REFN VCMI GSP GSN P1 P1B P1E P2 P2D P2DB 0
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ VGP VGN LP LN array1
* next stage: the second integrator's array samples I1 in phase 2
xnext VDD 0 VCMI LP LN P1 P2 P2E 0 VG2P VG2N O2P O2N array2
r2a VG2P VCMI 1meg
r2b VG2N VCMI 1meg
r2c O2P VCMI 1meg
r2d O2N VCMI 1meg
* the summer and quantizer see I1 in phase 1
xsum VDD 0 INP INN CM VCMI LP LN VCMI VCMI GSP GSN GSV P1 P2 P2E SUMP SUMN summer
* The quantizer is powered with LATCH low, so the preamplifiers are biased and their input gates
* load the summer with their channel, while the StrongARM latches sit in reset. The threshold
* nodes are held in their reset phase (P1 low, P2 and P2E high), tied to VCMI, because in phase 1
* they float on capacitors and junctions alone and the direct operating point then fails. They
* touch no summer node, so the summer's load is the same in either phase.
xquant VDD 0 PD 0 0 VDD VDD VCMI SUMP SUMN REFP REFN T0 T1 T2 T3 T4 T5 T6 quantizer
* bench references and input at the common mode
vrp REFP 0 0.943
vrn REFN 0 0.257
vcm CM 0 0.6
rip INP CM 1k
rin INN CM 1k
egsp GSP 0 P1 0 1.5
egsn GSN 0 P1 0 1.5
egsv GSV 0 P2 0 1.5
* DC paths only: virtual grounds and the CMFB node hold no charge in an operating point.
* 10 Mohm keeps junction leakage at 85 C to millivolts (1 Gohm let it float the virtual grounds
* by volts, and the operating point failed); its pole near 23 kHz is far below crossover.
rdcp VGP VCMI 10meg
rdcn VGN VCMI 10meg
* The summer's top plates float in phase 1, and a floating node fails the direct operating point.
rsump SUMP VCMI 10meg
rsumn SUMN VCMI 10meg
* The fixture is clamped to the supply. Unclamped, Newton found a false solution with CMG far
* above VDD, passed into IB by the CMFB switch whose gate was then below its source.
bfix cmfix 0 v = min(max(v(IB1) + 10*((v(OP)+v(ON))/2 - v(VCMI)), 0), v(VDD))
lfix cmfix CMG 1e9
.ends rig

vdd vdd 0 {vdd}
vpd pd 0 0

* one copy for each phase, mode and injection
* differential mode, voltage injection
xa2v vdd pd 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0  oa2p oa2n la2p la2n ca2 ca2 rig
va2p la2p oa2p dc 0 ac 0.5
va2n la2n oa2n dc 0 ac 0.5 180
xa1v vdd pd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd  oa1p oa1n la1p la1n ca1 ca1 rig
va1p la1p oa1p dc 0 ac 0.5
va1n la1n oa1n dc 0 ac 0.5 180

* differential mode, current injection
xb2i vdd pd 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0  ob2p ob2n lb2p lb2n cb2 cb2 rig
vob2p ob2p nb2p 0
vlb2p nb2p lb2p 0
ib2p 0 nb2p dc 0 ac 0.5
vob2n ob2n nb2n 0
vlb2n nb2n lb2n 0
ib2n 0 nb2n dc 0 ac 0.5 180
xb1i vdd pd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd  ob1p ob1n lb1p lb1n cb1 cb1 rig
vob1p ob1p nb1p 0
vlb1p nb1p lb1p 0
ib1p 0 nb1p dc 0 ac 0.5
vob1n ob1n nb1n 0
vlb1n nb1n lb1n 0
ib1n 0 nb1n dc 0 ac 0.5 180

* common mode, voltage and current injection at the CMFB node
xc2v vdd pd 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0  oc2p oc2n oc2p oc2n sc2v gc2v rig
vc2v gc2v sc2v dc 0 ac 1
xc2i vdd pd 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0  od2p od2n od2p od2n sc2i gc2i rig
vmc2 sc2i nc2 0
vlc2 nc2 gc2i 0
ic2 0 nc2 dc 0 ac 1
xc1v vdd pd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd  oc1p oc1n oc1p oc1n sc1v gc1v rig
vc1v gc1v sc1v dc 0 ac 1
xc1i vdd pd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd  od1p od1n od1p od1n sc1i gc1i rig
vmc1 sc1i nc1 0
vlc1 nc1 gc1i 0
ic1 0 nc1 dc 0 ac 1

.ac dec 40 1k 1g
.control
run

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv2 = -(v(oa2p) - v(oa2n)) / (v(la2p) - v(la2n))
let ti2 = -(i(vob2p) - i(vob2n)) / (i(vlb2p) - i(vlb2n))
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tv1 = -(v(oa1p) - v(oa1n)) / (v(la1p) - v(la1n))
let ti1 = -(i(vob1p) - i(vob1n)) / (i(vlb1p) - i(vlb1n))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tvc2 = -v(sc2v) / v(gc2v)
let tic2 = -i(vmc2) / i(vlc2)
let tc2 = (tvc2 * tic2 - 1) / (tvc2 + tic2 + 2)
let tvc1 = -v(sc1v) / v(gc1v)
let tic1 = -i(vmc1) / i(vlc1)
let tc1 = (tvc1 * tic1 - 1) / (tvc1 + tic1 + 2)

* crossover, phase margin and closed-loop bandwidth
let t2db = db(t2)
let t2ph = 180 / pi * cph(t2)
let h2db = db(t2 / (1 + t2))
let t1db = db(t1)
let t1ph = 180 / pi * cph(t1)
let tc2db = db(tc2)
let tc2ph = 180 / pi * cph(tc2)
let tc1db = db(tc1)
let tc1ph = 180 / pi * cph(tc1)
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph at=fc2
meas ac bw2 when h2db=-3 fall=1
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph at=fc1
meas ac fcc2 when tc2db=0 fall=1
meas ac phc2 find tc2ph at=fcc2
meas ac fcc1 when tc1db=0 fall=1
meas ac phc1 find tc1ph at=fcc1
let gain0 = t2db[0]
let pm = 180 + ph2
let hold_pm = 180 + ph1
let cm_pm = 180 + phc2
if phc1 < phc2
  let cm_pm = 180 + phc1
end
let bw = bw2 / 1e6
let fc = fc2 / 1e6
let fch = fc1 / 1e6
echo "loop_gain_db = $&gain0"
echo "crossover_mhz = $&fc"
echo "bw_mhz = $&bw"
echo "pm_deg = $&pm"
echo "hold_crossover_mhz = $&fch"
echo "hold_pm_deg = $&hold_pm"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
