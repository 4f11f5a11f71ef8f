Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix.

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
  the second stage. This is still open.
- AC benches of the OTA had no operating point, because the CMFB node and the virtual grounds hold only
  charge. The benches give them DC paths through 1 GOhm and a DC-only fixture behind a 1e9 H inductor.
  A first fixture from output to virtual ground latched both outputs at VDD, because it closed a
  positive common-mode loop through the input pair. The virtual grounds now go to VCMI.

Quantizer
---------

- A 4u/0.6u threshold pair made the thresholds 1.76 times too wide. The pair is now 2.9u/0.6u against a
  2.4u/0.6u signal pair.
- Taps centred at 0.48 V cut the threshold pair's gm to 0.37 of the signal pair's. The bottom end
  resistor is now half a segment and the taps are centred near 0.36 V.
- A weak tail pushed the pairs into weak inversion and dropped the gm ratio to 0.6 at ss_cold. The
  2u/0.13u tail was restored.
- Comparator offset sigma is about 11 mV against 5 mV, because the gain ahead of the latch is low.
  This is still open.
- Thresholds drift by about 20 % over corners, because the tap and signal common modes differ. This is
  still open.
- The whole modulator's transient stopped at its first step with "timestep too small", because the SR
  latch of each comparator held a metastable state in the operating point. Power-down now clears the
  latch.

Logic and clocks
----------------

- Cosim outputs stuck at 0, because internal bridge nodes merged with the ports of the same name in
  another case. Internal nodes now have their own prefixes.
- clkgen outputs were shorted to internal nets of the same name for the same reason, and drew 0.8 mA in
  power-down. The internal nets were renamed.
- The asynchronous reset was missed at time 0 when PD and BIAS_OK had declaration initialisers. The
  testbench now drives them from x, and every deck starts in reset.
- The first clkgen made its delays from chains of up to 17 delay cells. It cost about 3 s of CPU time
  a clock alone and broke the whole modulator's transient at clock edges. Each delay is now one rhigh
  and MIM capacitor between two inverters, so the delays track the kit's RC corners.
- The RC non-overlap first gave 4.4 ns at ff_hot. The resistors were lengthened to give 5.4 ns.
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
  crossover was found at ss_cold.
- The whole modulator's operating point failed at ss_cold. The supply, references and inputs now ramp
  from 0 V in 200 ns with PD high, so the operating point is the unpowered circuit, and PD falls at
  1 us.
- The 264-clock runs of the whole modulator stop with "timestep too small" at a different clock in
  each run, at every corner, while 20-clock runs pass. In the signoff run 12 of the 13 runs stopped:
  6 about 0.7 ns after a falling clock edge, where LATCH rises and the comparators decide, 5 at 14 to
  22 ns after a rising edge, where phase 1 and the bootstrapped input switches turn on, and 1 at 13 ns
  after a falling edge. The ff_hot run at level -0.5 ran all 264 clocks (start-up error 0.21 % FS,
  mean error 2.00 % FS, schematic). The ff_hot run at level 0
  stops at the first falling edge (1.25 us). It runs on when the comparators are replaced by kit
  buffers, and when the logic is replaced by tie cells, so the stop comes from the comparator outputs
  at the d_cosim input bridges. With a kit buffer ahead of each input bridge the same run went 76
  clocks with no stop and a mean code of 3.5 over its last 30 clocks (a run outside CI, schematic).
  The logic's inputs now pass through kit buffers, which stand for its first gates, and each
  comparator output carries 5 fF of route and 2 fF of stub, with 1 fF on its latch nodes. That did
  not cure the stops. In full-length 296-clock runs of this design (signoff sim, one run each,
  schematic), tt at levels 0 and -0.5 and ss_cold at level 0.5 stopped, tt at level 0 at 7.001 us,
  about 1 ns into a falling edge of CLK, where only the clock chain was switching and every node rang
  step to step by a few tenths of a millivolt. Scratch copies of the same deck with other settings
  stopped too, each at its own time: trapezoidal damping xmu=0.4 (tt at levels 0 and 0.5 of 6 runs),
  method=gear (tt, level 0, at 7.129 us, trouble with node vrefp), vntol=1e-4 (tt, level 0, at
  37.25 us, the other three of four still running when they were stopped) and vntol=1e-4 with XSPICE
  input limiting lifted (3 of 4 runs, two of them at the falling edge at 24.0 us). In the
  clean-clone signoff run of this design, 11 of 13 runs stopped, from 7.0 to 70.8 us, and ff_hot at
  level 0 and ss_cold at level -0.5 reached clock 296. This is still open.
- Replaying the tt level-0 stop (ngspice `stop after` and `resume`, so that the step history is
  the same) showed where it comes from: the bench's own clock buffer, whose 2 ns input ramp was
  halfway, while nothing in the modulator had moved yet. Changing one option at that point,
  itl4=100, gmin=1e-10, vntol=1e-5 and lifting XSPICE input limiting did not pass it; reltol=1e-3,
  method=gear and xmu=0.3 passed it; chgtol=1e-13 passed it and stopped at the next falling edge.
  Every stiff node (kit-logic outputs, the PSP gate nodes behind the kit's gate resistance, the node
  behind cap_cmim's 55 mOhm series resistor) swung step to step by up to 7 mV, about the Newton
  tolerance at reltol 5e-3. Cause: every clock edge of the bench came through a 2 ns ramp into a kit
  buffer, which held that buffer in its high-gain region for several solver steps. Fix: the bench's
  clock source now has 0.2 ns edges, as an on-chip clock tree gives, in dsm_tran and dsm_sine (the
  sine bench was not rerun). In nine full-length runs with it (signoff sim, one run each,
  schematic) no run stopped at a bench edge, and tt at levels 0 and -0.5, ss_cold at -0.5 and
  ff_hot at 0.5 reached clock 296.
- The other stops of those nine runs, and of the other settings tried with 0.2 ns edges, come
  where an RC delay of the clock generator trips its inverter: 7 to 14 ns after a clock edge at
  ff_hot and tt, about 20 ns at ss_cold. At the ff_hot level -0.5 stop (2.63 us) the solver's steps
  grew to 1 ns along the RC ramp and then one 776 ps step in which the delayed phase, LATCH and the
  reset of all seven comparators switched together; the next step failed down to the smallest
  step. The clock generator alone, with the 2 ns bench clock, its loads and the same settings, ran
  1,200 clocks with no stop, so the stop needs the whole modulator around it. Settings that did
  not cure it in full-length runs: with 2 ns edges, KLU (stopped 3 of 3 with trapezoidal
  integration and 3 of 3 with gear, and ran slower), TMAX 0.5 ns (stopped at a bench edge) and
  reltol 1e-3 (stopped at a bench edge); and with 0.2 ns edges
  trtol=0.2 (tt level 0.5 stopped at 13.76 us), xmu=0.3 (tt levels -0.5 and 0.5 stopped at 12.64
  and 36.26 us) and method=gear (ff_hot level -0.5 stopped at 19.51 us). The replayed tt level-0 run,
  switched to xmu=0.3 or gear a few steps before its stop, passed it and stopped at the same kind of point, at 12.26 and
  21.01 us, naming node vrefp. Runs of these settings that had not ended when they were stopped
  are not counted. In the clean-clone signoff run of the commit with 0.2 ns edges, the nine corner
  runs ended exactly as the hand runs did, and of the four mismatch samples only the second at tt,
  level 0.5, reached clock 296 (the first at level -0.5 stopped naming node vrefp). This is still
  open.
- Why one failed step ends the run. After a Newton solve fails, ngspice cuts the step by 8 and
  starts the next solve from the last failed iterate, not from the accepted solution (its
  dctran.c and niiter.c, read in ngspice's public source), and the kit's PSP and r3_cmc models,
  compiled through OSDI, are evaluated at that iterate: they get no predictor and no voltage
  limiting (the kit's Verilog-A has no $limit). A solve that runs away therefore poisons every
  retry down to the smallest step. Replays of the ff_hot level -0.5 stop at 2.63273 us (ngspice
  `stop after` and `resume`, scratch copies, schematic) show it: from the state after the last
  accepted step, the next step failed with every setting tried (method=gear, reltol 1e-3 and
  5e-2, trtol 0.05, itl4=2000, gmin=1e-8, XSPICE input limits lifted, the bench's reference
  resistor at 1 or 100 Ohm), and afterwards every device reported NaN (`show all`); trtol 0.05
  set four steps earlier passed the same point and ran to 6 us, with 2.3 times the steps a
  clock. One nmos, one pmos and one rhigh of the kit alone, in a scratch deck, gave finite
  values at terminal voltages up to 100 V (op and transient, ff, 85 C), so the NaN comes from the
  runaway solve. The solve that fails is one whose step holds a trip: along an RC ramp the step
  grows to TMAX, and the truncation-error test sees the ramp but not the kit gates. In a scratch
  deck of three kit inverters on a slow ramp (tt), a rail-to-rail swing within one 1 ns step was
  accepted at reltol 5e-3 and trtol 1 (the value ngspice sets when XSPICE devices are present),
  with reltol 1e-3, and with a linear 20 fF capacitor on the node; trtol 0.1 or 0.05, or gear
  with trtol 0.3, spread it over several steps. In a replay at trtol 0.1 (tt, level 0.5, stopped
  at 4.76 us) the last accepted steps were 1 ns long while the non-overlap RC node was halfway up
  and its inverter had begun to switch, so resolving edges after the fact does not shorten the
  step that holds the trip.
- Full-length runs with 0.2 ns bench edges tried for that cause (signoff sim, one run each,
  scratch copies, schematic; a run cut short by hand is not counted). None cured it:
  chgtol=1e-15 (tt level 0.5 at 38.14 us, ff_hot -0.5 at 55.13 us, ss_cold 0 at 55.90 us; ff_hot
  0 reached clock 296: start-up error 0.61 % FS, mean error 0.29 % FS, 327 uW), chgtol=1e-16 (tt
  0.5 at 20.76 us), reltol 1e-3 (ff_hot -0.5 at 25.88 us, ff_hot 0 at 4.01 us), reltol 2e-3
  (ff_hot -0.5 at 3.13 us), trtol=0.1 (tt 0.5 at 4.76 us), gear with trtol=0.3 (tt 0.5 at
  13.89 us), itl4=50 (ff_hot -0.5 at 2.63273 us, the same point as without it), and the logic as
  its kit-cell netlist with no XSPICE device (ss_cold 0 at 1.40 us, naming node vrefp). A TMAX of
  5 ns made the stops come sooner (tt 0 at 5.64 us; with reltol 1e-3, ss_cold 0 at 1.39 us and
  ff_hot -0.5 at 12.13 us). TMAX 0.5 ns (`.tran 0.5n`) went furthest. Over the whole set that
  `signoff run` makes (nine corner runs and four mismatch samples) it brought 9 of 13 runs to
  clock 296, against 5 at 1 ns, each in about 48 minutes against about 40 with eight runs at once.
  Start-up error, mean error and power of those runs: tt at levels -0.5 (0.75, 0.14 % FS,
  155 uW), 0 (0.46, 0.43 % FS, 157 uW) and 0.5 (0.61, 0.29 % FS, 156 uW), ss_cold at -0.5 (1.64,
  0.14 % FS, 86 uW) and 0 (1.50, 0.29 % FS, 87 uW), ff_hot at -0.5 (0.29, 0.29 % FS, 325 uW), 0
  (0.29, 0.29 % FS, 327 uW) and 0.5 (0.29, 0.29 % FS, 326 uW), and the first mismatch sample at
  tt, level 0.5. ss_cold at level 0.5 stopped at 61.00 us, the first and second samples at level
  -0.5 at 45.39 and 16.88 us, and the second at level 0.5, which reached clock 296 at 1 ns, at
  39.00 us. A larger step at the trips stops a run sooner and a smaller one makes a stop rarer,
  which fits the cause above, but no setting tried removes the stops. This is still open. A
  remedy has to keep every solve that holds a trip from failing, or has to come from a simulator
  that restarts a failed step from the accepted solution.
- Power-down current is 3.82 uA at ss, 1.08 V, 85 C against 1.56 uA at tt. The block that leaks is not
  found yet. This is still open.

- A netlist `.save` of a few vectors broke the transient of the clock generator at a clock edge in
  ngspice 45. The decks save their vectors inside `.control`.
