Crossings
=========

Each block's shortest bench was run once at ten corners that the specification's ranges allow,
outside CI, by ``make crossings`` (``scripts/crossings.py``), two runs at a time beside other work.
The runs used the design with ota1 and array1 drawn and extracted and the boost capacitor of the
bootstraps at its earlier 150 fF (commit bbe3e79). The clock-generator run at ss_hot_low timed out
in that batch, starved of CPU, and was run again alone on the same design.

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

The table is written by ``scripts/crossings.py`` from the kept runs. A value outside its row's
limit is starred. Where a bench runs at two conditions (bias_start at a 1 us and a 100 us supply
ramp, dac_drift at codes 0 and 7) both values stand in the cell. The quantizer bench has no row yet,
so its worst threshold error against the ideal (th_error_mv) and its decision delay are printed
figures without a limit. The power-down bench (dsm_pd) and dac_drift at ff_hot_rc_wcs were not run
in this batch.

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
     - 78.79
     - 76.13
     - 71.45
     - 74.22
     - 76.61
     - 72.81
     - 77.08
     - 72.85
     - 74.88
     - 75.09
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
     - 118.6
     - 118.4
     - 118.4
     - 119.1
     - 119
     - 118.7
     - 119.5
     - 119
     - 117.6
     - 118.4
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
     - th_error_mv
     - 
     - 26.82
     - 21.43
     - 1.245
     - 39.54
     - 21.31
     - 16.27
     - 9.233
     - 30.62
     - 29.19
     - 37.7
   * - quant
     - delay_ns
     - 
     - 2.618
     - 2.974
     - 1.925
     - 1.101
     - 2.154
     - 1.905
     - 2.397
     - 1.817
     - 2.708
     - 1.384
   * - clk_gen
     - clk_p1e_lead
     - >= 0.2 ns
     - 0.7389
     - 0.8002
     - 0.5647
     - 0.362
     - 0.6261
     - 0.492
     - 0.5956
     - 0.4751
     - 0.7352
     - 0.4177
   * - clk_gen
     - clk_p2e_lead
     - >= 0.2 ns
     - 0.7998
     - 0.8813
     - 0.5951
     - 0.3719
     - 0.6619
     - 0.5113
     - 0.6298
     - 0.4977
     - 0.7938
     - 0.4487
   * - clk_gen
     - clk_nonoverlap_12
     - >= 0.3 ns
     - 1.172
     - 1.25
     - 0.9017
     - 0.5344
     - 1.024
     - 0.7678
     - 0.8929
     - 0.6972
     - 1.207
     - 0.6067
   * - clk_gen
     - clk_nonoverlap_21
     - >= 0.3 ns
     - 1.243
     - 1.329
     - 0.924
     - 0.5983
     - 1.055
     - 0.8341
     - 0.9857
     - 0.8103
     - 1.26
     - 0.6741
   * - clk_gen
     - clk_dac_order
     - >= 0.05 ns
     - 0.3131
     - 0.3097
     - 0.1951
     - 0.1308
     - 0.2536
     - 0.1681
     - 0.2397
     - 0.1632
     - 0.3085
     - 0.141
   * - clk_gen
     - clk_dwa_margin
     - >= 0.3 ns
     - 1.3
     - 1.671
     - 1.294
     - 0.8014
     - 0.739
     - 1.101
     - 1.184
     - 1.001
     - 1.111
     - 1.212
   * - dac_drift
     - dac_drift
     - -0.5 to 0.5 % FS
     - -0.5812 *, -0.1845
     - -0.1344, -0.1936
     - -0.1786, -0.2245
     - -0.1923, -0.2189
     - -0.1478, -0.2101
     - -0.1702, -0.2019
     - -0.145, -0.2204
     - -0.1642, -0.2082
     - -13.84 *, 9.511 *
     - 
   * - dac_drift
     - run
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - not run
   * - dsm_pd
     - run
     - 
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

Findings
--------

dac_drift missed at ss_cold, code 0 (-0.58 % FS a clock), and at ss_cold_rc_bcs (-13.8 and
+9.5 % FS). With best-case capacitors the boost capacitor of the bootstraps shrinks while the drawn
gate wiring does not, so the sampling switches were barely on. The boost capacitor is now about
290 fF. With it, dac_drift reads -0.13 and -0.20 % FS at ss_cold and -0.17 and -0.22 % FS at
ss_cold_rc_bcs (codes 0 and 7, one ``signoff sim`` run each of commit ddd4f6e, extracted core), and the clock generator's margins hold
at ss_cold and ff_hot (design failures, Layout).

The landed quantizer's worst threshold error reaches 39.5 mV at the summer against a 26 mV step, at
ff_cold_high. This is the open comparator item of the design review (C4).
