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
  crossover was found at ss_cold.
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
