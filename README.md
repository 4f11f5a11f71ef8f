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
runs of `signoff sim` on one bench or of `signoff run signoff/dsm.toml`. Each names its bench. Rows
that are not met, and the reason, are listed in `signoff/pending`.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| OTA1 DC gain (dB) | 58.3 | 59.2 | 57.8 | ota1_dc |
| First integrator closed-loop bandwidth (MHz) | 21.8 | 13.5 | 39.3 | integ1_loop |
| First integrator phase margin, integrating / hold (deg) | 76.2 / 73.9 | 81.2 / 80.7 | 68.0 / 62.4 | integ1_loop |
| First integrator common-mode phase margin (deg) | 118.7 | 114.0 | 120.9 | integ1_loop |
| Second integrator phase margin, integrating / hold (deg) | 77.3 / 74.1 | 81.4 / 80.4 | 70.2 / 64.1 | integ2_loop |
| Second integrator common-mode phase margin (deg) | 116.5 | 115.3 | 119.0 | integ2_loop |
| Bias settling after a 1 us supply ramp (us) | 1.39 | 1.95 | 0.39 | bias_start |
| BIAS_OK after the bias settles, 1 us ramp (us) | 0.83 | 2.50 | 0.18 | bias_start |
| In-band input noise at 85 C, estimated from .noise (uV rms) | 48.5 | 46.1 | 51.1 | noise |
| Power-down current at 85 C (uA) | 0.344 | 0.069 | 1.724 | dsm_pd |
| P1E ahead of P1 / P2E ahead of P2 (ns) | 0.50 / 0.53 | 0.69 / 0.76 | 0.40 / 0.42 | clk_gen |
| Bootstraps off before the other phase, 1 to 2 / 2 to 1 (ns) | 0.82 / 0.88 | 1.21 / 1.19 | 0.67 / 0.68 | clk_gen |
| P2D after the last DWA bit (ns) | 1.06 | 1.03 | 1.23 | clk_gen |
| P2D falling after P2 (ns) | 0.18 | 0.29 | 0.13 | clk_gen |
| First integrator drift, DAC held at code 0 / 7 (% FS a clock) | -0.073 / -0.125 | -0.062 / -0.124 | -0.093 / -0.126 | dac_drift |

The integrator rows, the noise and the OTA gain come from the first cut's runs, and the bias,
power-down, clock and drift rows from `signoff sim` runs of this design, one run each. In the
clock bench the logic is its kit-cell netlist, so the DWA selection arrives with its own delay,
and the input steps between -1 and +1 of full scale every clock, so that every DWA bit moves with
at least half a step of comparator overdrive.

The whole modulator converts on transistors at every corner. Each of the 13 runs of dsm_tran
that `signoff run` makes reached its last clock (296) in `signoff sim` runs of this design, one run
each (schematic, logic through d_cosim). Start-up error is the mean of clocks 64 to 95 against the
mean of clocks 96 to 295, mean error that mean against the ideal level, and READY the first clock
at which it is high.

| Run | Start-up error (% FS) | Mean error (% FS) | READY (clock) | Power (uW) |
|---|---|---|---|---|
| tt, level -0.5 | 0.00 | 0.00 | 50 | 147.1 |
| tt, level 0 | 0.14 | 0.14 | 50 | 147.8 |
| tt, level 0.5 | 0.89 | 0.00 | 50 | 147.4 |
| ss_cold, level -0.5 | 0.14 | 0.14 | 57 | 80.7 |
| ss_cold, level 0 | 0.29 | 0.29 | 57 | 81.6 |
| ss_cold, level 0.5 | 1.04 | 0.14 | 57 | 81.2 |
| ff_hot, level -0.5 | 0.14 | 0.14 | 45 | 310.4 |
| ff_hot, level 0 | 0.00 | 0.00 | 45 | 311.1 |
| ff_hot, level 0.5 | 0.75 | 0.14 | 45 | 310.6 |
| tt mismatch sample 1, level -0.5 | 0.89 | 0.00 | 49 | 140.6 |
| tt mismatch sample 2, level -0.5 | 0.29 | 0.29 | 50 | 133.2 |
| tt mismatch sample 1, level 0.5 | 0.75 | 0.14 | 49 | 140.9 |
| tt mismatch sample 2, level 0.5 | 1.32 | 0.43 | 50 | 133.7 |

The power row of the specification is judged at tt and level 0 (147.8 uW against 400 uW).

Started from a 100 us supply ramp with PD low (`make ramp CORNER=tt`, level 0.5, schematic), the
modulator raised READY 2.6 us before VDD reached 90 % of its final value, and the mean of the 32
clocks from READY lay within 0.29 % FS of the mean of the next 100 clocks.

## Using it

You need `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

Set up a fresh machine and run the whole modulator at the typical corner (about 37 CPU minutes):

    bash .ci/run --setup && signoff sim signoff/dsm.toml dsm_tran --corner tt --at level=0

Run the tests (measurement code and the logic testbench):

    make test

`make all` netlists the leaf cells and builds the logic for d_cosim and for the power-down bench.
`bash .ci/run` builds, runs the tests and then `signoff run` whole on every configuration in
`signoff/` but the locked limits.

## Simulation time

A whole-modulator run of 296 clocks (dsm_tran, one ngspice thread, relative tolerance 5e-3, steps
of at most 2 ns) took 2,020 to 2,230 s with four to eight runs at once on this 8-core machine, about
80,000 time points each. That is 7.4 s a clock at tt and 7.0 to 7.5 s at ss_cold, of which about
145 steps a clock fall in the bursts after the two clock edges and 120 in the quiet rest of the
phases. The 13 runs of `signoff run` need about 7.5 CPU hours, so they alone hold 8 cores for about
an hour. The sine bench needs 576 clocks, about 70 CPU minutes a corner, so `make sine CORNER=tt`
runs it outside CI, as `make ramp CORNER=tt` does with the start from a 100 us supply ramp.
