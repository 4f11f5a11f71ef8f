Crossings
=========

Each block's shortest bench was run once at ten corners that the specification's ranges allow,
outside CI, by ``make crossings`` (``scripts/crossings.py``), three or four runs at a time beside
other work, with mismatch samples left out. The runs used the design with ota1 and array1 drawn and
extracted, the 290 fF boost capacitor and the third quantizer. ota1_dc, integ1_loop, bias_start,
clk_gen, dac_drift and dsm_pd ran on commit 9a8f29b; quant and integ2_loop ran again on commit
294dc9c, whose circuits are the same but whose quantizer bench starts from a supply ramp and whose
loop bench holds the quantizer's threshold nodes in reset (design failures, Benches). The ngspice
logs of all 100 kept runs were searched for the transient fallback of the operating point
(``Transient op``), and none holds it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08
     - -20
     - worst case (the sign-off corner)
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - worst case
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - best case
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - best case
   * - fs_cold_low
     - fs
     - 1.08
     - -20
     - typical
   * - fs_hot_high
     - fs
     - 1.32
     - 85
     - typical
   * - sf_cold_low
     - sf
     - 1.08
     - -20
     - typical
   * - sf_hot_high
     - sf
     - 1.32
     - 85
     - typical
   * - ss_cold_rc_bcs
     - ss
     - 1.08
     - -20
     - best case
   * - ff_hot_rc_wcs
     - ff
     - 1.32
     - 85
     - worst case

Results
-------

The table is written by ``scripts/crossings.py`` from the kept runs; none of its values is outside
its row's limit, which the script would star. Where a bench runs at two conditions (bias_start at a
1 us and a 100 us supply ramp, dac_drift at codes 0 and 7) both values stand in the cell. dsm_pd
runs at 85 C at every crossing, as its rows ask, so ss_cold and ss_hot_low coincide there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - ss_cold
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - fs_cold_low
     - fs_hot_high
     - sf_cold_low
     - sf_hot_high
     - ss_cold_rc_bcs
     - ff_hot_rc_wcs
   * - ota1_dc
     - ota1_gain
     - >= 50 dB
     - 58.49
     - 57.31
     - 57.36
     - 58.17
     - 58.47
     - 57.73
     - 58.05
     - 57.65
     - 58.08
     - 57.51
   * - integ1_loop
     - integ1_bw
     - >= 8 MHz
     - 13.8
     - 17.06
     - 32.95
     - 28.15
     - 18.91
     - 24.88
     - 18.86
     - 24.95
     - 25.66
     - 19.53
   * - integ1_loop
     - integ1_pm
     - >= 60 deg
     - 74.87
     - 71.57
     - 64.59
     - 67.86
     - 71.79
     - 67.24
     - 71.9
     - 67.06
     - 68.65
     - 70.59
   * - integ1_loop
     - integ1_hold_pm
     - >= 45 deg
     - 71.32
     - 65.79
     - 55.46
     - 61.21
     - 66.71
     - 60.47
     - 66.74
     - 60.23
     - 61.08
     - 65.61
   * - integ1_loop
     - integ1_cm_pm
     - >= 45 deg
     - 114.5
     - 116.1
     - 116.6
     - 117.6
     - 116.4
     - 117.3
     - 117.1
     - 117.5
     - 112.5
     - 117.8
   * - integ2_loop
     - integ2_pm
     - >= 60 deg
     - 78.7
     - 76.03
     - 71.33
     - 74.11
     - 76.51
     - 72.7
     - 76.98
     - 72.74
     - 74.77
     - 74.99
   * - integ2_loop
     - integ2_hold_pm
     - >= 45 deg
     - 77.16
     - 71.02
     - 64.02
     - 70.63
     - 73.85
     - 68.2
     - 74.16
     - 68.07
     - 70.38
     - 72.12
   * - integ2_loop
     - integ2_cm_pm
     - >= 45 deg
     - 118.5
     - 118.3
     - 118.4
     - 119.1
     - 118.9
     - 118.6
     - 119.3
     - 118.9
     - 117.6
     - 118.3
   * - bias_start
     - bias_startup
     - <= 4 us
     - 1.946, 0
     - 1.77, 0
     - 0.3263, 0
     - 0.8296, 0
     - 1.587, 0
     - 0.1681, 0
     - 1.541, 0
     - 0.3574, 0
     - 1.396, 0
     - 0.9168, 0
   * - quant
     - quant_threshold
     - <= 7.1 % FS
     - 4.241
     - 2.009
     - 0.2232
     - 1.116
     - 2.009
     - 1.116
     - 2.009
     - 1.116
     - 1.562
     - 2.009
   * - clk_gen
     - clk_p1e_lead
     - >= 0.2 ns
     - 0.7444
     - 0.8067
     - 0.5636
     - 0.3619
     - 0.6338
     - 0.4965
     - 0.6029
     - 0.4798
     - 0.7446
     - 0.423
   * - clk_gen
     - clk_p2e_lead
     - >= 0.2 ns
     - 0.7879
     - 0.8568
     - 0.596
     - 0.3736
     - 0.6636
     - 0.5095
     - 0.6352
     - 0.5174
     - 0.8062
     - 0.4498
   * - clk_gen
     - clk_nonoverlap_12
     - >= 0.3 ns
     - 1.095
     - 1.199
     - 0.8444
     - 0.5285
     - 0.9545
     - 0.7522
     - 0.8725
     - 0.6757
     - 1.129
     - 0.5849
   * - clk_gen
     - clk_nonoverlap_21
     - >= 0.3 ns
     - 1.254
     - 1.357
     - 0.9155
     - 0.6026
     - 1.023
     - 0.8339
     - 0.9916
     - 0.8066
     - 1.238
     - 0.6798
   * - clk_gen
     - clk_dac_order
     - >= 0.05 ns
     - 0.3194
     - 0.3058
     - 0.194
     - 0.1308
     - 0.2582
     - 0.1687
     - 0.2397
     - 0.1652
     - 0.3151
     - 0.1398
   * - clk_gen
     - clk_dwa_margin
     - >= 0.3 ns
     - 0.7586
     - 1.119
     - 1.292
     - 0.6417
     - 1.034
     - 1.094
     - 1.081
     - 1.076
     - 1.17
     - 0.8938
   * - dac_drift
     - dac_drift
     - -0.5 to 0.5 % FS
     - -0.1239, -0.2051
     - -0.1262, -0.2032
     - -0.1613, -0.2411
     - -0.1814, -0.2321
     - -0.1384, -0.2204
     - -0.161, -0.2128
     - -0.1354, -0.2253
     - -0.1509, -0.2173
     - -0.1611, -0.2381
     - -0.1378, -0.2046
   * - dsm_pd
     - pd_current
     - <= 2 uA
     - 0.07076
     - 0.07076
     - 1.477
     - 1.741
     - 0.3905
     - 0.4512
     - 0.4353
     - 0.5181
     - 0.07117
     - 1.726
   * - dsm_pd
     - pd_settled
     - <= 5 %
     - 0.593
     - 0.593
     - 0.0489
     - 0.03713
     - 0.0581
     - 0.04885
     - 0.0718
     - 0.06353
     - 0.5977
     - 0.03181

Findings
--------

Every row is met at every crossing. The smallest margins are the power-down current at
ff_cold_high and ff_hot_rc_wcs (1.74 and 1.73 uA against 2 uA, both at 85 C and 1.32 V), the first
integrator's hold phase margin at ff_hot_low (55.5 degrees against 45) and the DAC order of the
clock generator at ff_cold_high (0.13 ns against 0.05 ns).

An earlier batch (commit bbe3e79, 150 fF boost capacitor) found dac_drift missed at ss_cold, code 0
(-0.58 % FS a clock) and at ss_cold_rc_bcs (-13.8 and +9.5 % FS): with best-case capacitors the
boost capacitor shrinks while the drawn gate wiring does not. The boost capacitor is now about
290 fF, and dac_drift reads -0.12 to -0.24 % FS at every crossing above. In that batch the earlier
quantizer's worst threshold error reached 39.5 mV at the summer against a 26 mV step, at
ff_cold_high; the third quantizer's worst is 4.24 % FS, at ss_cold, against 7.1 % FS.

In this batch the quantizer bench, then started with its supplies up, found no operating point at
ss_cold_rc_bcs, and the loop bench's first runs, with the threshold nodes floating, failed at
ss_hot_low and ss_cold_rc_bcs; both benches were mended and run again (design failures, Benches).
