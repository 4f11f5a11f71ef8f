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
| READY | output | high 38 clocks after BIAS_OK, which is within 64 clocks of PD falling with the supply in range (clock 45 to 57 in Results). READY does not watch VDD. With a slow supply ramp it can rise before VDD reaches 1.08 V, so hold PD high until the supply is in range. |

## Results

The first three columns come from the clean-clone `.ci/run` of commit 03fd883, in which every bench
simulates ota1 and array1 from their extracted netlists (wire capacitance) and the other blocks as
schematics with estimated wire loads. The last column repeats ss_cold from `signoff sim` runs of
earlier commits with the first integrator's schematic, for comparison. No single run made that
column, and its noise figure comes from the first cut. Each row names its bench. Rows that are
not met, and the reason, are listed in `signoff/pending`.

| Figure | tt | ss_cold | ff_hot | ss_cold, schematic core | Bench |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | 57.8 | 58.5 | 57.8 | 58.5 | ota1_dc |
| First integrator closed-loop bandwidth (MHz) | 21.4 | 13.8 | 35.0 | 13.8 | integ1_loop |
| First integrator phase margin, integrating / hold (deg) | 69.9 / 64.2 | 74.9 / 71.3 | 63.4 / 54.9 | 80.1 / 80.9 | integ1_loop |
| First integrator common-mode phase margin (deg) | 117.4 | 114.5 | 117.5 | 115.0 | integ1_loop |
| First integrator error after a 2 LSB step, code 0 / 7 (%) | | 0.33 / 0.43 | | - / 0.41 | integ1_step (`make step`) |
| Second integrator phase margin, integrating / hold (deg) | 75.1 / 71.7 | 78.7 / 77.2 | 70.2 / 64.2 | 78.8 / 77.4 | integ2_loop |
| Second integrator common-mode phase margin (deg) | 119.0 | 118.5 | 119.1 | 118.6 | integ2_loop |
| Bias settling after a 1 us supply ramp (us) | 1.39 | 1.95 | 0.39 | 1.95 | bias_start |
| BIAS_OK after the bias settles, 1 us ramp (us) | 0.83 | 2.50 | 0.17 | 2.50 | bias_start |
| In-band input noise at 85 C, estimated from .noise (uV rms) | 45.7 | 43.7 | 47.8 | 46.1 | noise |
| Power-down current at 85 C (uA) | 0.348 | 0.071 | 1.741 | 0.069 | dsm_pd |
| P1E ahead of P1 / P2E ahead of P2 (ns) | 0.53 / 0.56 | 0.74 / 0.79 | 0.43 / 0.45 | 0.69 / 0.76 | clk_gen |
| Bootstraps off before the other phase, 1 to 2 / 2 to 1 (ns) | 0.77 / 0.88 | 1.10 / 1.25 | 0.59 / 0.67 | 1.21 / 1.19 | clk_gen |
| P2D after the last DWA bit (ns) | 0.97 | 0.76 | 0.89 | 1.03 | clk_gen |
| P2D falling after P2 (ns) | 0.19 | 0.32 | 0.14 | 0.29 | clk_gen |
| First integrator drift, DAC held at code 0 / 7 (% FS a clock) | -0.147 / -0.219 | -0.124 / -0.205 | -0.174 / -0.237 | -0.062 / -0.124 | dac_drift |
| Worst quantizer threshold against its ideal (% FS, a quarter step is 7.1) | 1.56 | 4.24 | 0.22 | - | quant |

In the clean-clone run of commit 307eddb (ota1 and array1 extracted, the other blocks as
schematics) the loop benches load the summer with the powered
quantizer, LATCH low, in place of a fixed stand-in. Their figures moved by 0.2 degrees at most
(first integrator, tt: 69.9 / 64.0 degrees, ff_hot: 63.4 / 54.7; second integrator, tt: 74.9 / 71.7,
ff_hot: 70.0 / 64.2). ota1's gain at a differential output of +-250 mV, where the model's first
integrator peaks at about 200 mV, is 57.4, 57.3 and 57.5 dB at tt, ss_cold and ff_hot (own rows
ota1_gain_swing_neg and _pos, at least 50 dB). At +-340 mV it falls to 54.3 dB at tt and 47.9 dB at
ss_cold, where the second stage leaves saturation.

The step row comes from `make step` runs outside CI (the schematic core's at code 7 only, from an
earlier run). In the clock bench the logic is its kit-cell netlist, so the DWA selection
arrives with its own delay, and the input steps between -1 and +1 of full scale every clock, so that
every DWA bit moves with at least half a step of comparator overdrive.

The whole modulator converts on transistors at every corner. The table comes from the
clean-clone `.ci/run` of commit 039ccc8 (ota1 and array1 extracted, the other blocks as schematics,
logic through d_cosim; relative tolerance 1e-2, charge tolerance 3e-15 C, xmu 0.3, steps of at
most 4 ns, breakpoints before each clock edge: Simulation time). All 13 runs of dsm_tran that
`signoff run` makes reached their last clock (296), among them the tt mismatch sample 2 at level
0.5, which had stopped at clock 251 in the run of commit 539edd9. Start-up error is the mean of
clocks 64 to 95 against the mean of clocks 96 to 295, mean error that mean against the ideal level,
and READY the first clock at which it is high. ff_hot at level 0 has the largest start-up error,
1.79 % FS against the row's 2 % FS (0.14 % FS in the run of commit 539edd9).

| Run | Start-up error (% FS) | Mean error (% FS) | READY (clock) | Power (uW) |
|---|---|---|---|---|
| tt, level -0.5 | 0.14 | 0.14 | 50 | 155.0 |
| tt, level 0 | 0.75 | 0.14 | 50 | 155.9 |
| tt, level 0.5 | 0.29 | 0.29 | 50 | 155.4 |
| ss_cold, level -0.5 | 0.14 | 0.14 | 57 | 83.2 |
| ss_cold, level 0 | 0.14 | 0.14 | 57 | 84.3 |
| ss_cold, level 0.5 | 0.14 | 0.14 | 57 | 83.8 |
| ff_hot, level -0.5 | 0.89 | 0.00 | 45 | 330.5 |
| ff_hot, level 0 | 1.79 | 0.00 | 45 | 331.2 |
| ff_hot, level 0.5 | 0.61 | 0.29 | 45 | 330.8 |
| tt mismatch sample 1, level -0.5 | 0.61 | 0.29 | 49 | 150.5 |
| tt mismatch sample 2, level -0.5 | 0.14 | 0.14 | 50 | 143.0 |
| tt mismatch sample 1, level 0.5 | 0.14 | 0.14 | 49 | 150.9 |
| tt mismatch sample 2, level 0.5 | 0.29 | 0.29 | 50 | 143.4 |

The power row of the specification is judged at tt and level 0 (155.9 uW against 400 uW in that run). The
third quantizer, with its preamplifiers, raised it from 145.8 uW (clean-clone run of commit ddd4f6e). In the two tt mismatch samples of the
quantizer bench (same run of commit 03fd883, schematic) the worst threshold error is 2.90 and
6.47 % FS (row quant_threshold_mismatch).

Started from a 100 us supply ramp with PD low (`make ramp CORNER=tt`, level 0.5, schematic core and the
earlier quantizer, one run recorded in commit 9420fd6, not run again on this design), the
modulator raised READY 2.6 us before VDD reached 90 % of its final value, and the mean of the 32
clocks from READY lay within 0.29 % FS of the mean of the next 100 clocks.

A -6 dBFS sine of 23.4 kHz (bin 3 of 512 clocks, from clock 48, recorded from clock 64) gave an
SNDR of 63.94 dB in 100 kHz at tt, Hann-windowed (`make sine CORNER=tt`, one run on the cells and sine deck of commit c01068c, which the model work leaves unchanged:
ota1 and array1 extracted, the other blocks as schematics, logic through d_cosim, no thermal
noise). The estimate leaves the window's DC bins 0 and 1 and the signal's bins 2 to 4 out and scales
the noise of bins 5 to 12 to the band's 12 bins. On 512 clocks the estimate itself spreads by a few
dB as the record's start moves, so it cannot tell a small change of the loop from its own spread:
the model's long records judge the SNDR (Model). The spectrum below is drawn by
`scripts/plot_spectrum.py` from the codes that run saved.

![Output spectrum at tt, -6 dBFS, Hann window](doc/sine_spectrum.png)

The quantization noise rises by about 40 dB a decade above 100 kHz, as a second-order loop's
should, down to about -85 dBFS a bin in the band. The flat in-band floor of about -68 dBFS a bin
that earlier records showed came from the rectangular window then used, whose sidelobes carried the
shaped noise above the band into it (design failures, Whole modulator).

## Model

`model/dsm_model.sv` is a real-number model of the modulator in SystemVerilog, run in Icarus
Verilog one clock a step. It contains the control logic itself (`rtl/dsm_ctrl.sv`), so the DWA
pointer, the integrator reset and READY are the chip's. In phase 1 the second integrator takes I1,
and the summer adds X, I1 and I2 for the seven comparators, each at its measured threshold plus an
offset drawn from a fixed seed. In phase 2 the first integrator takes X less the eight DAC units
that DWA selects, each unit with its own mismatch. Each integrator step has the finite gain of an
SC integrator (Kim and Yoo, "Design of a 67-dB DR, 1.2-V, 0.18-um Sigma-Delta Modulator for
WCDMA", translated title, section II.4 and Appendix A) with the OTA's gain read at the integrator's
output swing, then slewing and single-pole settling over the 122 ns of the half phase (section II.5
and Appendix B). Thermal noise is a seeded Gaussian at the input with the in-band rms of the noise
bench.

The command bench `model` simulates the blocks at the corner and takes every parameter from them:

| Parameter | Bench | What is read |
|---|---|---|
| OTA gain against output swing | ota1_dc, ota2_dc | DC gain at 0 and at +-100 to +-340 mV differential output, forced through the DC feedback paths |
| Feedback factor in the integrating phase | integ1_loop and ota1_dc, integ2_loop and ota2_dc | loop crossover over the OTA's unity-gain frequency |
| Closed-loop bandwidth | integ1_loop, integ2_loop | -3 dB bandwidth in the integrating phase |
| Slew rate | ota_slew | 20 to 80 % of a 0.5 V differential step, the slower direction |
| Summer weights of I1 and I2 | summer_gain | gain to the sum at the comparators' decision, against the gain from X |
| Thresholds | quant | each comparator's threshold at the summer's X input |
| Comparator offset sigma | quant, 20 samples at ss_cold, schematic, outside CI | 2.0 % FS rms about the nominal run |
| Input noise | noise | in-band input-referred noise from .noise at the corner's temperature |
| Unit capacitor sigma | the kit's MIM mismatch and array1's unit | 1 % um / sqrt(area), 0.13 % |

It prints each parameter with its bench, then the SNDR at -6 and -2 dBFS (8192 clocks, sine on bin
47 at 22.9 kHz, Blackman-Harris window), the SNDR loss with a 1 % unit sigma against none (mean of
five fixed seeds), and the first integrator's peak output, which the gain table covers. The bench
`agree` runs the transistor modulator (the dsm_tran deck, its own run) beside the block benches at
level 0.5, runs the model with READY on the same clock, and prints the difference of the mean codes
over clocks 96 to 295.

The model's rows, from the clean-clone `.ci/run` of commit 307eddb (ota1 and array1 extracted, the
other blocks as schematics), with the transistor sine records for comparison:

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| SNDR at -6 dBFS, 8192 clocks (dB) | 63.50 | 64.96 | 63.16 | model_sndr, at least 60 |
| SNDR at -2 dBFS, 8192 clocks (dB) | 67.02 | 68.43 | 69.33 | model_sndr_m2, at least 66 (stretch) |
| SNDR loss with 1 % unit sigma (dB) | 0.46 | 0.16 | 0.41 | model_mismatch_loss, at most 3 (stretch) |
| Mean code, model against transistors, level 0.5 (% FS) | 0.29 | 0.29 | 0.29 | model_agree, at most 1 |
| SNDR of the 512-clock sine record, model with thermal noise (dB) | 63.13 | 59.98 | 62.93 | |
| The same without thermal noise (dB) | 65.97 | 65.84 | 69.97 | |
| The same record on transistors, no thermal noise (dB) | 63.94 | 58.05 | - | `make sine` |

Both 512-clock figures take the same input, start and Hann window. At tt the model without
thermal noise reads 2.0 dB above the transistors. At ss_cold it reads 7.8 dB above them, more than
the 3 dB that the estimate's own spread explains, and the cause is not found (design failures,
Whole modulator). On the long records the model keeps ss_cold at 64.96 dB, 5 dB above the row.
The agreement runs at level 0.5 put the mean of clocks 96 to 295 within one code step over the 200
clocks (0.29 % FS) of the transistors' at every corner. They take about an hour a corner, so
`make agree` runs them outside CI, and the row stays open in `signoff/pending` until the
whole-modulator runs are cheaper (Simulation time).

`make sweep` runs the model against input level at every corner. Every figure below is the
model's (one run of each, outside CI, on the working tree between commits 54d6386 and 307eddb,
ota1 and array1 extracted, the model's parameters from the blocks at that corner):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR at -6 dBFS (dB) | 63.50 | 64.96 | 63.16 |
| SNDR at -2 dBFS (dB) | 67.02 | 68.43 | 69.33 |
| Peak SNDR (dB, at dBFS) | 67.02 at -2 | 68.43 at -2 | 69.33 at -2 |
| Dynamic range (dB) | 69.77 | 71.09 | 69.58 |
| Largest stable input (dBFS) | -1 | -1 | -1 |
| First integrator peak at -6 dBFS (mV differential) | 192.2 | 203.4 | 191.9 |

At 0 dBFS the SNDR falls to 49.2, 49.4 and 47.8 dB at tt, ss_cold and ff_hot, and the first
integrator swings to 277, 226 and 388 mV, where the OTA's gain falls off. The dynamic range is the mean of SNDR
less input level over the points from -60 to -20 dBFS. ff_hot has the lowest SNDR at -6 dBFS
because its input noise is the largest (47.8 uV, against 41.7 uV at tt and 36.8 uV at ss_cold).

The summer's weights are own rows (summer_weight_i1 and summer_weight_i2, 0.8 to 1.2, bench
summer_gain). With every other parameter of the ss_cold model of `make sweep` held, the model
gives 62.1 dB at -6 dBFS with the I2 weight at 0.8 and 63.2 dB with the I1 weight at 0.8, against
65.0 dB at the measured weights (model runs outside CI, one each), so the range keeps the 60 dB
row. `summer_gain` reads 1.0004 and 1.0005 at tt (one `signoff sim` run on the working tree of
commit a4c173b, schematic). The planted fault of `signoff/dsm.toml`, the second unit of I2's summer
input tied to VCMI, halves the I2 weight: the summer bench read 0.500 to 0.501 at the three corners
in a faults run on that working tree (schematic), and the faults check of `signoff run` catches it
there (75 s in the clean-clone CI of commit 539edd9). The same fault takes the model to 58.47 dB at ss_cold (one
`signoff sim` run of the model on a patched copy, with the offset sigma of an earlier setting,
1.0 % FS), and 57.8 dB with the I2 weight alone set to 0.5 in the model of `make sweep`.

## Layout

The first integrator's OTA and capacitor array are drawn in Magic by two short Tcl scripts,
`layout/ota1.tcl` and `layout/array1.tcl`, which `make layout` runs. Every device comes from the
kit's Magic generators and every wire from the scripts, with the device sizes as variables at the
top of each script.

![First integrator core, ota1 (left) and array1 (right)](doc/integ1_layout.png)

The picture is made by `make plots` from the GDS that `make layout` writes.

| Cell | Area (um2) | Extracted wiring (fF) | DRC | LVS |
|---|---|---|---|---|
| ota1 | 8,823 | 841 | clean | match |
| array1 | 27,967 | 921 | clean | match |

Area, DRC and LVS come from `signoff run signoff/integ1.toml` in the clean-clone run of commit
03fd883, and the wiring capacitance from the extraction of the same layout in the clean-clone run
of commit ddd4f6e.

In ota1 the input pair and the PMOS output loads are common-centroid, and the first-stage loads,
output devices, nulling resistors and capacitors are mirrored about the centre line. The unit
capacitors of array1 stand in mirrored rows inside a ring of dummies whose plates are tied to VSS,
so each group of eight units (sampling and integrating, P and N) has its centroid at the array's
centre. Every unit's bottom plate is wired alike, and VSS shield tracks separate the reference,
input, gate and output buses. The bootstrapped gate tracks keep 2.6 um from every neighbour,
because their wire load takes charge from the boost capacitor.

Both configurations simulate the two cells from their extracted netlists (wire capacitance, no
wire resistance). `signoff run signoff/integ1.toml` runs DRC in the kit's KLayout deck, LVS in
Magic and netgen, and the first integrator's loop (integ1_bw), and plants a layout fault (half of
ota1's output-load fingers gated from IB), which LVS catches. In `signoff/dsm.toml` every block
bench and every whole-modulator run uses the same extracted cells. The wire estimates between the
OTA and the array sit in `spice/integ1.spice`.

## Switches

`make switches` sweeps the on-resistance of every switch type of the modulator from 0.2 to 1.0 V at
ss_cold (switch_ron, schematic switch copies, one run of commit 7711472). The worst value over the levels that each
switch passes, and the number of time constants that a half phase of 125 ns holds with its load:

| Switch | Worst on-resistance (kOhm) | Time constants in 125 ns |
|---|---|---|
| ota1 CMFB, VCMI / output (NMOS 0.3 um) | 12.3 / 18.7 | 335 / 219 |
| ota1 CMFB, IB / CMS (gate 1 um) | 114 / 109 | 36 / 38 |
| ota2 CMFB, IB / CMS (gate 0.6 um) | 120 / 134 | 57 / 51 |
| array1 VREFP (PMOS) / VREFN (NMOS) | 1.76 / 2.55 | 840 / 581 |
| array1 top plate / reset | 0.58 / 1.90 | 280 / 97 |
| array1 input, bootstrapped (0.3 to 0.9 V) | 4.12 | 360 |
| array2 input / VCMI | 4.44 / 3.00 | 166 / 246 |
| summer input / VCM, bootstrapped | 9.75 / 4.30 | 76 / 172 |
| summer I1 and I2 / VCMI | 10.5 / 6.96 | 71 / 35 |

The CMFB gates pass IB and CMS at 0.57 to 0.61 V, where neither device of a plain gate is fully on
at ss_cold, so they are wider than the other small switches.

## Using it

You need `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

Set up a fresh machine and run the whole modulator at the typical corner. `--samples 0` keeps it
to the nominal run, because a sampled row names the bench and would add two mismatch runs. The run
took 32 to 43 minutes with up to eight simulations at once in the clean-clone run named
under Simulation time:

    bash .ci/run --setup && signoff sim signoff/dsm.toml dsm_tran --corner tt --at level=0 --samples 0

Run the tests (measurement code and the logic testbench):

    make test

`make all` netlists the leaf cells, builds the logic for d_cosim and for the power-down bench, and
draws the layout. `bash .ci/run` builds, runs the tests and then `signoff run` whole on every
configuration in `signoff/` but the locked limits.

These targets run longer records outside CI, at one corner each:

| Target | Bench | What it shows |
|---|---|---|
| `make sine CORNER=tt` | dsm_sine | the output spectrum of a 576-clock sine |
| `make agree` | the model and dsm_tran | the model's mean code against the transistors' at level 0.5, every corner |
| `make sweep` | the model | the model's SNDR against input level at every corner: peak SNDR, dynamic range and the largest stable input |
| `make ramp CORNER=tt` | dsm_ramp | start-up from a 100 us supply ramp with PD low |
| `make step` | integ1_step | the first integrator's 2 LSB step at ss_cold, codes 0 and 7 |
| `make switches` | switch_ron | the on-resistance of every switch type at ss_cold |
| `make crossings` | the block benches | each block at the crossings of the supply, temperature, process and passive corners (doc/crossings.rst) |

## Simulation time

A whole-modulator run of 296 clocks (dsm_tran, one ngspice thread) takes trapezoidal integration
with xmu 0.3, trtol 1, which the d_cosim logic sets, a relative tolerance of 1e-2, a charge
tolerance of 3e-15 C, steps of at most 4 ns, and breakpoints 1 and 0.5 ns before every clock edge
from a source that drives nothing of the modulator. At the default charge tolerance the step control
hardly saw the kit gates' small charges, so the step grew to 150 ps and more just as a cascade of
gates tripped, and the next solve failed; with longer quiet steps, the stiff nodes of the gates
swung from step to step and runs stopped on clock edges (design failures, Simulation time). In the
clean-clone `.ci/run` of commit 039ccc8 the runs took 32 to 43 minutes with up to eight
simulations at once on this 8-core machine, and all 13 reached their last clock (Results). The whole
`.ci/run` took 84 minutes, against the specification's aim of 30 (`signoff/pending`, ci_time).
Most of a run's time goes to the devices' equations: in ngspice's statistics of a 4 us copy at the
earlier tolerance of 5e-3 (netlists of commit 307eddb, ota1 and array1 extracted), 89 % of the time
loads the devices, at 3.8 Newton iterations a time point.

The agreement runs, a transistor run and the model's block benches at each corner, about 50 CPU
minutes a corner at the settings of the clean-clone CI of commit 307eddb, would add a third round of
whole-modulator runs to CI, which would likely pass 100 minutes, so `make agree` runs them outside CI
and model_agree stays in `signoff/pending` with the figures of that run. They have not been run with
the present transient setting. The sine bench needs 576 clocks, about 70 CPU minutes a corner at its relative tolerance
of 5e-3, so `make sine CORNER=tt` runs it outside CI, as `make ramp CORNER=tt` does with the start
from a 100 us supply ramp.

Earlier clean-clone runs, all on this machine: commit 539edd9, at a relative tolerance of 1e-2 with
a 2 ns cap and no charge tolerance of its own, took 100 minutes, and one of its 13 runs stopped at
clock 251. Commits 34af3b6, c4fe4fd and 7ac297c, on the way to the present setting, were stopped
after 9 to 26 minutes when runs had stopped on clock edges. Commit 03fd883 took 69 minutes at a relative tolerance
of 5e-3 (6.5 to 7.0 s a clock with five to eight runs at once). Commit 307eddb, with the agreement
runs and the summer fault in the normal run, ran every whole-modulator run to its last clock at
about 57 CPU minutes a run, but was still going at 88 minutes. Commit 4edc41e, without them, did not
finish within CI's 120 minutes; on 36-clock copies this machine then took about 49 CPU minutes a run
with seven at once.
