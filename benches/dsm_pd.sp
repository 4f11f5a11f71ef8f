Modulator power-down current
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/build/logic/dsm_ctrl_cells.spice

* supply and bench references through 10 ohm, all ramped from 0 V in 200 ns so that the
* operating point is the unpowered circuit, which always converges
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp0 refp0 0 pwl(0 0 200n 0.943)
rrefp refp0 vrefp 10
vrefn0 refn0 0 pwl(0 0 200n 0.257)
rrefn refn0 vrefn 10
vcm0 cm0 0 pwl(0 0 200n 0.6)
rcm cm0 vcm 10

* input at the common mode, 1 kOhm per side
vinp0 inp0 0 pwl(0 0 200n 0.6)
rinp inp0 vinp 1k
vinn0 inn0 0 pwl(0 0 200n 0.6)
rinn inn0 vinn 1k

* clock running and PD high, both from kit buffers on the bench supply
vddb vddb 0 pwl(0 0 200n {vdd})
vclk clk0 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 200n {vdd})
xpdbuf pd pd0 vddb 0 sg13g2_buf_1

xdut vdd 0 vinp vinn vrefp vrefn vcm clk pd code0 code1 code2 ready dsm

xload0 out0 code0 vddb 0 sg13g2_buf_1
xload1 out1 code1 vddb 0 sg13g2_buf_1
xload2 out2 code2 vddb 0 sg13g2_buf_1
xload3 out3 ready vddb 0 sg13g2_buf_1

* A node held only by leakage drifts for microseconds, so the current is taken in two windows
* and the bench shows that they agree.
.tran 1n 8u
.control
run
meas tran isupply avg i(vdd) from=6u to=8u
meas tran irefp avg i(vrefp0) from=6u to=8u
meas tran irefn avg i(vrefn0) from=6u to=8u
meas tran icm avg i(vcm0) from=6u to=8u
meas tran isupply_early avg i(vdd) from=4u to=6u
meas tran irefp_early avg i(vrefp0) from=4u to=6u
meas tran irefn_early avg i(vrefn0) from=4u to=6u
meas tran icm_early avg i(vcm0) from=4u to=6u
let idd = (abs(isupply) + abs(irefp) + abs(irefn) + abs(icm)) * 1e6
let idd_early = (abs(isupply_early) + abs(irefp_early) + abs(irefn_early) + abs(icm_early)) * 1e6
let supply_ua = abs(isupply) * 1e6
let idd_change_pct = abs(idd - idd_early) / idd * 100
echo "supply_ua = $&supply_ua"
echo "idd_early_ua = $&idd_early"
echo "idd_ua = $&idd"
echo "idd_change_pct = $&idd_change_pct"
.endc
.end
