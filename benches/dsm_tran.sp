Modulator from power-up at a DC input
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dsm_ctrl_cosim.spice

* supply and bench references through 10 ohm, all ramped from 0 V in 200 ns so that the
* operating point is the unpowered circuit, which always converges
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp0 refp0 0 pwl(0 0 200n 0.943)
rrefp refp0 vrefp 10
vrefn0 refn0 0 pwl(0 0 200n 0.257)
rrefn refn0 vrefn 10
vcm0 cm0 0 pwl(0 0 200n 0.6)
rcm cm0 vcm 10

* differential DC input at level x full scale, 1 kOhm per side
vlevel lev 0 {level}
vinp0 inp0 0 pwl(0 0 200n {0.6 + 0.3*level})
rinp inp0 vinp 1k
vinn0 inn0 0 pwl(0 0 200n {0.6 - 0.3*level})
rinn inn0 vinn 1k

* clock and power-down from kit buffers on the bench supply; PD falls at 1 us, the
* first clock edge comes 125 ns later
vddb vddb 0 pwl(0 0 200n {vdd})
* The clock source has 0.2 ns edges, as an on-chip clock tree gives. With 2 ns edges the
* bench's first buffer sat in its high-gain region for several solver steps at every edge,
* and the transient stopped there with "timestep too small" (design failures, C1).
vclk clk0 0 pulse(0 {vdd} 1.125u 0.2n 0.2n 124.8n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 200n {vdd} 1u {vdd} 1.001u 0)
xpdbuf pd pd0 vddb 0 sg13g2_buf_1

xdut vdd 0 vinp vinn vrefp vrefn vcm clk pd code0 code1 code2 ready dsm

* outputs load kit buffers
xload0 out0 code0 vddb 0 sg13g2_buf_1
xload1 out1 code1 vddb 0 sg13g2_buf_1
xload2 out2 code2 vddb 0 sg13g2_buf_1
xload3 out3 ready vddb 0 sg13g2_buf_1

* Relative tolerance 1e-2 and trtol 1, which the d_cosim logic sets (design failures, Simulation
* time, for every figure here). The default charge tolerance, 1e-14 C, is above a kit gate's device
* charges, so the step grew to 150 ps and more while gates tripped in cascade, and the next solve
* failed; at 3e-15 C the largest step 1 to 3 ns after a CLK edge fell from 216 to 109 ps at tt on
* 36-clock copies. The quiet rest of each phase takes steps of up to 4 ns. There, stiff gate nodes
* swung from step to step under the trapezoidal rule, and runs stopped exactly on CLK edges; xmu 0.3
* mixes in backward Euler and damps that swing to 0.43 of itself a step. Source vbrk drives nothing
* of the modulator: its corners are breakpoints 1 and 0.5 ns before every CLK edge, so the steps
* into an edge are at most 0.5 ns. trtol 7 stopped runs at clock edges.
vbrk nbrk 0 pulse(0 1 1.124u 0.5n 0.5n 124.5n 250n)
rbrk nbrk 0 1k
.option reltol=1e-2 chgtol=3e-15 xmu=0.3
.tran 1n 75.3u 0 4n
.control
save v(code0) v(code1) v(code2) v(ready) v(lev) v(vdd) i(vdd) v(refp0) i(vrefp0) v(refn0) i(vrefn0) v(cm0) i(vcm0)
run
wrdata dsm_tran.txt v(code0) v(code1) v(code2) v(ready) v(lev) v(vdd) i(vdd) v(refp0) i(vrefp0) v(refn0) i(vrefn0) v(cm0) i(vcm0)
.endc
.end
