Integrator drift at a held DAC code
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dsm.spice

* set the input level of the code (full scale units) and the reset release
.param level = {(2*code - 7) / 7}
.param release = {1.125u + 22*250n + 1n}

* Replace the control logic
* This subcircuit takes the place of dsm_ctrl under dsm.spice. RSTI falls 1 ns after the rising
* clock edge at 6.625 us, as a flop of the logic would release it, once BIAS_OK is high at every
* corner.
.subckt dsm_ctrl VDD VSS CLKG PD BIAS_OK T0 T1 T2 T3 T4 T5 T6 D0 D1 D2 D3 D4 D5 D6 D7 CODE0 CODE1 CODE2 READY RSTI

* keep the logic's input gates as loads
xgclk gate_clk CLKG VDD VSS sg13g2_buf_1
xgpd gate_pd PD VDD VSS sg13g2_buf_1
xgok gate_bias_ok BIAS_OK VDD VSS sg13g2_buf_1
xgt0 gate_t0 T0 VDD VSS sg13g2_buf_1
xgt1 gate_t1 T1 VDD VSS sg13g2_buf_1
xgt2 gate_t2 T2 VDD VSS sg13g2_buf_1
xgt3 gate_t3 T3 VDD VSS sg13g2_buf_1
xgt4 gate_t4 T4 VDD VSS sg13g2_buf_1
xgt5 gate_t5 T5 VDD VSS sg13g2_buf_1
xgt6 gate_t6 T6 VDD VSS sg13g2_buf_1

* hold the units below the code high
vbit0 bit0 VSS pwl(0 0 200n {vdd*(code > 0)})
vbit1 bit1 VSS pwl(0 0 200n {vdd*(code > 1)})
vbit2 bit2 VSS pwl(0 0 200n {vdd*(code > 2)})
vbit3 bit3 VSS pwl(0 0 200n {vdd*(code > 3)})
vbit4 bit4 VSS pwl(0 0 200n {vdd*(code > 4)})
vbit5 bit5 VSS pwl(0 0 200n {vdd*(code > 5)})
vbit6 bit6 VSS pwl(0 0 200n {vdd*(code > 6)})
vbit7 bit7 VSS pwl(0 0 200n {vdd*(code > 7)})
xd0 D0 bit0 VDD VSS sg13g2_buf_1
xd1 D1 bit1 VDD VSS sg13g2_buf_1
xd2 D2 bit2 VDD VSS sg13g2_buf_1
xd3 D3 bit3 VDD VSS sg13g2_buf_1
xd4 D4 bit4 VDD VSS sg13g2_buf_1
xd5 D5 bit5 VDD VSS sg13g2_buf_1
xd6 D6 bit6 VDD VSS sg13g2_buf_1
xd7 D7 bit7 VDD VSS sg13g2_buf_1

* release the integrators
vreset reset VSS pwl(0 0 200n {vdd} {release} {vdd} {release + 0.2n} 0)
xrsti RSTI reset VDD VSS sg13g2_buf_1

* hold the outputs low
xcode0 CODE0 VSS VDD VSS sg13g2_buf_1
xcode1 CODE1 VSS VDD VSS sg13g2_buf_1
xcode2 CODE2 VSS VDD VSS sg13g2_buf_1
xready READY VSS VDD VSS sg13g2_buf_1
.ends dsm_ctrl

* ramp the supply and references from 0 V in 200 ns with PD high, through 10 ohm
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp0 refp0 0 pwl(0 0 200n 0.943)
rrefp refp0 vrefp 10
vrefn0 refn0 0 pwl(0 0 200n 0.257)
rrefn refn0 vrefn 10
vcm0 cm0 0 pwl(0 0 200n 0.6)
rcm cm0 vcm 10

* apply the DC input at the level of the code, 1 kOhm per side
vinp0 inp0 0 pwl(0 0 200n {0.6 + 0.3*level})
rinp inp0 vinp 1k
vinn0 inn0 0 pwl(0 0 200n {0.6 - 0.3*level})
rinn inn0 vinn 1k

* drive the clock and PD through kit buffers (PD falls at 1 us, the first clock edge is at 1.125 us)
vddb vddb 0 pwl(0 0 200n {vdd})
vclk clk0 0 pulse(0 {vdd} 1.125u 0.2n 0.2n 124.8n 250n)
xclkbuf clk clk0 vddb 0 sg13g2_buf_4
vpd pd0 0 pwl(0 0 200n {vdd} 1u {vdd} 1.001u 0)
xpdbuf pd pd0 vddb 0 sg13g2_buf_1

xdut vdd 0 vinp vinn vrefp vrefn vcm clk pd code0 code1 code2 ready dsm

* Stop 1 ns after the rising edge at 8.875 us, so that the record holds the ends of nine phases 2
* after the reset release.
* Without XSPICE devices ngspice keeps trtol at 7 and steps through the edges at TMAX, so the deck
* sets the value that the whole-modulator bench gets from its bridges.
.option reltol=5e-3 trtol=1
.tran 0.05n 8.876u 0 2n
.control
* drop the record of an earlier run
shell rm -f dac_drift.txt
save v(vdd) v(clk) v(xdut.rsti) v(xdut.bias_ok) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
run
wrdata dac_drift.txt v(vdd) v(clk) v(xdut.rsti) v(xdut.bias_ok) v(xdut.i1p) v(xdut.i1n) v(xdut.i2p) v(xdut.i2n)
.endc
.end
