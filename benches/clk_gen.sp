Clock phases and DAC timing in the whole modulator
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/build/logic/dsm_ctrl_cells.spice

* supply and bench references through 10 ohm, ramped from 0 V with PD high
* Every gate crosses its threshold slowly while the supply ramps, and a 2 ns step over that
* failed at ss_cold. The pulse below puts a breakpoint every 0.5 ns until 110 ns, which holds
* the step near 0.1 ns for the ramp alone.
vstep step 0 pulse(0 1m 0 0.5n 0.5n 0.5n 2n 55)
rstep step 0 1k
vdd vdd 0 pwl(0 0 100n {vdd})
vrefp0 refp0 0 pwl(0 0 100n 0.943)
rrefp refp0 vrefp 10
vrefn0 refn0 0 pwl(0 0 100n 0.257)
rrefn refn0 vrefn 10
vcm0 cm0 0 pwl(0 0 100n 0.6)
rcm cm0 vcm 10

* Toggle the input between -1 and +1 of full scale every clock, 60 ns after CLK falls. The
* integrators are held in reset through the measured clocks, so the code steps between 0 and 7
* and every DWA bit moves at each edge, with at least half a step of comparator overdrive.
vinp0 inp0 0 pulse({0.6 - 0.3} {0.6 + 0.3} 510n 1n 1n 249n 500n)
rinp inp0 vinp 1k
vinn0 inn0 0 pulse({0.6 + 0.3} {0.6 - 0.3} 510n 1n 1n 249n 500n)
rinn inn0 vinn 1k

* clock and power-down from kit buffers on the bench supply; PD falls at 200 ns
vddb vddb 0 pwl(0 0 100n {vdd})
vclk clk0 0 pulse(0 {vdd} 325n 0.2n 0.2n 124.8n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 100n {vdd} 200n {vdd} 200.2n 0)
xpdbuf pd pd0 vddb 0 sg13g2_buf_1

* The logic is its kit-cell netlist here, so the DWA selection arrives with its own delay.
xdut vdd 0 vinp vinn vrefp vrefn vcm clk pd code0 code1 code2 ready dsm

xload0 out0 code0 vddb 0 sg13g2_buf_1
xload1 out1 code1 vddb 0 sg13g2_buf_1
xload2 out2 code2 vddb 0 sg13g2_buf_1
xload3 out3 ready vddb 0 sg13g2_buf_1

* Without XSPICE devices ngspice keeps trtol at 7 and takes 0.4 ns steps through the edges. The
* deck sets trtol=1, the value that the whole-modulator bench gets from its bridges, which put
* every margin within 0.05 ns of a run capped at 0.1 ns steps.
.option reltol=5e-3 trtol=1
.tran 0.05n 2.1u 0 2n
.control
save v(vdd) v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.p2d) v(xdut.latch)
+ v(xdut.gsp) v(xdut.gsn) v(xdut.gsv) v(vinp) v(vinn) v(vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.rsti)
run
wrdata clk_gen.txt v(vdd) v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.p2d) v(xdut.latch)
+ v(xdut.gsp) v(xdut.gsn) v(xdut.gsv) v(vinp) v(vinn) v(vcm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.rsti)
.endc
.end
