* First integrator

.subckt integ1 VDD VSS PD VINP VINN VREFP VREFN VCMI IB GSP GSN P1 P1B P1E P2 P2B P2D P2DB RSTI
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ OUTP OUTN
xarray VDD VSS VINP VINN VREFP VREFN VCMI GSP GSN P1 P1B P1E P2 P2D P2DB RSTI
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HIB0 HIB1 HIB2 HIB3 HIB4 HIB5 HIB6 HIB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOB0 LOB1 LOB2 LOB3 LOB4 LOB5 LOB6 LOB7 
+ VGP VGN OUTP OUTN array1
* the P-side array feeds the inverting input, whose output is OUTP
xota VDD VSS PD VGN VGP OUTP OUTN IB VCMI P1 P2 P1B P2B CM CM ota1
* estimated output wires to the second integrator and the summer
xcwp OUTP VSS cparasitic C=20f
xcwn OUTN VSS cparasitic C=20f
.ends integ1
