On-resistance of every switch type against the level it passes

* Each switch is one copy of its devices as drawn, with the gate drive of its phase. One end
* sits on the level and the other 10 mV above it, so on-resistance is 10 mV over the current.
* Bodies are as drawn: NMOS on VSS, PMOS on VDD.

vdd vdd 0 {vdd}
vpd pd 0 0

* levels of this corner from the bias block and both OTAs
* Each OTA is held in phase 1 in unity feedback, and its CMFB gate is set as in the DC bench,
* so CMS sits at the level that the refresh switches pass in phase 2. The deck prints the
* levels, so that a false operating point shows.
xbias vdd 0 pd vcmi ib1 ib2 bias_ok bias
xota1 vdd 0 pd o1n o1p o1p o1n ib1 vcmi vdd 0 0 vdd cms1 cms1 ota1
bcm1 cmref1 0 v = v(ib1) + 10 * ((v(o1p) + v(o1n)) / 2 - v(vcmi))
rcm1 cmref1 cms1 10meg
xota2 vdd 0 pd o2n o2p o2p o2n ib2 vcmi vdd 0 0 vdd cms2 cms2 ota2
bcm2 cmref2 0 v = v(ib2) + 10 * ((v(o2p) + v(o2n)) / 2 - v(vcmi))
rcm2 cmref2 cms2 10meg

* swept level and the level 10 mV above it
vlev lev 0 0.6
btop top 0 v = v(lev) + 0.01

* plain switches, one copy for each device and gate drive
* ota1 and ota2 CMFB refresh
vm_n03 n_n03 lev 0
xn03 top vdd n_n03 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
vm_tg1 n_tg1 lev 0
xtg1n top vdd n_tg1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtg1p n_tg1 0 top vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
vm_tg06 n_tg06 lev 0
xtg06n top vdd n_tg06 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xtg06p n_tg06 0 top vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* summer
vm_n05 n_n05 lev 0
xn05 top vdd n_n05 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* array1 VREFN and centring, array2
vm_n1 n_n1 lev 0
xn1 top vdd n_n1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* array1 VREFP and centring
vm_p2 n_p2 lev 0
xp2 n_p2 0 top vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* array1 resets
vm_n2 n_n2 lev 0
xn2 top vdd n_n2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* array1 top plate and virtual ground
vm_n4 n_n4 lev 0
xn4 top vdd n_n4 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* bootstrapped switches with their own bootstraps, one level a clock from 0.2 to 1.0 V
* The gates load as in the modulator: GSP drives eight array1 input switches and one summer
* input switch, GSV the summer's two VCM switches.
vphi phi 0 pulse(0 {vdd} 125n 0.2n 0.2n 124.6n 250n)
vphib phib 0 pulse({vdd} 0 125n 0.2n 0.2n 124.6n 250n)
vlevb levb 0 pwl(0 0.2 250n 0.2 251n 0.25 500n 0.25 501n 0.3 750n 0.3 751n 0.35 1000n 0.35
+ 1001n 0.4 1250n 0.4 1251n 0.45 1500n 0.45 1501n 0.5 1750n 0.5 1751n 0.55 2000n 0.55
+ 2001n 0.6 2250n 0.6 2251n 0.65 2500n 0.65 2501n 0.7 2750n 0.7 2751n 0.75 3000n 0.75
+ 3001n 0.8 3250n 0.8 3251n 0.85 3500n 0.85 3501n 0.9 3750n 0.9 3751n 0.95 4000n 0.95
+ 4001n 1.0)
btopb topb 0 v = v(levb) + 0.01
xbootp vdd 0 levb phi phib gsp bootstrap
vm_b1 n_b1 levb 0
xb1 topb gsp n_b1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l1 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l2 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l3 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l4 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l5 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l6 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xb1l7 levb gsp levb 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vm_b05 n_b05 levb 0
xb05 topb gsp n_b05 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xbootv vdd 0 levb phi phib gsv bootstrap
vm_bv05 n_bv05 levb 0
xbv05 topb gsv n_bv05 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xbv05l levb gsv levb 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1

* levels: VCMI nodes within 50 mV, integrator outputs within 100 mV (86 mV is the largest
* swing a side), IB and CMS within 20 mV, the bench references and VCM as they are
op
let vcmi_v = v(vcmi)
let ib1_v = v(ib1)
let cms1_v = v(cms1)
let ib2_v = v(ib2)
let cms2_v = v(cms2)
print vcmi_v ib1_v cms1_v ib2_v cms2_v
let x = vcmi_v - 0.05
set vg_lo = "$&x"
let x = vcmi_v + 0.05
set vg_hi = "$&x"
let x = vcmi_v - 0.1
set out_lo = "$&x"
let x = vcmi_v + 0.1
set out_hi = "$&x"
let x = ib1_v - 0.02
set ib1_lo = "$&x"
let x = ib1_v + 0.02
set ib1_hi = "$&x"
let x = cms1_v - 0.02
set cms1_lo = "$&x"
let x = cms1_v + 0.02
set cms1_hi = "$&x"
let x = ib2_v - 0.02
set ib2_lo = "$&x"
let x = ib2_v + 0.02
set ib2_hi = "$&x"
let x = cms2_v - 0.02
set cms2_lo = "$&x"
let x = cms2_v + 0.02
set cms2_hi = "$&x"

* plain switches, on-resistance in kOhm over 0.2 to 1.0 V
dc vlev 0.2 1.0 0.005
let r_n03 = 0.01 / i(vm_n03) / 1k
let r_tg1 = 0.01 / i(vm_tg1) / 1k
let r_tg06 = 0.01 / i(vm_tg06) / 1k
let r_n05 = 0.01 / i(vm_n05) / 1k
let r_n1 = 0.01 / i(vm_n1) / 1k
let r_p2 = 0.01 / i(vm_p2) / 1k
let r_n2 = 0.01 / i(vm_n2) / 1k
let r_n4 = 0.01 / i(vm_n4) / 1k
wrdata switch_ron_dc.txt r_n03 r_tg1 r_tg06 r_n05 r_n1 r_p2 r_n2 r_n4

meas dc ron_ota1_vcmi max r_n03 from=$vg_lo to=$vg_hi
meas dc ron_ota1_out max r_n03 from=$out_lo to=$out_hi
meas dc ron_ota1_ib max r_tg1 from=$ib1_lo to=$ib1_hi
meas dc ron_ota1_cms max r_tg1 from=$cms1_lo to=$cms1_hi
meas dc ron_ota2_ib max r_tg06 from=$ib2_lo to=$ib2_hi
meas dc ron_ota2_cms max r_tg06 from=$cms2_lo to=$cms2_hi
meas dc ron_array1_refp max r_p2 from=0.933 to=0.953
meas dc ron_array1_refn max r_n1 from=0.247 to=0.267
meas dc ron_array1_top max r_n4 from=$vg_lo to=$vg_hi
meas dc ron_array1_reset max r_n2 from=$out_lo to=$out_hi
meas dc ron_array2_in max r_n1 from=$out_lo to=$out_hi
meas dc ron_array2_vcmi max r_n1 from=$vg_lo to=$vg_hi
meas dc ron_summer_int max r_n05 from=$out_lo to=$out_hi
meas dc ron_summer_vcmi max r_n05 from=$vg_lo to=$vg_hi

* time constants in the 125 ns half phase, with the capacitance each switch charges: one array1
* unit 84 fF, its 8.5 units and wire 777 fF, 8 units 675 fF, two units 169 fF, the summer top
* plate 506 fF, the CMFB refresh capacitors 30 and 18 fF
let c_ota1 = 30.4f
let c_ota2 = 18.4f
let c_unit = 84.4f
let c_top1 = 777f
let c_int1 = 675f
let c_two = 169f
let c_sum = 506f
let half = 125n
let taus = half / (ron_ota1_vcmi * 1k * c_ota1)
echo "ron_ota1_vcmi_kohm = $&ron_ota1_vcmi"
echo "taus_ota1_vcmi = $&taus"
let taus = half / (ron_ota1_out * 1k * c_ota1)
echo "ron_ota1_out_kohm = $&ron_ota1_out"
echo "taus_ota1_out = $&taus"
let taus = half / (ron_ota1_ib * 1k * c_ota1)
echo "ron_ota1_ib_kohm = $&ron_ota1_ib"
echo "taus_ota1_ib = $&taus"
let taus = half / (ron_ota1_cms * 1k * c_ota1)
echo "ron_ota1_cms_kohm = $&ron_ota1_cms"
echo "taus_ota1_cms = $&taus"
let taus = half / (ron_ota2_ib * 1k * c_ota2)
echo "ron_ota2_ib_kohm = $&ron_ota2_ib"
echo "taus_ota2_ib = $&taus"
let taus = half / (ron_ota2_cms * 1k * c_ota2)
echo "ron_ota2_cms_kohm = $&ron_ota2_cms"
echo "taus_ota2_cms = $&taus"
let taus = half / (ron_array1_refp * 1k * c_unit)
echo "ron_array1_refp_kohm = $&ron_array1_refp"
echo "taus_array1_refp = $&taus"
let taus = half / (ron_array1_refn * 1k * c_unit)
echo "ron_array1_refn_kohm = $&ron_array1_refn"
echo "taus_array1_refn = $&taus"
let taus = half / (ron_array1_top * 1k * c_top1)
echo "ron_array1_top_kohm = $&ron_array1_top"
echo "taus_array1_top = $&taus"
let taus = half / (ron_array1_reset * 1k * c_int1)
echo "ron_array1_reset_kohm = $&ron_array1_reset"
echo "taus_array1_reset = $&taus"
let taus = half / (ron_array2_in * 1k * c_two)
echo "ron_array2_in_kohm = $&ron_array2_in"
echo "taus_array2_in = $&taus"
let taus = half / (ron_array2_vcmi * 1k * c_two)
echo "ron_array2_vcmi_kohm = $&ron_array2_vcmi"
echo "taus_array2_vcmi = $&taus"
let taus = half / (ron_summer_int * 1k * c_two)
echo "ron_summer_int_kohm = $&ron_summer_int"
echo "taus_summer_int = $&taus"
let taus = half / (ron_summer_vcmi * 1k * c_sum)
echo "ron_summer_vcmi_kohm = $&ron_summer_vcmi"
echo "taus_summer_vcmi = $&taus"

* bootstrapped switches at the end of each on phase, one level a clock
* The off phase passes no current, and 1 fA keeps its division finite.
* linearize keeps the 0.1 ns step, so 240 ns into clock k is point 2500 k + 2400
tran 0.1n 4250n 0 0.5n
let r_b1 = 0.01 / (abs(i(vm_b1)) + 1f) / 1k
let r_b05 = 0.01 / (abs(i(vm_b05)) + 1f) / 1k
let r_bv05 = 0.01 / (abs(i(vm_bv05)) + 1f) / 1k
let lev_b = v(levb)
linearize r_b1 r_b05 r_bv05 lev_b
let ron_array1_in = 0
let ron_summer_in = 0
let ron_summer_vcm = 0
let k = 0
while k < 17
  let idx = 2500 * k + 2400
  let level = lev_b[idx]
  let r1 = r_b1[idx]
  let r2 = r_b05[idx]
  let r3 = r_bv05[idx]
  echo "level $&level V: array1_in $&r1, summer_in $&r2, summer_vcm $&r3 kohm"
  if level > 0.29 & level < 0.91
    if r1 > ron_array1_in
      let ron_array1_in = r1
    end
    if r2 > ron_summer_in
      let ron_summer_in = r2
    end
  end
  if level > 0.59 & level < 0.61
    let ron_summer_vcm = r3
  end
  let k = k + 1
end
let c_unit = 84.4f
let c_two = 169f
let half = 125n
let taus = half / (ron_array1_in * 1k * c_unit)
echo "ron_array1_in_kohm = $&ron_array1_in"
echo "taus_array1_in = $&taus"
let taus = half / (ron_summer_in * 1k * c_two)
echo "ron_summer_in_kohm = $&ron_summer_in"
echo "taus_summer_in = $&taus"
let taus = half / (ron_summer_vcm * 1k * c_two)
echo "ron_summer_vcm_kohm = $&ron_summer_vcm"
echo "taus_summer_vcm = $&taus"

.endc
.end
