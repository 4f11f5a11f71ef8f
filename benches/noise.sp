Input-referred thermal noise of the first integrator
* An estimate from .noise, because ngspice has no periodic noise analysis. Each phase is held
* with its switches on. The noise voltage across the sampling array, which sets the charge that
* the array keeps when its switches open, is integrated over all frequencies in each phase.
* Every clock samples it once in each phase, so it folds evenly into the first Nyquist band and
* its in-band share is 1/OSR. Flicker noise is counted as if it were white, which overstates it.
.include $ROOT/spice/quantizer.spice

.subckt rig VDD PD P1 P1B P1E P2 P2B P2E P2D P2DB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ SAMPLED
xbias VDD 0 PD VCMI IB1 IB2 BIAS_OK bias
xota VDD 0 PD VGN VGP OP ON IB1 VCMI P1 P2 P1B P2B CMF CMF ota1
xarray VDD 0 INP INN REFP REFN VCMI GSP GSN P1 P1B P1E P2 P2D P2DB 0
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ VGP VGN OP ON array1
xnext VDD 0 VCMI OP ON P1 P2 P2E 0 VG2P VG2N O2P O2N array2
r2a VG2P VCMI 1meg
r2b VG2N VCMI 1meg
r2c O2P VCMI 1meg
r2d O2N VCMI 1meg
xsum VDD 0 INP INN CM VCMI OP ON VCMI VCMI GSP GSN 0 P1 P2 P2E SUMP SUMN summer
* comparators in power-down as the summer's load, threshold nodes held in their reset phase
* (tied to VCMI): floating in phase 1, they failed the direct operating point at ss_cold
xquant VDD 0 VDD 0 0 VDD VDD VCMI SUMP SUMN REFP REFN T0 T1 T2 T3 T4 T5 T6 quantizer
* bench references and the input at the common mode through 1 kOhm per side
vrp REFP 0 0.943
vrn REFN 0 0.257
vcm CM 0 0.6
rip INP CM 1k
rin INN CM 1k
* bootstrapped gates held at VIN + VDD in phase 1
egsp GSP 0 P1 0 1.5
egsn GSN 0 P1 0 1.5
* DC paths only. 10 Mohm keeps junction leakage at 85 C to millivolts, as in the loop benches;
* with 1 Gohm the direct operating point failed at ss, 85 C.
rdcp VGP VCMI 10meg
rdcn VGN VCMI 10meg
bfix cmfix 0 v = v(IB1) + 10*((v(OP)+v(ON))/2 - v(VCMI))
lfix cmfix CMF 1e9
* noiseless probe: the differential voltage across the sampling array, as its charge sees it
bsam SAMPLED 0 v = (8*v(xarray.TPP) - v(xarray.BP0) - v(xarray.BP1) - v(xarray.BP2) - v(xarray.BP3)
+ - v(xarray.BP4) - v(xarray.BP5) - v(xarray.BP6) - v(xarray.BP7)) / 8
+ - (8*v(xarray.TPN) - v(xarray.BN0) - v(xarray.BN1) - v(xarray.BN2) - v(xarray.BN3)
+ - v(xarray.BN4) - v(xarray.BN5) - v(xarray.BN6) - v(xarray.BN7)) / 8
.ends rig

vdd vdd 0 {vdd}
vpd pd 0 0
xs vdd pd vdd 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd  s1 rig
xi vdd pd 0 vdd 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0  s2 rig
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
noise v(s1) vdummy dec 20 1 10g
noise v(s2) vdummy dec 20 1 10g
let sampled = noise2.onoise_total
let integrating = noise4.onoise_total
let inband = sqrt((sampled^2 + integrating^2) / 20) * 1e6
let sampling_uv = sampled * 1e6
let integrating_uv = integrating * 1e6
echo "sampling_uv = $&sampling_uv"
echo "integrating_uv = $&integrating_uv"
echo "inband_uv = $&inband"
.endc
.end
