First integrator settling after a large step
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* The input is set so that the first phase 2 after the reset integrates lsb steps of 2 FS / 7
* against DAC code 0 or 7. With lsb = 7 that is full scale against the opposite end of the DAC,
* which the output range cannot hold; a stable loop moves the integrator by 2 LSB at most.
.param steps = {lsb}
.param level = {(1 - 2*code/7) * (2*steps/7 - 1)}
.param release = {1.125u + 22*250n + 1n}

* ramp the supply and references from 0 V in 200 ns with PD high, through 10 ohm
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp0 refp0 0 pwl(0 0 200n 0.943)
rrefp refp0 vrefp 10
vrefn0 refn0 0 pwl(0 0 200n 0.257)
rrefn refn0 vrefn 10
vcm0 cm0 0 pwl(0 0 200n 0.6)
rcm cm0 vcm 10

* DC input, 1 kOhm per side
vinp0 inp0 0 pwl(0 0 200n {0.6 + 0.3*level})
rinp inp0 vinp 1k
vinn0 inn0 0 pwl(0 0 200n {0.6 - 0.3*level})
rinn inn0 vinn 1k

* clock and PD through kit buffers; PD falls at 1 us, the first clock edge is at 1.125 us
vddb vddb 0 pwl(0 0 200n {vdd})
vclk clk0 0 pulse(0 {vdd} 1.125u 0.2n 0.2n 124.8n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 200n {vdd} 1u {vdd} 1.001u 0)
xpdbuf pd pd0 vddb 0 sg13g2_buf_1

* bias, clocks and bootstraps as in the modulator
xbias vdd 0 pd vcmi ibota1 ibota2 bias_ok bias
xclock vdd 0 clk pd clkg p1 p1b p1e p2 p2b p2e p2d p2db latch clkgen
xbootp vdd 0 vinp p1 p1b gsp bootstrap
xbootn vdd 0 vinn p1 p1b gsn bootstrap
xbootv vdd 0 vcm p2 p2b gsv bootstrap

* DAC bits held at the code, through the kit's DAC drive
vbit0 bit0 0 pwl(0 0 200n {vdd*(code > 0)})
vbit1 bit1 0 pwl(0 0 200n {vdd*(code > 1)})
vbit2 bit2 0 pwl(0 0 200n {vdd*(code > 2)})
vbit3 bit3 0 pwl(0 0 200n {vdd*(code > 3)})
vbit4 bit4 0 pwl(0 0 200n {vdd*(code > 4)})
vbit5 bit5 0 pwl(0 0 200n {vdd*(code > 5)})
vbit6 bit6 0 pwl(0 0 200n {vdd*(code > 6)})
vbit7 bit7 0 pwl(0 0 200n {vdd*(code > 7)})
xd0 d0 bit0 vdd 0 sg13g2_buf_1
xd1 d1 bit1 vdd 0 sg13g2_buf_1
xd2 d2 bit2 vdd 0 sg13g2_buf_1
xd3 d3 bit3 vdd 0 sg13g2_buf_1
xd4 d4 bit4 vdd 0 sg13g2_buf_1
xd5 d5 bit5 vdd 0 sg13g2_buf_1
xd6 d6 bit6 vdd 0 sg13g2_buf_1
xd7 d7 bit7 vdd 0 sg13g2_buf_1
xdrive vdd 0 p2d d0 d1 d2 d3 d4 d5 d6 d7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ dacdrive

* release the integrators 1 ns after a rising clock edge, as a flop of the logic would
vreset reset 0 pwl(0 0 200n {vdd} {release} {vdd} {release + 0.2n} 0)
xrsti rsti reset vdd 0 sg13g2_buf_1

* first integrator, loaded by the second and the summer
xint1 vdd 0 pd vinp vinn vrefp vrefn vcmi ibota1 gsp gsn p1 p1b p1e p2 p2b p2d p2db rsti
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ i1p i1n integ1
xint2 vdd 0 pd vcmi ibota2 i1p i1n p1 p1b p2 p2b p2e rsti i2p i2n integ2
xsum vdd 0 vinp vinn vcm vcmi i1p i1n i2p i2n gsp gsn gsv p1 p2 p2e sump sumn summer

* the seven comparators' gates on the summer, 35 fF a side
xgatep sump 0 cparasitic c=35f
xgaten sumn 0 cparasitic c=35f

* Stop 2 ns after phase 1 following the step, which ends at the rising edge at 7.125 us.
* Without XSPICE devices ngspice keeps trtol at 7 and steps through the edges at TMAX, so the deck
* sets the value that the whole-modulator bench gets from its bridges.
.option reltol=5e-3 trtol=1
.tran 0.05n 7.127u 0 0.5n
.control
* drop the record of an earlier run
shell rm -f integ1_step.txt
save v(vdd) v(clk) v(rsti) v(p1) v(p2) v(i1p) v(i1n)
run
wrdata integ1_step.txt v(vdd) v(clk) v(rsti) v(p1) v(p2) v(i1p) v(i1n)
.endc
.end
