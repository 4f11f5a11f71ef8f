* dsm_ctrl through d_cosim

.subckt dsm_ctrl VDD VSS CLKG PD BIAS_OK T0 T1 T2 T3 T4 T5 T6 D0 D1 D2 D3 D4 D5 D6 D7 CODE0 CODE1 CODE2 READY RSTI

* Buffer the inputs as the logic's first gates
* The bridges then see a kit gate's output, never a comparator's latch node, whose only other
* load would be junction capacitance.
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

* Sense the inputs
ain [gate_clk gate_pd gate_bias_ok gate_t6 gate_t5 gate_t4 gate_t3 gate_t2 gate_t1 gate_t0]
+ [in_clk in_pd in_bias_ok in_t6 in_t5 in_t4 in_t3 in_t2 in_t1 in_t0] dsm_ctrl_in
* Thresholds and levels follow the supply, as a kit gate's would.
.model dsm_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL
* Bits go in port order, most significant first. Internal node names must differ from the
* ports in more than case, because SPICE node names are not case sensitive.
.model dsm_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dsm_ctrl.vvp"] delay=0.5n
artl [in_clk in_pd in_bias_ok in_t6 in_t5 in_t4 in_t3 in_t2 in_t1 in_t0]
+ [rtl_d7 rtl_d6 rtl_d5 rtl_d4 rtl_d3 rtl_d2 rtl_d1 rtl_d0 rtl_code2 rtl_code1 rtl_code0 rtl_ready rtl_rsti]
+ dsm_ctrl_rtl

* Drive the kit buffers
aout [rtl_d7 rtl_d6 rtl_d5 rtl_d4 rtl_d3 rtl_d2 rtl_d1 rtl_d0 rtl_code2 rtl_code1 rtl_code0 rtl_ready rtl_rsti]
+ [b7 b6 b5 b4 b3 b2 b1 b0 bcode2 bcode1 bcode0 bready brsti] dsm_ctrl_out
.model dsm_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

xd0 D0 b0 VDD VSS sg13g2_buf_1
xd1 D1 b1 VDD VSS sg13g2_buf_1
xd2 D2 b2 VDD VSS sg13g2_buf_1
xd3 D3 b3 VDD VSS sg13g2_buf_1
xd4 D4 b4 VDD VSS sg13g2_buf_1
xd5 D5 b5 VDD VSS sg13g2_buf_1
xd6 D6 b6 VDD VSS sg13g2_buf_1
xd7 D7 b7 VDD VSS sg13g2_buf_1
xcode0 CODE0 bcode0 VDD VSS sg13g2_buf_1
xcode1 CODE1 bcode1 VDD VSS sg13g2_buf_1
xcode2 CODE2 bcode2 VDD VSS sg13g2_buf_1
xready READY bready VDD VSS sg13g2_buf_1
xrsti RSTI brsti VDD VSS sg13g2_buf_1

.ends dsm_ctrl
