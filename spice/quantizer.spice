* Flash quantizer

.subckt quantizer VDD VSS PD LATCH P1 P2 P2E VCMI SUMP SUMN VREFP VREFN T0 T1 T2 T3 T4 T5 T6

* threshold nodes and preamplifier bias
* Each node is reset to VCMI with the summer and moved by the ladder taps in phase 1.
xladder VDD VSS VREFP VREFN VCMI PD P1 P2 P2E TH1 TH2 TH3 TH4 TH5 TH6 TH7 VBP ladder

* comparator k compares the summer with TH(k+1) - TH(7-k), so T0 has the lowest threshold
xcomp0 VDD VSS LATCH SUMP SUMN TH1 TH7 T0 TB0 PD VBP comparator
xcomp1 VDD VSS LATCH SUMP SUMN TH2 TH6 T1 TB1 PD VBP comparator
xcomp2 VDD VSS LATCH SUMP SUMN TH3 TH5 T2 TB2 PD VBP comparator
xcomp3 VDD VSS LATCH SUMP SUMN TH4 TH4 T3 TB3 PD VBP comparator
xcomp4 VDD VSS LATCH SUMP SUMN TH5 TH3 T4 TB4 PD VBP comparator
xcomp5 VDD VSS LATCH SUMP SUMN TH6 TH2 T5 TB5 PD VBP comparator
xcomp6 VDD VSS LATCH SUMP SUMN TH7 TH1 T6 TB6 PD VBP comparator

* route from each comparator to the logic, about 30 um of metal
xroute0 T0 VSS cparasitic C=5f
xroute1 T1 VSS cparasitic C=5f
xroute2 T2 VSS cparasitic C=5f
xroute3 T3 VSS cparasitic C=5f
xroute4 T4 VSS cparasitic C=5f
xroute5 T5 VSS cparasitic C=5f
xroute6 T6 VSS cparasitic C=5f

.ends quantizer
