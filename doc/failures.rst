Design failures
===============

Each entry is a failure met while the modulator was designed, with its cause and the fix, or why it is still open.

Bias and OTAs
-------------

- The first-stage common mode of the OTA was undefined, because any CMFB acting on a first-stage
  device of a PMOS-input pair gives positive feedback. The load is now an equal diode and
  cross-coupled NMOS pair, and the CMFB acts on the output-stage PMOS loads.
- OTA gain was 45 dB with a 0.8 cross-to-diode ratio and 1 um lengths, because the kit NMOS has a high
  output conductance at a 0.3 V drain. A ratio of 1.0 with 2 um loads and output devices gives 58 dB.
- The bias current changed by 60 % per volt of VDD, because the drain of the K = 8 device followed VDD
  in a weak-inversion core. Matched self-cascodes (40/1, ratio 20) hold it within about 3 %.
- BIAS_OK rose at VDD of 0.6 V on a 100 us ramp, before the bias settled, because the delay capacitor
  charged faster than the supply ramp. A headroom detector now lets the delay run only above about 0.9 V.
- The core current was short at 0.84 V at ff_hot, because a narrow 2/6 PMOS mirror needed a large VSG.
  It is now a 6/6 unit.
- The slew rate at ss_cold is 9.3 V/us against 10 V/us per side, because the ss_cold bias is 0.57 of
  the typical one and the rising edge is set by the second-stage current. The current was moved to
  the second stage. The largest step that the stable loop makes (2 LSB, about 340 mV differential)
  leaves 0.41 % of the step at the end of its phase at ss_cold, with the DAC at code 7 (integ1_step,
  `make step`, schematic, 8.3 V/us). A full-scale step against the opposite DAC end clips the
  integrator, but the loop never makes it. This is still open.
- AC benches of the OTA had no operating point, because the CMFB node and the virtual grounds hold only
  charge. The benches give them DC paths through 1 GOhm and a DC-only fixture behind a 1e9 H inductor.
  A first fixture from output to virtual ground latched both outputs at VDD, because it closed a
  positive common-mode loop through the input pair. The virtual grounds now go to VCMI.
- The AC benches still reached their operating point only through ngspice's transient fallback, and
  integ1_loop found none at tt once the bias block's DET clamp was added. The benches left plates
  floating: ota1_dc held every switch open, so the CMFB refresh plates floated, and the loop decks
  tied GSV to 0, so the summer's plates floated. ota1_dc now holds phase 1, the loop decks drive GSV
  and hold the summer's top plates and the virtual grounds through 10 Mohm, and every AC bench
  converges directly at tt, ss_cold and ff_hot.
- integ2_loop found a false operating point at ss_cold and ff_hot, with CMG at 11 V and IB2 at 2.1 V,
  because its unbounded CMFB fixture drove IB through a CMFB switch whose PMOS gate was then below its
  source. The fixture is clamped to the supply.
- An OTA with the first stage's cross-coupled NMOS at 0.85 of its diode (3 um loads, so that the
  differential load conductance stays positive with mismatch), a smaller second stage, a nulling
  resistor three times longer and CMFB gates of 1 um (ota1) and 0.6 um (ota2) met every block row
  (OTA gain 51.5 dB or more, a 2 LSB step settled to 0.08 % at ss_cold). In the whole modulator at
  ss_cold the output stuck at code 0 from the start at level -0.5 (mean error 50 % FS, 52 uW against
  81 uW) and missed by 15 % FS at level 0.5, in the clean-clone run of that design, while tt and
  ff_hot converted. The cross-coupled loads run in weak inversion there, where a large imbalance can
  make them latch. The design went back to equal 5u/2u loads, and the cause is not settled. A ratio
  of 0.7 had cut the gain to about 43 dB.
- The CMFB transmission gates of 0.3 um pass IB and CMS (0.57 to 0.61 V at ss_cold) at 654 to 683
  kOhm, about six time constants a phase (switch_ron at ss_cold, `make switches`). Gates of 1 um give
  114 to 134 kOhm. They were part of the attempt above and are not landed yet.

Quantizer
---------

- A 4u/0.6u threshold pair made the thresholds 1.76 times too wide. The pair is now 2.9u/0.6u against a
  2.4u/0.6u signal pair.
- Taps centred at 0.48 V cut the threshold pair's gm to 0.37 of the signal pair's. The bottom end
  resistor is now half a segment and the taps are centred near 0.36 V.
- A weak tail pushed the pairs into weak inversion and dropped the gm ratio to 0.6 at ss_cold. The
  2u/0.13u tail was restored.
- Comparator offset sigma was about 11 mV against 5 mV, because the gain ahead of the latch was low,
  and the thresholds drifted by about 20 % over corners, because the tap and signal common modes
  differed. Benched against the bias block's real VCMI (321 to 337 mV at tt) and the real summer and
  clock generator, that quantizer's thresholds were about 1.5 times too wide at tt, and three of seven
  lay more than one step from ideal. The older quantizer bench fixed VCMI at 0.3 V and did not show
  it. Three attempts followed; the third is landed.
- A first attempt at both (not landed) made the four input devices identical (4u/0.6u, wells on VDD)
  and replaced the tap ladder by seven floating threshold nodes reset to VCMI with the summer, moved
  by the ladder in the two phases. The common-mode gap fell to within 19 mV at every corner, but each
  LATCH edge kicked the summer node by 300 to 435 mV single-ended, the bottom plates followed the top
  plates within 0.2 ns of LATCH, and the worst threshold error was 8.3 % FS at tt and up to 19.9 % FS
  in mismatch samples, against 7.1 % FS (a quarter step). With the wells on TAIL the kick was about
  0.5 V. The kickback needs isolation ahead of the latch (a preamplifier or input switches) before the
  threshold error can be judged.
- A second attempt (not landed) put a small preamplifier ahead of each StrongARM: identical signal
  and threshold pairs of 2u/1u with separate 1u/3u tails, wells on VDD, rhigh loads of about
  0.4 Mohm (gain 3.1 to 4.2), and the ladder's bottom on VSS so that the taps centre at 0.25 V. The
  kick on the summer node fell to 8 to 16 mV, and the worst threshold error was 1.56 % FS at tt,
  2.90 % FS at ss_cold and 4.69 and 6.47 % FS in two mismatch samples at tt, but 9.60 % FS at
  ff_hot, where the summer decides 0.15 V above the taps. The quantizer drew 23.6 uW at tt. With
  the taps at 0.36 V the outer thresholds were 9 % FS narrow at ss_cold, where the summer sits 0.11 V
  below them. Taps that follow VCMI are the next step. With the ladder's bottom on VSS the thresholds
  scale with VREFP rather than VREFP - VREFN, which that step must also mend.
- A third attempt, now landed, put the first attempt's threshold nodes behind the second attempt's
  preamplifiers. Seven nodes are reset to VCMI with the summer node and moved in phase 1, through
  146 fF capacitors, by tap differences of a ladder between VREFP and VREFN, so the thresholds follow
  VREFP - VREFN and centre on the summer's common mode. Each preamplifier tail carries a summer node
  and the threshold node of the same side, so both pairs sit near balance at every threshold. In the
  quantizer bench (schematic) the common-mode gap fell to within 10 mV at every corner and the kick on
  the summer node was 2 to 26 mV. Doubling the preamplifier inputs from 2u/1u to 4u/1u moved the worse
  mismatch sample only from 6.92 to 6.47 % FS, and the ladder's tap-ratio sigma is about 1 %, so the
  cause of that sample's margin is not known. In the clean-clone CI run of commit 9a8f29b the worst
  threshold error was 1.12 % FS at tt, 2.46 % FS at ss_cold and 0.22 % FS at ff_hot, and 2.90 and
  6.47 % FS in the two tt mismatch samples, against a quarter step (7.1 % FS, rows quant_threshold
  and quant_threshold_mismatch). With the quantizer bench started from a supply ramp (see
  Benches) they are 1.56, 4.24, 0.22, 2.90 and 6.47 % FS (`signoff sim` runs of commit 294dc9c,
  schematic). Two samples do not give the
  offset sigma, which is not estimated.
  In the same run every dsm_tran run reached its last clock, and at ss_cold the settled codes now
  span three neighbouring codes (1 to 3 at level -0.5; 4 to 6 at level 0.5, with one clock of 7 in
  200), where the earlier quantizer's codes had stepped between 0 and 4.
- The whole modulator's transient stopped at its first step with "timestep too small", because the SR
  latch of each comparator held a metastable state in the operating point. Power-down now clears the
  latch.

- In 20 mismatch samples of the quantizer bench at ss_cold (`signoff sim signoff/dsm.toml quant
  --corner ss_cold --samples 20`, schematic, outside CI), the worst threshold error was 2.46 to
  8.26 % FS, and two samples (7.37 and 8.26 % FS) passed the quarter step of 7.1 % FS. The
  thresholds scatter by 2.0 % FS rms about the nominal run, on top of the nominal run's 4.24 % FS.
  The preamplifiers' input pairs set most of that spread. Larger pairs would cut it by the square
  root of their area, at the cost of the summer's load and the kickback, and are not tried yet.
  The model carries the 2.0 % FS sigma, and its SNDR is judged with it.

Logic and clocks
----------------

- Cosim outputs stuck at 0, because internal bridge nodes merged with the ports of the same name in
  another case. Internal nodes now have their own prefixes.
- clkgen outputs were shorted to internal nets of the same name for the same reason, and drew 0.8 mA in
  power-down. The internal nets were renamed.
- The asynchronous reset was missed at time 0 when PD and BIAS_OK had declaration initialisers. The
  testbench now drives them from x, and every deck starts in reset.
- The first clkgen made its delays from chains of up to 17 delay cells. It cost about 3 s of CPU time
  a clock alone. The second made each delay from one rhigh and MIM capacitor between two inverters,
  and its slow ramps broke the whole modulator's transient (the stop entry below). The clock
  generator now uses one to four kit delay cells a delay, ten in all.
- The DWA selection counted the thermometer ones and built a window from the count, which put an
  adder between the comparators and the DAC. In the clock bench with the logic as kit cells (tt,
  signoff sim, schematic) the last DWA bit settled up to 3.4 ns after CLK fell, after P2D had
  risen. The selection is now the thermometer code rotated by the pointer, three mux levels deep,
  and P2D waits four delay cells after early phase 2, which leaves 1.03 ns at ss_cold.
- READY rose at clock 80 at tt, because the sequencer counted 64 clocks from the release of its
  reset, which itself waits for BIAS_OK. It now releases the integrators 8 clocks after the reset and
  raises READY 36 clocks after it, and the BIAS_OK delay capacitor is 0.49 pF instead of 0.67 pF.
- The DAC and centring switches opened with early phase 2, 1.5 to 2 ns before the top-plate switches
  on P2, so their channel charge landed in Ci in proportion to the code (a DAC gain error near 2.7 %
  at tt). P2D now falls one gate after P2, so the top plates open first and the bottom plates last.

Benches
-------

- The start-up figure took its settled value over clocks 64 to 263, which contains the early window
  of clocks 64 to 95, so it printed 0.84 of the true error and its test expected that. The settled
  window is now clocks 96 to 295, the run is 296 clocks long, and the test expects the true value.

- The first noise deck named its CMFB net CM, the name of the bench's 0.6 V reference, so the CMFB
  was tied to 0.6 V and both OTA outputs sat at VDD. The net is now CMF, and the estimate went from
  38 to 51 uV at ff_hot (noise bench, schematic).
- The first integrator's loop deck lost its operating point once the comparators were held in
  power-down, so the comparators are replaced by their 35 fF gate load.
- The same deck then found no operating point at ff_hot, because its virtual grounds were held to
  VCMI through 1 Gohm, and junction leakage at 85 C (nanoamperes) moved them by volts. They are held
  through 10 Mohm now, which moves them by millivolts and puts a pole near 23 kHz, far below
  crossover. The operating point converges directly at ff_hot (integ1_loop, signoff sim, schematic).
  At tt and ss_cold it still needs ngspice's transient fallback. The second integrator's deck kept
  1 Gohm, because 10 Mohm on its 170 fF units cut its low-frequency loop gain so far that no
  crossover was found at ss_cold. Both decks now converge directly at every corner (see the OTA
  entries above).
- With the third quantizer in them, integ2_loop at ss_cold and noise at ss, 85 C again found their
  operating point only through the transient fallback (clean-clone CI run of commit 9a8f29b). In
  integ2_loop the quantizer's seven threshold nodes and their bottom plates float in the bench's
  static phase 1, on capacitors and junctions alone. The bench now holds the quantizer in its reset
  phase (P2 and P2E high), which ties them to VCMI and the taps; they touch no summer node, so the
  summer's load is unchanged. The noise bench still held its virtual grounds through 1 Gohm, which
  junction leakage at 85 C moves by volts; 10 Mohm, as in the loop benches, converges directly at
  every corner, and the estimate at ss, 85 C moved from 43.9 uV (fallback) to 43.7 uV
  (`signoff sim`, commit 294dc9c, ota1 and array1 extracted, the other blocks as schematics).
- The quantizer bench started with its supplies up. Its operating point needed source stepping at
  every corner, and at the crossing of ss transistors, 1.08 V, -20 C with best-case resistors and
  capacitors neither source stepping nor the transient fallback found one (`make crossings`,
  commit 9a8f29b). A larger rshunt, more gmin or source steps and a nodeset on the threshold
  nodes did not mend it, and even without the quantizer the bench needed source stepping. The
  bench now ramps every supply, reference and input from 0 V in 200 ns and tests after 6 us, so
  its operating point is the unpowered circuit. At ss_cold VCMI settles with a time constant of
  about 0.6 us, so 3 us was too short. Started this way, VCMI averaged 256.6 mV over the tests at
  ss_cold against 247.6 mV with the supplies up at time 0, and the worst threshold error there went
  from 2.46 to 4.24 % FS (tt 1.12 to 1.56, ff_hot 0.22 and the two mismatch samples 2.90 and 6.47
  unchanged), still within a quarter step (7.1 % FS). Why VCMI settles 9 mV higher after a ramp is
  not found. The bench takes about 1.7 times as long.
- The whole modulator's operating point failed at ss_cold. The supply, references and inputs now ramp
  from 0 V in 200 ns with PD high, so the operating point is the unpowered circuit, and PD falls at
  1 us.
- The whole modulator's long transient stopped with "timestep too small" in most runs, each at a
  fixed time. Cause: in ngspice 45 a Newton solve that fails is retried from its last failed
  iterate, not from the accepted solution (dctran.c and niiter.c in ngspice's public source), and
  the kit's PSP and r3_cmc models, compiled through OSDI, take that iterate with no limiting, so one
  runaway solve fails every retry down to the smallest step. The solves that failed were steps
  holding a logic trip at the end of a slow ramp: first the bench's 2 ns clock edges into its kit
  buffer, then the clock generator's RC delays (about 2, 10 and 12 ns) into kit inverters, where
  the step grew to TMAX along the ramp and the inverter tripped inside one step together with the
  phases, LATCH or the DAC drive behind it. Fix: the bench clock has 0.2 ns edges, and the clock
  generator is built from kit delay cells, so every event follows a CLK edge within about 4 ns
  (ss_cold) with no ramp slower than a gate's edge. Benches without XSPICE devices set trtol=1,
  because ngspice leaves it at 7 there and stepped through the edges at TMAX, and the clock bench
  puts breakpoints every 0.5 ns over its supply ramp, where a 2 ns step failed at ss_cold. With
  that, the whole set of 296-clock runs that `signoff run` makes reached its last clock at a step
  cap of 2 ns (the runs are named in the README). Settings that did not remove the stops with the
  RC clock generator: itl4, rshunt, gear, reltol 1e-3 and 2e-3, chgtol, trtol 0.1 to 0.3, xmu,
  vntol, KLU, lifted XSPICE limits, the logic as kit cells instead of d_cosim, and TMAX 0.5 ns,
  which brought 9 of 13 runs to the last clock.
- Power-down current was 3.82 uA at ss, 1.08 V, 85 C. Node DET of the bias block's headroom
  detector was held in power-down only by leakage. It drifted from 0.47 to 0.55 V within the
  bench's window, and inverter XI0 conducted through both devices (3.79 uA of the total). An NMOS
  now clamps DET to VSS in power-down, and the bench takes the current in two 2 us windows that must
  agree. ss_cold at 85 C now draws 0.069 uA (dsm_pd, signoff sim, schematic).

- A netlist `.save` of a few vectors broke the transient of the clock generator at a clock edge in
  ngspice 45. The decks save their vectors inside `.control`.

Simulation time
---------------

- The clean-clone CI takes 69 minutes on 8 cores against the 60-minute aim of the design review
  (C10). Its 13 dsm_tran runs of 296 clocks take 1,930 to 2,081 s each with five to eight at once
  (commit 03fd883), and 13 runs on 8 cores need two rounds, so each run must fall to about 27
  minutes, about a fifth less. Three settings were tried on a 40-clock copy of the tt, level 0 run
  (four runs at once, one thread each, commit 03fd883, ota1 and array1 extracted). The landed setting is a 2 ns step cap, a
  relative tolerance of 5e-3 and trtol 1, which the XSPICE devices set.

  ========================  ==========  =================  ===============================
  Setting                   CPU (s)     Steps a clock      Codes against the landed setting
  ========================  ==========  =================  ===============================
  landed                    340         271                -
  TMAX 4 ns                 284         212                all 40 the same
  reltol 1e-2               260         219                all 40 the same
  trtol 7 (xtrtol)          242         172                11 of 40 differ
  ========================  ==========  =================  ===============================

  trtol 7 moves the codes, and ngspice stepped through clock edges with it in the clock bench, so
  it is not used. A step cap of 4 ns and a relative tolerance of 1e-2 each keep the codes and
  together may reach the aim, but a transient setting lands only once every run of the whole set
  reaches its last clock in one clean-clone run, which has not been done. The aim stays open in
  `signoff/pending` (ci_time).
- The clean-clone CI of commit 307eddb, with the model, the three agreement runs and the planted
  summer fault added, ran its dsm_tran runs at about 57 CPU minutes each against 32 to 35 before,
  with the same number of time points. The model and agreement benches ran their block decks and
  their own transient beside each other, so up to 17 simulations shared 8 cores, and runs started
  later with eight at once still took more than 44 CPU minutes. The run was still
  going at 88 minutes with four mismatch runs and the fault to come, so it would have passed the
  120-minute limit. The model's decks now run one at a time, and the agreement runs and the fault
  were moved out of the normal run (`make agree`, `--release`), both listed in `signoff/pending`.
- The clean-clone CI of commit 4edc41e, with the agreement runs and the fault out of the normal run,
  did not finish within CI's 120 minutes. On a 36-clock copy of the dsm_tran runs (1 us in
  power-down and 36 clocks, 10 us in all, seven runs at once on this 8-core machine, one thread
  each, the netlists of commit 307eddb with ota1 and array1 extracted), the landed setting took
  356 s at tt, level 0, about 9.9 s a clock: 49 CPU minutes for a whole run. ngspice's statistics of
  a 4 us copy: 89 % of the time loads the devices, 3.8 Newton iterations a time point, 14 % of the
  time points rejected. Settings tried on that copy (trapezoidal integration unless gear is named):

  ===============================  ==========  ==========================================
  Setting                          CPU (s)     Result against the landed setting
  ===============================  ==========  ==========================================
  landed (reltol 5e-3, TMAX 2 ns)  356         -
  KLU                              353         same time points
  TMAX 4 ns                        319         all 35 codes the same
  TMAX 8 ns                        305         all 35 codes the same
  reltol 1e-2, TMAX 8 ns           229         all 35 codes the same
  trtol 7 (xtrtol)                 280         11 of 35 codes differ
  trtol 7, KLU                     -           stopped at 4.503 us, 3.4 ns after a CLK edge
  trtol 7, TMAX 4 ns               -           stopped at 2.125 us, on a CLK edge
  trtol 7, reltol 1e-2             -           stopped at 3.751 us, 0.6 ns after a CLK edge
  trtol 7, TMAX 8 ns               184         14 of 35 codes differ
  gear, trtol 7                    225         all 35 codes the same
  gear, trtol 7, TMAX 4 ns         196         all 35 codes the same
  gear, trtol 7, reltol 1e-2       192         7 of 35 codes differ
  ===============================  ==========  ==========================================

  On the copy of the tt mismatch sample 2 at level -0.5 (landed: 382 s), TMAX 8 ns took 299 s,
  reltol 1e-2 311 s and both 224 s, all with the landed codes; gear with trtol 1 or 2 was no
  faster than the landed setting. Gear with trtol 7 and a 2 ns cap reached 10 us in six copies at
  the three corners, 236 to 256 s, and went into a clean-clone CI run (commit 4089c4b and the next),
  where two of the first eleven dsm_tran runs stopped 1.5 and 1.8 ns after a falling CLK edge
  (ff_hot, level -0.5, at 30.0 us; tt mismatch sample 2, level -0.5, at 6.75 us, which the copy
  repeats), so that run was stopped. With trtol 7 and a larger cap, copies also stopped on CLK
  edges at ss_cold and tt, also with breakpoints 4 and 2 ns before every edge. trtol 7 saves its
  time in the 5 ns after each edge, exactly where a step that holds a logic trip fails, so it is
  not used. A relative tolerance of 1e-2 with an 8 ns cap, trtol 1, went into the next clean-clone
  CI run (commit 5c6cbd6), where ss_cold, level -0.5 stopped on a CLK edge at 4.125 us, so that run
  was stopped too. The setting now in the bench keeps trtol 1 and the 2 ns cap and takes a relative tolerance
  of 1e-2 (benches/dsm_tran.sp): on six copies at the three corners (among them the copies that stopped at 2.125, 3.875, 4.125 and 6.75 us with the settings above) it reached 10 us in 291 to 314 s, about a fifth less than the
  earlier setting. In its clean-clone CI run (commit 539edd9, 100 minutes) 12 of the 13 dsm_tran
  runs reached their last clock. The tt mismatch sample 2 at level 0.5 stopped at 63.877 us, 2.1 ns
  after the CLK edge of clock 251, which the same run passed at 5e-3 in the run of commit 03fd883. So a relative tolerance of 1e-2 does not hold the whole set either, and the setting
  at 5e-3 does not finish within CI's 120 minutes on this machine. Not mended: as with the earlier
  stops above, the stop has to go from the circuit or the bench, by finding which event trips
  inside a step 2 ns after that edge.
- That stop was found by rerunning the tt mismatch sample 2 at level 0.5 unchanged with every
  node saved (`signoff sim` netlist of commit 5404cb0, one run alone, 24 minutes to the stop, which
  came at the same 63.8771 us). From 1.4 ns after the CLK edge the accepted steps grew from 66 to
  148 ps while the clock generator's delay cells switched, their internal nodes moving by up to
  0.8 V in one step. In the last two accepted steps (147 and 148 ps) back2, the output of the second
  delay cell of the phase-2 feedback, fell by 1.1 V, early1 rose from 0 to 0.97 V and latch_b fell
  by 1 V; the next solve, which held P1, P1E and LATCH with the comparators and switches behind
  them, failed and every retry with it. The
  36-clock copies that stopped with trtol 7 show the same thing (3.751 us: LATCH and all seven
  comparator tails switched in one 174 ps step). The copy that stopped with trtol 7 and a 4 ns
  cap (2.125 us) took 4 ns steps through the quiet part of the phase while nodes of the logic's
  kit gates and the DAC drive swung by up to 120 mV from step to step, and failed in the first
  solve on the next edge (not traced for the 8 ns cap). Cause: the step control accepts a device charge's truncation
  error up to the relative tolerance times the larger of that charge and the charge tolerance, or
  times the charge's current (cktterr.c in ngspice's public source). The charge tolerance, 1e-14 C
  by default, is larger than the charge of a kit gate's small devices, so gate transitions and that
  swing hardly limited the step.
  A larger iteration limit (itl4 40) gave the same stop times on three copies.
  Fix: a charge tolerance of 3e-15 C, with the step cap at 4 ns (benches/dsm_tran.sp). On 36-clock
  copies (tt, level 0, eight runs at once, one thread each; every copy and rerun here is a
  `signoff sim` netlist of commit 5404cb0 or a clean-clone CI netlist of the commit named, ota1 and
  array1 extracted, the other blocks as schematics) the largest step from 1 to 3 ns after an
  edge fell from 216 to 109 ps (ss_cold, level -0.5: 344 to 178 ps), against 127 ps at the relative
  tolerance of 5e-3, with the same 34 codes:

  ==========================================  ========  ========  ===================================
  Setting (relative tolerance 1e-2, trtol 1)  CPU (s)   Steps     Result on 36-clock copies
  ==========================================  ========  ========  ===================================
  2 ns cap (the setting before)               227       8,385     -
  chgtol 3e-15, 4 ns cap (b)                  246       8,183     reached 10 us at tt level 0,
                                                                  ss_cold and ff_hot at +-0.5,
                                                                  tt sample 2 at -0.5
  chgtol 3e-15, 8 ns cap                      226       7,086     ss_cold -0.5 stopped at 4.125 us
  chgtol 1e-15, 8 ns cap                      290       9,783     ss_cold -0.5 reached 10 us
  8 ns cap                                    -         -         ss_cold -0.5 stopped at 4.125 us
  chgtol 3e-15, 2 ns cap                      292 (a)   10,519    -
  relative tolerance 5e-3, 2 ns cap           292 (a)   10,263    -
  ==========================================  ========  ========  ===================================

  (a) in a later batch with up to 13 runs at once. With trtol 7 (xtrtol) the charge tolerance did
  not hold: at 1e-15 the copies that had stopped at 3.751 and 6.752 us reached 10 us, but ss_cold at
  level 0.5 stopped at 2.253 us and ff_hot at -0.5 at 3.751 us, and at 3e-15 with a 4 ns cap tt
  stopped on the edge at 3.875 us.

  (b) The clean-clone CI run of commit 34af3b6 took this setting, and was stopped after 22 minutes:
  tt at level 0.5 had stopped at 12.875 us and ss_cold at level -0.5 at 25.875 us, each exactly on
  a CLK edge. In a rerun of the first with every node saved, the last accepted point lay on the edge
  after a 2.4 ns step, and the node voltages there differed from those at the clock before only by
  the data; every step after it failed. Copies of both runs to 27 us repeat the stops. With xmu
  0.45, which mixes a little backward Euler into the trapezoidal rule and so damps the step-to-step
  swing of stiff nodes, both copies reached 27 us, and so did the ss_cold copy that had stopped at
  4.125 us with an 8 ns cap; a 36-clock tt copy at level 0.5 gave the same codes as without it
  (230 s against 238 s, 7,801 against 7,943 steps). The clean-clone CI run of commit 7ac297c took
  xmu 0.45 and was stopped after 26 minutes: tt at level -0.5 had stopped at 34.375 us ("trouble
  with node vrefp") and ss_cold at level 0 at 31.625 us, again exactly on CLK edges, and copies of
  both repeat the stops. In the rerun above, nodes of the clock generator's gates, the DAC drive
  and the bootstraps swung by about 1 mV with alternating sign at each 4 ns step before the edge:
  the trapezoidal rule leaves such stiff nodes undamped, and xmu 0.45 damps them only to 0.82 of
  themselves a step. With xmu 0.3 (0.43 a step) all four copies that had stopped on an edge
  (12.875 and 25.875 us at xmu 0.5, 31.625 and 34.375 us at 0.45) reached 27, 33 or 36 us, with 1 to
  4 % fewer steps than at 0.45 on the two copies that ran both. Breakpoints 1 and 0.5 ns before
  every edge, with xmu 0.45, also brought all four through, at 7 % more steps. The clean-clone CI
  run of commit c4fe4fd took xmu 0.3 alone and was stopped after 9 minutes, when tt at level 0 had
  stopped on the edge at 8.375 us. The bench now takes both: xmu 0.3, and breakpoints 1 and 0.5 ns
  before every edge from a source that drives nothing of the modulator, so that the steps into an
  edge are at most 0.5 ns, shorter than under the earlier 2 ns cap, with which no run of the
  clean-clone runs of commits 03fd883 and 539edd9 stopped on an edge; with the charge tolerance of
  3e-15 C and the 4 ns cap. With that setting the five copies that had stopped on an edge reached
  their end (10, 27, 27, 33 and 36 us), and in the clean-clone CI run of commit 039ccc8 all 13
  dsm_tran runs reached their last clock, the whole run taking 84 minutes (README, Results). One
  such run of 13 is all that shows the setting holds.

Layout
------

- The first capacitor array ran its metal4 buses unshielded at a 1 um pitch. Extraction found 48 fF
  from GSN to OUTP, 47 fF from GSP to VINN and 54 fF from OUTP to OUTN. VSS shield tracks between the
  reference, input, gate and output groups brought GSN to OUTP to 10 fF.
- Top-plate stubs that crossed the whole channel and adjacent VGP and VGN buses coupled the two virtual
  grounds by about 54 fF. The stubs now end at their own bus and the bus pairs are 6 um apart, about
  40 fF.
- The kit's MOS generator at 0.3 um width puts its gate via too close to the source and drain vias
  (M2.b, V1.b). The script draws that gate via itself.
- Magic leaves nSD and EXTBlock off rhigh, so LVS found no resistor. Growing the layers from the poly
  heads alone made false resistor slivers (Rhi.a, Rhi.f). `layout/fix_rhigh.py` grows them from the
  heads and the PolyRes body together.
- Extracted, the first capacitor array left a 2 LSB step at ss_cold, DAC at code 7, 16.4 % short at
  the end of its phase (integ1_step, -83 mV instead of -342 mV), against 0.38 % with its schematic.
  The GSP and GSN tracks ran at minimum metal4 spacing between VSS shields, and the joins at the
  strip ends put them beside VINN and OUTP, so each gate net carried about 100 fF. The 150 fF boost
  capacitor then lifted GSP only 0.51 V above the input, and the sampling switches were barely on.
  With only the gate-net capacitors deleted from the extracted netlist the step settled to 0.50 %.
  The gate tracks now keep 2.6 um from every neighbour and a VSS join runs between the gates and the
  outputs. The gate nets extract to 45 to 48 fF, and GSP rises 0.63 V above its input at ss_cold
  (0.83 V with the schematic), so the boost capacitor has less margin than it was sized for.
- With the drawn array in every bench, dac_drift read -0.58 % FS a clock at ss_cold, code 0, against
  a limit of 0.5 % FS, and at the crossing of ss transistors at 1.08 V and -20 C with best-case
  capacitors it read -13.8 % FS (code 0) and +9.5 % FS (code 7). The boost capacitor of 150 fF was
  sized for the schematic's 30 fF of gate load. Against the drawn gate net of 45 to 48 fF with its
  switches it lifted the gates too little at ss_cold, and with best-case capacitors the boost
  capacitor shrinks while the wiring does not. The boost capacitor is now 14 x 14 um (about 290 fF).
- The step bench first read the final value in the non-overlap gap after phase 1, where the opening
  phase-1 switches kick the output by up to 6 mV on the extracted array, and a first gate-track fix
  read 2.5 % at code 0 for that reason. The final value is now read before phase 1 falls, when the
  next stage samples it.

Whole modulator
---------------

- The first transistor-level sine record (tt, -6 dBFS, 512 clocks, ota1 extracted, commit 7711472)
  gave an SNDR of 45.7 dB. Its spectrum is shaped by about 40 dB a decade above 200 kHz but flat at
  about -62 dBFS a bin below 100 kHz, with no harmonic, as a white error of about 0.9 % FS rms at
  the input would give. The first suspect was the quantizer, whose thresholds were about 1.5 times
  too wide at tt (see Quantizer): in the dsm_tran runs at ss_cold the codes stepped between 0 and 4
  at level -0.5 and between 3 and 7 at level 0.5, where a loop with ideal thresholds steps between
  neighbouring codes.
- With the third quantizer (`make sine CORNER=tt`, one run of commit 9a8f29b, ota1 and array1
  extracted) the SNDR rose to 52.4 dB and the in-band floor fell by about 6 dB, to about -68 dBFS a
  bin, but it is still flat and far above a second-order loop's quantization noise.
- The flat floor was the estimate's, not the circuit's. The SNDR took a rectangular window, and the
  shaped quantization noise above the band, which is not periodic in the record, leaked into the
  band through the window's sidelobes. The plan's ideal loop gave 42.6 dB on the same record. The
  estimate now takes a Hann window on 512-clock records and a Blackman-Harris window on the model's
  8192-clock records, leaves the window's DC bins and the signal's lobe out of the noise, and scales
  the remaining in-band bins to the band (`tests/test_sndr.py`). The figures of the sine records
  with this window are in the README (Results).
- Windowed alike, the 512-clock sine record on transistors gives 63.94 dB at tt and 58.05 dB at
  ss_cold (`make sine`, one run at each corner on the cells of commit c01068c, ota1 and array1
  extracted, the other blocks as schematics). At ss_cold the bins from 86 to 117 kHz (11 to 15)
  stand 5 to 12 dB above tt's, while the bins below 70 kHz agree within 5 dB, so the shaped noise
  near the band's edge rises earlier than the loop's. The model, with every block figure of
  ss_cold, keeps 64.96 dB on its 8192-clock record (clean-clone CI of commit 307eddb), and its figure on the same 512-clock record is
  in the README (Model). The cause of the difference is not found. Effects that the model leaves
  out are the suspects: the sampling switches' nonlinearity at 1.08 V, the DAC reference's
  settling under its load, and a late DAC drive at ss_cold, which would act as extra loop delay.
  Bin by bin (Hann, power against the signal's lobe), the ss_cold transistor record stands 10 dB
  above the model's at bins 11 to 13 (86 to 102 kHz, about -61 dB) and within 6 dB of it at bins 5
  to 10 and 14 to 15. Model runs on the same 512-clock input at ss_cold, noiseless, outside CI
  (a scratch copy of model/dsm_model.sv with the terms below added, not committed), moved the
  figure but did not give that shape: the first or second integrator's bandwidth down to 2.5 MHz,
  ota1's slew down to 3 V/us, the first integrator's gain 0.7 to 1.2 times, the second's 0.8 to
  1.2 times and each summer weight 0.8 to 1.2 times gave 61.8 to 69.7 dB, and none put all of
  bins 11 to 13 within 5 dB of the transistor record's; a DAC unit that settles short by 0.2 to 1 % of its swing on rising
  steps only (inter-symbol interference) gave 46.5 to 59.5 dB through a second harmonic (bin 6)
  at -50 to -64 dB, which the transistor record lacks (-84 dB). So neither a loop coefficient nor a
  DAC edge error of this kind explains the difference; what does is still not found.
