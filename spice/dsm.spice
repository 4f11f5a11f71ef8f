* Delta-sigma modulator

.subckt dsm VDD VSS VINP VINN VREFP VREFN VCM CLK PD CODE0 CODE1 CODE2 READY

* reference decoupling, bias and clocks
xdecap VSS VREFP VREFN VCM decap
xbias VDD VSS PD VCMI IBOTA1 IBOTA2 BIAS_OK bias
xclock VDD VSS CLK PD CLKG P1 P1B P1E P2 P2B P2E P2D P2DB LATCH clkgen

* bootstrapped gates, one for each source node and phase
xbootp VDD VSS VINP P1 P1B GSP bootstrap
xbootn VDD VSS VINN P1 P1B GSN bootstrap
xbootv VDD VSS VCM P2 P2B GSV bootstrap

* loop filter
xint1 VDD VSS PD VINP VINN VREFP VREFN VCMI IBOTA1 GSP GSN P1 P1B P1E P2 P2B P2D P2DB RSTI
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ I1P I1N integ1
xint2 VDD VSS PD VCMI IBOTA2 I1P I1N P1 P1B P2 P2B P2E RSTI I2P I2N integ2
xsum VDD VSS VINP VINN VCM VCMI I1P I1N I2P I2N GSP GSN GSV P1 P2 P2E SUMP SUMN summer

* quantizer, logic and DAC drive
xquant VDD VSS PD LATCH P1 P2 P2E VCMI SUMP SUMN VREFP VREFN T0 T1 T2 T3 T4 T5 T6 quantizer
xctrl VDD VSS CLKG PD BIAS_OK T0 T1 T2 T3 T4 T5 T6 D0 D1 D2 D3 D4 D5 D6 D7 CODE0 CODE1 CODE2 READY RSTI dsm_ctrl
xdrive VDD VSS P2D D0 D1 D2 D3 D4 D5 D6 D7
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ dacdrive
.ends dsm
