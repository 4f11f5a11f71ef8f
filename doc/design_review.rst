Design review
=============

The plan of the modulator was reviewed before design work, by hand calculation against the kit's
models and the requirements. Every finding below is carried by the design. The last column names the
bench or run that covers it, and says so where that bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - OTA1 loop crossover at ss_cold: a 20 MHz GBW with a feedback factor of 0.44 falls to about
       5.8 MHz once rhigh is 25 % high and cap wcs adds 10 %.
     - blocks integ1_bw
     - ss_cold is the sizing corner. The bias is a beta multiplier on rhigh and the nulling resistor is
       rhigh, so both track. GBW is about 34 MHz at tt.
     - integ1_loop at every corner (integ1_bw, integ1_pm). The bias current is printed by bias_start.
   * - R2
     - One 0.6 V common mode at 1.08 V, ss, -20 C leaves a PMOS pair without headroom and a
       transmission gate with neither device on.
     - blocks every transistor row at ss_cold
     - The OTAs work at VCMI (0.24 to 0.41 V from the bias block) with NMOS top-plate switches.
       The input and VCM switches are bootstrapped. VREFP is passed by PMOS and VREFN by NMOS.
       Resets short outputs together and virtual grounds together.
     - dsm_tran at ss_cold at every level. switch_ron (`make switches`) sweeps every switch type
       from 0.2 to 1.0 V at ss_cold and prints its worst on-resistance over the levels it passes
       (README, Switches).
   * - R3
     - Power-down current with CLK running at ff_hot: flops in reset still take clock energy.
     - blocks pd_current
     - PD gates CLK in clkgen ahead of every fanout. The bench clock driver has its own supply.
     - dsm_pd at 85 C at every corner: 0.34, 0.07 and 1.72 uA at tt, ss and ff (signoff sim,
       schematic, after D1). The run with CLK stopped is not recorded yet.
   * - R4
     - A supply ramp with PD low lets the sequencer start from random flop states and release the
       loop before the bias settles.
     - blocks startup in that mode
     - BIAS_OK comes from the bias block once its current is within 5 % and the supply has headroom.
       The logic reset is PD or not BIAS_OK, released on a clock edge.
     - bias_start at 1 and 100 us ramps (bias_startup). The logic bench starts from random flop
       states with BIAS_OK rising late. `make ramp` at tt, level 0.5 (100 us supply ramp with PD
       low, schematic): READY rose 2.6 us before VDD reached 90 %, and the 32 clocks after it were
       within 0.29 % FS of the next 100. The 1 us ramp and the ss_cold and ff_hot corners are not
       run yet.
   * - R5
     - An ideal loop's 32-clock mean already differs from its settled value by up to 1.8 % FS.
     - costs margin on startup
     - The analog start-up may add at most 0.2 % FS. The settled value is the 200-clock mean.
     - startup at three levels at every corner. The model sweep of levels is not built yet.
   * - R6
     - Nine sampling units per side carry noise, eight carry signal, and cap bcs is 10 % low.
     - blocks noise at ff_hot
     - 85 fF units (Cs1 = 0.68 pF per side) and a half-size centring capacitor. OTAs at most 54 uV.
     - noise at 85 C at every corner, an estimate from .noise with the centring capacitor in the
       array: 48.5, 46.1 and 51.1 uV at tt, ss and ff (signoff run, schematic).
   * - R7
     - Comparator offset against the threshold spacing adds 1.3 dB of quantization noise.
     - costs margin on model_sndr
     - Summer weights 1 : 1 : 1 with 2-unit capacitors. Preamplifiers ahead of the latches and
       threshold nodes on the summer's common mode (C4). The model is to carry the thresholds and
       the summer gain.
     - quant_threshold and quant_threshold_mismatch (worst 6.47 % FS against 7.1 % FS in two tt
       samples, `signoff sim` runs of commit 294dc9c). The transistor sine rows left the specification; the model is
       not built yet.
   * - R8
     - The next-stage load was benched in the wrong phase, which hides a 45 to 54 degree margin in
       phase 1.
     - costs margin on stability
     - The second integrator samples I1 while the first integrates, and each OTA is benched in both
       phases.
     - integ1_pm, integ1_hold_pm, integ2_pm, integ2_hold_pm.
   * - R9
     - The transistor rows need about 20 long runs, which may exceed the 30-minute aim.
     - costs margin on CI time
     - Mismatch rows take 2 samples and planted faults go on short benches. A 20-clock run at tt and
       ss_cold was timed first.
     - The CPU time per clock and the wall time of the whole CI run are in the README. The sine
       bench runs outside CI.
   * - R10
     - Above -2 dBFS the second integrator swings more than planned.
     - minor
     - The model finds the largest stable input and the datasheet states it.
     - The model sweep of input level is not built yet.
   * - S1
     - A test sine with no set frequency can put its third harmonic out of band, so a modulator with a
       third harmonic at -55 dBc can pass sine_sndr.
     - blocks sine_sndr as a test
     - The sine is in bin 3 of 512 clocks (23.4 kHz), so the second and third harmonics fall in band.
       The SNDR code sums every in-band bin but the signal.
     - dsm_sine (outside CI, not run yet). The SNDR tests include a third harmonic in band.

Review of the first cut
-----------------------

The landed first cut was run whole and read again as netlists and waveforms. Each finding below has
a row, whether it is mended yet or not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - 12 of 13 whole-modulator runs stop with "timestep too small" at a clock edge.
     - blocks every whole-modulator row
     - Mended. A failed Newton solve over a step that holds a logic trip ends the run, because
       ngspice restarts from the failed iterate and the kit's OSDI models take it without
       limiting. The bench clock has 0.2 ns edges, and the clock generator is built from kit delay
       cells, so no slow ramp drives a logic threshold (D5).
     - Every dsm_tran run of the clean-clone signoff run reaches clock 296, at every corner, level
       and sample (README).
   * - C2
     - The AC benches reach their operating point only by the transient fallback, and integ1_loop
       finds none at 85 C.
     - blocks the integ1 rows (integ1_loop found none at tt once the bias clamp of D1 was added)
     - Mended in the benches, which left plates floating. The loop decks hold their virtual grounds
       and the summer's top plates through 10 Mohm, drive GSV, and clamp the CMFB fixture to the
       supply, and ota1_dc holds phase 1. The first-stage load is unchanged: an OTA with the
       cross-coupled pair at 0.85 of the diode met the block rows but stuck the modulator at code 0
       at ss_cold, level -0.5 (design failures, Bias and OTAs).
     - ota1_dc, integ1_loop, integ2_loop and noise at tt, ss_cold and ff_hot, with no fallback
       note in signoff's report (the clean-clone CI run named in the README). With the third quantizer, integ2_loop and noise fell back
       at ss_cold once more (commit 9a8f29b); the loop bench now holds the quantizer's threshold
       nodes in reset, and the noise bench holds its virtual grounds through 10 Mohm.
   * - C3
     - Power-down current of 3.82 uA at ss, 1.08 V, 85 C.
     - blocks pd_current
     - Mended with D1.
     - dsm_pd at every corner at 85 C (pd_current, pd_settled).
   * - C4
     - Comparator offset sigma of 11 mV and 20 % threshold drift over corners.
     - costs margin on the model's SNDR
     - Mended at the third attempt (design failures, Quantizer). Each comparator has a
       preamplifier ahead of its latch, with identical signal and threshold pairs (4u/1u, wells on
       VDD). Seven threshold nodes are reset to VCMI with the summer node and moved in phase 1 by
       tap differences of a ladder between VREFP and VREFN, so the thresholds follow
       VREFP - VREFN and centre on the summer's common mode. The worst threshold error is 1.56 %
       FS at tt, 4.24 % FS at ss_cold, 0.22 % FS at ff_hot and 2.90 and 6.47 % FS in two tt
       mismatch samples, against a quarter step (7.1 % FS), with the bench started from a supply
       ramp. The earlier attempts kicked the summer
       node by 300 to 435 mV, or missed at ff_hot (9.6 % FS). The offset sigma is not estimated
       from two samples.
     - quant at every corner (quant_threshold) and in two mismatch samples
       (quant_threshold_mismatch), schematic, `signoff sim` runs of commit 294dc9c.
   * - C5
     - OTA1 slew of 9.3 V/us at ss_cold against 10 V/us.
     - may cost settling
     - Shown to settle. With ota1 and array1 extracted, the largest step of the stable loop (2 LSB)
       leaves 0.33 % (code 0) and 0.43 % (code 7) of the step at the end of the phase at ss_cold,
       read before phase 1 falls, when the next stage samples it. The slower output slews at 6.6 to
       6.8 V/us, and the residue acts as a small error in the first integrator's gain. The faster OTA of the C2 attempt failed the modulator at ss_cold (design failures).
     - integ1_step at ss_cold, DAC at codes 0 and 7 (`make step`, extracted core).
   * - C6
     - The loop is released 24 clocks after BIAS_OK, and READY rose at clock 80.
     - costs margin on startup
     - Mended. The integrators leave reset 8 clocks after the logic's reset release and READY
       rises 36 clocks after it. The BIAS_OK delay capacitor is 0.49 pF, which keeps BIAS_OK after
       the bias current settles at ff_hot (bias_start) and brings it within about 20 clocks of PD
       at ss_cold.
     - startup at every corner and level. READY is printed by dsm_tran: clock 45 at ff_hot, 50 at
       tt and 57 at ss_cold. The 100 us supply ramp with PD low, once at tt (`make ramp`, R4).
   * - C7
     - clk_gen, ctrl_clk and quant are run by no row or target.
     - minor
     - clk_gen is the clock bench of D5 and D6, with rows of its own. ctrl_clk is removed, because
       clk_gen runs the clock generator, the logic and the DAC drive with their real loads. quant
       has its threshold rows (C4).
     - clk_gen rows (clk_p1e_lead, clk_p2e_lead, clk_nonoverlap_12, clk_nonoverlap_21,
       clk_dac_order, clk_dwa_margin), and quant_threshold and quant_threshold_mismatch.
   * - C8
     - The DAC switches opened with early phase 2, before the top-plate switches on P2, so their
       charge landed in Ci in proportion to the code (about 2.7 % DAC gain error at tt).
     - blocks mean_error_mismatch, risks model_agree
     - P2D is the AND of P2 and a slow copy of early phase 2, so it falls one gate after P2 and the
       bottom plates open last.
     - dac_drift at codes 0 and 7 (row dac_drift) and clk_dac_order. In a scratch copy with P2D
       falling on early phase 2 the drift was about 2.1 % FS a clock, against 0.06 to 0.13 % FS.
   * - C9
     - The settled window of the start-up figure contained the early window, so a true 2.38 % FS
       error printed as 2.00 %.
     - a bar that can pass a 2.38 % FS error
     - The early window is clocks 64 to 95 and the settled one clocks 96 to 295, so dsm_tran runs
       296 clocks. The mean error uses the settled window too.
     - The measurement tests expect the whole 4 % FS of a planted early error and fail on
       overlapping windows.
   * - C10
     - About 4.5 s of CPU a clock at tt.
     - costs the CI aim
     - Mended in part. The whole-modulator runs take a relative tolerance of 1e-2 with a charge
       tolerance of 3e-15 C, xmu 0.3, a 4 ns step cap and breakpoints before each clock edge,
       about the CPU time of the earlier 1e-2 setting (design failures, Simulation time). The
       clean-clone CI run of commit 039ccc8 took 84 minutes on 8 cores against the 30-minute
       aim, with the agreement runs outside it (pending ci_time and model_agree), and all 13
       dsm_tran runs reached their last clock.
     - The README benchmark.

Review of the second landing
----------------------------

The landed main was read again as netlists, with the power-down bench split per block and the
transient stop followed into ngspice's source. D2 and D3 belong to the corners work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Node DET of the bias block is held in power-down only by leakage, drifts into the band where
       inverter XI0 conducts, and draws 3.79 of the 3.82 uA at ss, 1.08 V, 85 C.
     - blocks pd_current
     - An NMOS on PD clamps DET to VSS.
     - dsm_pd at every corner at 85 C, with two windows that must agree (pd_settled). bias_start
       at both ramps.
   * - D2
     - The CMFB transmission gates of ota1 and ota2 pass levels near VDD - 0.5 V, inside the band
       where neither device of a plain gate is on at ss_cold.
     - may block CMFB settling at ss_cold
     - Mended. The gates are 1 um wide in ota1 and 0.6 um in ota2 (they were 0.3 um, 654 to
       683 kOhm and six time constants a half phase at ss_cold). They now pass IB and CMS at 109 to
       134 kOhm, 36 to 57 time constants a half phase.
     - switch_ron at ss_cold (`make switches`, README, Switches), and every dsm_tran run.
   * - D3
     - The comparator's signal and threshold pairs differ in size and body, and each LATCH edge
       kicks the floating summer node.
     - costs margin on the model's SNDR
     - Mended with C4: identical pairs with one body connection (VDD), behind preamplifiers, and
       threshold nodes that centre on the summer's common mode. The kick on the summer node is 2
       to 26 mV in the quantizer bench.
     - quant_threshold and quant_threshold_mismatch (C4).
   * - D4
     - The d_cosim output bridges drive 1.2 V at every corner, and the input thresholds are fixed
       at 0.55 V.
     - minor, bench realism
     - The bridges drive the supply's level and sense at half the supply.
     - dsm_tran at every corner.
   * - D5
     - The clock generator's RC delays let the solver's step grow along a ramp, and an inverter
       trips inside one step with the phases, LATCH or the DAC drive behind it.
     - blocks every whole-modulator row
     - Kit delay cells (sg13g2_dlygate4sd3_1, one to four a delay). Every event follows a CLK edge
       within about 4 ns at ss_cold. The plan's 5 ns non-overlap and 15 ns DAC delay are replaced
       by margins measured with the real loads.
     - Every dsm_tran run to clock 296. clk_gen at every corner, with the logic as kit cells.
   * - D6
     - Nothing measured whether the bootstrapped switches are off before the other phase turns
       on.
     - may block every whole-modulator row
     - Two delay cells in each feedback path of the non-overlap.
     - clk_nonoverlap_12 and clk_nonoverlap_21 at every corner: GSP and GSN below their source
       plus 0.3 V before P2 reaches 10 % of the supply, and GSV and P2D off before P1 does.

Review of the fourth landing
----------------------------

The landed main was run again at tt and ss_cold on the sine bench, and its measurement code and
loop benches were read against the plan's ideal loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The SNDR estimate took a rectangular window. The shaped quantization noise above the band
       leaked into it through the sidelobes as a flat floor of about -67 dBFS a bin, which moved
       with the record's start. The plan's ideal loop read 42.6 dB from clock 64 of a 512-clock
       record.
     - false SNDR figures, hides the worst corner's margin
     - A Hann window for the 512-clock records and a Blackman-Harris window for the model's
       8192-clock records. The window's DC bins and the signal's lobe are left out, and the
       remaining in-band bins are scaled to the band's bin count. The spectrum plot names its
       window.
     - `tests/test_sndr.py` runs the ideal loop: the Blackman-Harris estimate stays within 2 dB
       at five starts of an 8192-clock record (64.3 to 65.4 dB at -6 dBFS), and the Hann estimate
       of 512 clocks at six starts averages within 2 dB of it. `make sine` at tt and ss_cold, windowed
       alike: 63.94 and 58.05 dB on transistors. The model keeps ss_cold at 64.96 dB on 8192
       clocks (README, Model).
   * - E2
     - Quantizer mismatch was run at tt alone, while ss_cold has the largest nominal threshold
       error.
     - may hide a threshold beyond a quarter step
     - quant_threshold_mismatch runs its two samples at tt and ss_cold. The model's comparator
       offset sigma comes from 20 samples at ss_cold, run once outside CI.
     - quant_threshold_mismatch at tt and ss_cold, and 20 samples at ss_cold outside CI (README,
       Model). Two of the 20 samples put a threshold beyond the quarter step (7.37 and 8.26 % FS),
       so the quarter step holds for about nine dies in ten at ss_cold. It stays open in
       `signoff/pending` (quant_offset_yield). The model takes the samples' 2.0 % FS sigma.
   * - E3
     - ota1_dc read the gain at the balanced point only, while the second stage nears the edge of
       saturation at large differential outputs at ss_cold.
     - the model's finite gain would be too kind
     - ota1_dc and the new ota2_dc force a differential output of up to +-340 mV through the DC
       feedback paths and print the gain at ten offsets. The model interpolates its gain against
       the integrator's output in that table.
     - ota1_dc and ota2_dc at every corner. The model prints the first integrator's peak, to be
       read against the table (README, Model).
   * - E4
     - integ1_loop stood 35 fF a side in for the seven comparators, and integ2_loop held the
       quantizer in power-down, where the preamplifier gates carry no channel.
     - loop figures measured on a lighter load than the real one
     - Both loop benches load the summer with the powered quantizer, LATCH low and the threshold
       nodes in their reset phase.
     - integ1_loop and integ2_loop at every corner, and in signoff/integ1.toml.
   * - E5
     - The README's first command, `signoff sim signoff/dsm.toml dsm_tran --corner tt --at
       level=0`, starts the nominal run and two mismatch samples, because a sampled row names the
       bench, while the README promised one run.
     - minor, a new user's first run costs three times what it says
     - The command takes `--samples 0`, and the README says why.
     - The README's command was started as a new user would and its ngspice runs counted: one run
       (tt, level 0). It was stopped after a minute, not run to its end.
