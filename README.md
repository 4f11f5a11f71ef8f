# Delta-sigma modulator for bioimpedance

This IP is a duty-cycled, second-order, full-feedforward switched-capacitor delta-sigma modulator in
IHP SG13G2. It converts a 100 kHz band from a 4 MHz clock (oversampling ratio 20) with a 3-bit flash
quantizer and an 8-unit capacitor DAC whose units are rotated by data weighted averaging (DWA). The
feedforward paths carry the input around both integrators, so the integrators process only shaped
quantization noise and their outputs swing by about one quantizer step. This lets a 1.2 V loop run on
sg13_lv devices with low-gain, low-power OTAs.

```
          VINP/VINN                                             CODE[2:0], READY
             |                                                        ^
             +-------------------------------+                        |
             |                               v                        |
        +---------+   I1   +---------+  I2  +--------+  SUM  +-----------+   T[6:0]  +----------+
   ---->| integ1  |------->| integ2  |----->| summer |------>| quantizer |---------->| dsm_ctrl |
        | (array1 |---+    | (array2 |      | 1:1:1  |       | 7 x comp. |           | DWA, seq.|
        |  ota1)  |   |    |  ota2)  |      +--------+       | + ladder  |           +----------+
        +---------+   +------------------------^                +-----------+                | D[7:0]
             ^                                                                   +----------+ |
             +-------------------- 8-unit DAC, HI/LO per unit <-------------------| dacdrive |<+
                                                                                 +----------+
   bias (beta multiplier, VCMI, BIAS_OK)   clkgen (PD gate, P1/P2 non-overlap, P2D, LATCH)
   bootstrap x3 (VINP and VINN in phase 1, VCM in phase 2)   decap (VREFP, VREFN, VCM)
```

The first integrator is delaying and the second is not, so the quantizer input is
`U = X + I1 + I2` and `Y = X + (1 - z^-1)^2 E`. Both integrator gains are 1. Code k (0 to 7) stands
for `(2k - 7) / 7` of full scale, and full scale is 0.6 V differential peak.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | differential input at the VCM common mode, full scale 0.6 V peak |
| VREFP, VREFN | input | DAC references, VCM + 0.343 V and VCM - 0.343 V |
| VCM | input | 0.6 V common mode |
| CLK | input | 4 MHz, 50 % duty |
| PD | input | power-down, high active, asynchronous |
| CODE[2:0] | output | code k, updated on the rising edge of CLK |
| READY | output | high from the 64th clock after start-up |

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet), in
runs of `signoff run signoff/dsm.toml` or `signoff sim` on one bench. Each names its bench. Rows that
are not met, and the reason, are listed in `signoff/pending`.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| OTA1 DC gain (dB) | 58.3 | 59.2 | 57.8 | ota1_dc |
| First integrator closed-loop bandwidth (MHz) | 21.8 | 13.5 | 39.3 | integ1_loop |
| First integrator phase margin, integrating / hold (deg) | 76.2 / 73.9 | 81.2 / 80.7 | 68.0 / 62.4 | integ1_loop |
| First integrator common-mode phase margin (deg) | 118.7 | 114.0 | 120.9 | integ1_loop |
| Second integrator phase margin, integrating / hold (deg) | 77.3 / 74.1 | 81.4 / 80.4 | 70.2 / 64.1 | integ2_loop |
| Second integrator common-mode phase margin (deg) | 116.5 | 115.3 | 119.0 | integ2_loop |
| Bias settling after a 1 us supply ramp (us) | 1.39 | 1.94 | 0.39 | bias_start |
| In-band input noise at 85 C, estimated from .noise (uV rms) | 48.5 | 46.1 | 51.1 | noise |
| Power-down current at 85 C (uA) | 1.56 | 3.82 | 1.66 | dsm_pd |

The whole modulator converts on transistors. In the clean-clone `signoff run` of the commit that
gives the bench clock 0.2 ns edges (schematic), 5 of its 13 296-clock dsm_tran runs reached their
last clock: tt at level 0 (start-up error 0.46 % FS, mean error 0.43 % FS, READY at clock 80,
157 uW), tt at level -0.5 (0.29 % FS, 0.29 % FS, READY at clock 80, 155 uW), ss_cold at level -0.5
(0.61 % FS, 0.29 % FS, READY at clock 90, 86 uW), ff_hot at level 0.5 (0.29 % FS, 0.29 % FS, READY
at clock 74, 325 uW) and the second mismatch sample at tt, level 0.5 (0.75 % FS, 0.14 % FS). The
power row is met. The other 8 runs, tt at level 0.5 among them, stopped with "timestep too small"
where an RC delay of the clock generator trips, so the start-up, mean-error and mismatch rows are
not judged at every corner and the typical-corner row misses its level 0.5. The same runs made by
hand before it (`signoff sim`, one run each) gave the same figures and the same stop times. A
stop comes when a Newton solve fails over the step that holds such a trip: ngspice 45 then
restarts from the failed iterate, which the kit's OSDI models take without limiting, so every
retry fails. The runs and settings tried are listed in the design failures. The whole `.ci/run`
took 76 minutes of wall time on 8 cores.

## Using it

You need `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

Set up a fresh machine and run the whole modulator at the typical corner (about 40 CPU minutes):

    bash .ci/run --setup && signoff sim signoff/dsm.toml dsm_tran --corner tt --at level=0

Run the tests (measurement code and the logic testbench):

    make test

`make all` netlists the leaf cells and builds the logic for d_cosim and for the power-down bench.
`bash .ci/run` builds, runs the tests and then `signoff run` whole on every configuration in
`signoff/` but the locked limits.

## Simulation time

The whole modulator was timed on one thread of this machine at a relative tolerance of 5e-3. A
20-clock run at level 0 took 168 CPU seconds at tt (8.4 s a clock). A run of 4 idle and 20 running
clocks at level 0.5 took 193 s at ss_cold and 228 s at ff_hot (about 8 and 9.5 s a clock). dsm_tran
runs 296 clocks, about 40 CPU minutes a corner at that rate. The sine bench needs 576 clocks, about 80 CPU
minutes a corner, so `make sine CORNER=tt` runs it outside CI.
