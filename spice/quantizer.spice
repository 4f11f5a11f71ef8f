* Flash quantizer

.subckt quantizer VDD VSS PD LATCH SUMP SUMN VREFP VREFN T0 T1 T2 T3 T4 T5 T6

* threshold ladder
xladder VDD VSS VREFP VREFN PD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 ladder

* comparator k sees 2k-6 segments, so T0 has the lowest threshold
xcomp0 VDD VSS LATCH SUMP SUMN TAP1 TAP7 T0 TB0 PD comparator
xcomp1 VDD VSS LATCH SUMP SUMN TAP2 TAP6 T1 TB1 PD comparator
xcomp2 VDD VSS LATCH SUMP SUMN TAP3 TAP5 T2 TB2 PD comparator
xcomp3 VDD VSS LATCH SUMP SUMN TAP4 TAP4 T3 TB3 PD comparator
xcomp4 VDD VSS LATCH SUMP SUMN TAP5 TAP3 T4 TB4 PD comparator
xcomp5 VDD VSS LATCH SUMP SUMN TAP6 TAP2 T5 TB5 PD comparator
xcomp6 VDD VSS LATCH SUMP SUMN TAP7 TAP1 T6 TB6 PD comparator

* route from each comparator to the logic, about 30 um of metal
xroute0 T0 VSS cparasitic C=5f
xroute1 T1 VSS cparasitic C=5f
xroute2 T2 VSS cparasitic C=5f
xroute3 T3 VSS cparasitic C=5f
xroute4 T4 VSS cparasitic C=5f
xroute5 T5 VSS cparasitic C=5f
xroute6 T6 VSS cparasitic C=5f

.ends quantizer
