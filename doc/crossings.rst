Corner crossings
================

The four sign-off corners pair each process corner with one supply, one temperature and one passive corner (slow with low supply and high passives, fast with high supply, hot and low passives). A block can fail where the ranges cross the other way, for example a slow device at high supply and cold, where the tank swings furthest, or a fast device against high passives. Before the corners are taken as closed, each block's shortest bench runs once at each crossing below, with every drawn leaf extracted and without mismatch.

These runs are not part of CI. The crossings live in crossings/sasilo.toml, which includes signoff/sasilo.toml and adds its own ``[[corner]]`` entries, so the benches, cells and rows are exactly those of the sign-off. CI runs only signoff/\*.toml and never reads this file. The crossing names must differ from the sign-off corners (tt, ss_cold, ss_hot, ff_hot). Note that ``signoff validate`` accepts two corners of the same name, so the crossings script refuses such a configuration itself.

Crossings
---------

Res and cap are moved together. Typical passives means the kit's nominal resistor and capacitor models.

================  =======  =======  ========  =============
crossing          process  vdd (V)  temp (C)  res and cap
================  =======  =======  ========  =============
ss_cold_lv        ss       1.62     -40       typical
ss_cold_hv        ss       1.98     -40       typical
ff_hot_lv         ff       1.62     85        typical
ff_cold_hv        ff       1.98     -40       typical
ss_lowrc_cold     ss       1.62     -40       low
ss_lowrc_cold_hv  ss       1.98     -40       low
ss_lowrc_hot      ss       1.62     85        low
ff_highrc_cold    ff       1.98     -40       high
ff_highrc_hot     ff       1.98     85        high
================  =======  =======  ========  =============

Benches
-------

The script takes every ``[[bench]]`` of the configuration, so a new bench joins the crossings without a change. Benches named in ``[vars] longer`` are left out because a shorter bench covers the same block (the lock bench bisects the locking range over 20 and more runs, and the locked bench covers the core).

=========  ================================  =====================================================
bench      block                             figures
=========  ================================  =====================================================
locked     sasilo_core and sasilo_buf        lock at the three channels, swing, balance, spur, power, device voltages, I_inj/I_osc
freerun    sasilo_core                       start-up and frequency of every band code
wake       sasilo_inbias and the wake-up     wake time, gate_settle of the pair's gate bias, device voltages over the wake-up
drive      sasilo_core and sasilo_inbias     lock at the three channels and the swing's fall with 3 dB less drive
idle       whole macro in power-down         off current and its branches
bias       sasilo_bias                       start-up of the reference after a slow supply ramp
stability  sasilo_bias and sasilo_buf        phase margin of every bias loop
enable     sasilo_bias                       enable edges into their real load, power-down time
replica    sasilo_bias and sasilo_buf        headroom of the follower bias source and its mirror
=========  ================================  =====================================================

The locked bench's terminal_max_v is the largest magnitude of gate-source, gate-drain and drain-source voltage over M1, the cascode, the pair and the followers, and of the bank switches' drain junctions. The crossings script also reads M1's gate-drain voltage on its own from the waveforms that the locked bench leaves in its run folder (m1_vgd_v, the largest magnitude of v(xdut.v1) - v(xdut.v2) over the saved last 110 ns of each channel run, with m1_vgd_119_v, m1_vgd_122_v and m1_vgd_125_v for each channel). The wake bench reads the same devices over the whole of each wake-up (terminal_max_v, and m1_terminal_max_v for M1 alone), each device from the instant its drain current first reaches 10 % of its settled value. The trims' free runs are still not read.

Running
-------

``make crossings`` runs ``python3 -m sasilo.crossings crossings/sasilo.toml --jobs 3``. It starts every bench at every crossing with ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0 -j 1``, three runs at a time, the locked bench first. Each run gets its own folder with ``--out build/signoff/crossings/BENCH.CROSSING``. Without it, every run of one bench on one configuration would use build/signoff/crossings.sim.BENCH. A second run at once is refused there, and a later run empties the folder first, which would remove the earlier crossing's waveforms.

Each run's output goes to build/crossings/BENCH.CROSSING.log, with its command, times, exit status and commit beside it in BENCH.CROSSING.run. The script writes build/crossings/locked_baseline.txt as soon as the locked runs are in, then build/crossings/results.csv (one line per figure, missed row or error) and build/crossings/results.rst, and copies the latter into the section below. It exits non-zero if any run failed, missed a row or could not run. A missed row that the specification sets at fewer corners (power, at tt) is listed but does not count as a failure.

Results
-------

Status pass means every row of the bench was met at that crossing, fail means a row was missed, and error means a run crashed or printed no figure. The notes list every missed row and error with its text, and the operating points that needed source stepping after gmin stepping failed.

The run below was made on 9166601, the design with every leaf drawn and extracted and the band re-centred on it, with all nine benches at all nine crossings (81 runs, ``python3 -m sasilo.crossings crossings/sasilo.toml --jobs 4`` from 06:24 to 06:45 UTC on 2026-12-22, while a model trial of ours ran beside it). The replica runs failed there, because the bench then applied a sign to a pfet's drain current that ngspice does not need, and were made again on 0565340, which changes that bench alone. Every run finished. Every row was met at every crossing but two, which stand in signoff/pending:

- **wake at ss_lowrc_hot, terminal_voltage_wake 1.976 V.** Follower n's gate to drain reached 1.976 V 11.6 ns after the enable edge with 1.22 GHz in (wake bench read again with its verbose output). The follower conducts by then, while its gate, AC-coupled to v2, swings below ground before its gate bias has settled. On the design with only the core drawn the same crossing read 1.560 V.
- **drive at ff_highrc_cold, lock_drive.** With 3 dB less drive, 1.19 GHz in (2.38 GHz out) did not lock. The trim chose code 01, which free-runs at 2.466 GHz there, 1.06 % above 2.44 GHz, so the lower channel needs 3.5 % of pull. The other two channels locked, and at the nominal drive every channel locks there (locked bench).

The other figures:

- I_inj/I_osc is 0.39 (ff_hot_lv) to 0.78 (ff_cold_hv), and with 3 dB less drive the swing fell by at most 0.78 dB (ff_hot_lv).
- The largest device voltage in lock is 1.718 V (ss_lowrc_cold_hv). Over the wake-up M1's own largest is 1.765 V (ss_lowrc_cold_hv).
- The smallest locked swing is 331 mV (ff_hot_lv), and the chosen code's free-running output is at least 262 mV. Every code started and held its amplitude within 1 dB over the last 200 ns of a 500 ns free run. The smallest phase margin is 66.9 degrees (ss_cold_hv), the largest gate settling 89.9 ns (ff_highrc_hot), the largest power 17.6 mW (ss_lowrc_cold_hv, against the 18 mW that the specification sets at typical only) and the largest off current 0.32 uA (ff_highrc_hot).

.. crossings results begin

Figures of ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0``, started 2026-12-22 06:23:58 UTC, last run finished 2026-12-22 06:48:42 UTC. Runs made on 0565340, 9166601.
Written by python/sasilo/crossings.py from build/crossings/results.csv, so it is not edited by hand.

locked
~~~~~~

================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
crossing          status  band_code  locked  swing_mv  imbalance_db  phase_error_deg  spur_dbc  power_mw  terminal_max_v  i_inj_ma  i_osc_ma  inj_ratio  m1_vgd_v  m1_vgd_119_v  m1_vgd_122_v  m1_vgd_125_v  notes
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
ss_cold_lv        pass    2          1       398.397   -0.357147     -2.72163         -62.345   11.8595   1.62326         1.06208   1.46908   0.722956   1.623     1.623         1.496         1.271
ss_cold_hv        pass    2          1       426.949   -0.355774     -2.41534         -62.3252  15.154    1.69144         1.07022   1.4974    0.714718   1.691     1.691         1.571         1.344
ff_hot_lv         pass    2          1       331.28    -0.515686     -3.23146         -63.0975  12.0613   1.31696         0.610978  1.56989   0.389185   1.053     1.038         1.053         0.9423
ff_cold_hv        pass    2          1       430.49    -0.347396     -1.35881         -61.5661  14.59     1.62257         1.05511   1.36068   0.775428   1.623     1.623         1.509         1.327
ss_lowrc_cold     pass    3          1       435.012   -0.289441     -2.33172         -62.7884  13.7515   1.64243         1.16881   1.7149    0.681561   1.642     1.642         1.507         1.301
ss_lowrc_cold_hv  pass    3          1       465.299   -0.29611      -2.06856         -62.7015  17.562    1.71768         1.18336   1.74824   0.676884   1.718     1.718         1.583         1.37
ss_lowrc_hot      pass    3          1       413.47    -0.411118     -2.33591         -63.9675  15.8783   1.42419         0.87879   2.04501   0.429724   1.272     1.272         1.256         1.132
ff_highrc_cold    pass    1          1       414.278   -0.383432     1.0177           -61.0191  13.0499   1.58217         0.960194  1.25715   0.76379    1.582     1.582         1.56          1.391
ff_highrc_hot     pass    1          1       354.528   -0.420974     -4.75293         -62.293   13.6676   1.52301         0.646527  1.4208    0.455043   1.112     0.9848        1.112         1.045
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====

freerun
~~~~~~~

================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
crossing          status  f_code0_ghz  f_code1_ghz  f_code2_ghz  f_code3_ghz  started  swing_mv  chosen_swing_mv  band_code  notes
================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
ss_cold_lv        pass    2.68278      2.53454      2.42331      2.30811      1        368.565   382.595          2
ss_cold_hv        pass    2.6924       2.54214      2.42991      2.31355      1        393.359   407.209          2
ff_hot_lv         pass    2.71328      2.55067      2.43108      2.31121      1        221.881   261.93           2
ff_cold_hv        pass    2.71946      2.5619       2.44419      2.32269      1        368.617   385.482          2
ss_lowrc_cold     pass    2.76896      2.63402      2.53006      2.42242      1        410.676   410.676          3
ss_lowrc_cold_hv  pass    2.77916      2.64214      2.53712      2.42845      1        436.858   436.858          3
ss_lowrc_hot      pass    2.78398      2.64852      2.54238      2.43248      1        356.816   356.816          3
ff_highrc_cold    pass    2.63748      2.4666       2.3429       2.21679      1        327.593   367.152          1
ff_highrc_hot     pass    2.63565      2.45818      2.33273      2.20736      1        185.984   270.872          1
================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====

wake
~~~~

================  ======  =========  =======  ==============  ==============  =================  =====
crossing          status  band_code  time_ns  gate_settle_ns  terminal_max_v  m1_terminal_max_v  notes
================  ======  =========  =======  ==============  ==============  =================  =====
ss_cold_lv        pass    2          51.48    81.535          1.67446         1.67446
ss_cold_hv        pass    2          42.521   69.615          1.91493         1.74465
ff_hot_lv         pass    2          56.8463  81.81           1.47861         1.22473
ff_cold_hv        pass    2          38.3697  70.44           1.85197         1.69273
ss_lowrc_cold     pass    3          47.1761  68.63           1.69841         1.69841
ss_lowrc_cold_hv  pass    3          33.275   57.99           1.90641         1.76522
ss_lowrc_hot      fail    3          33.5492  44.085          1.97607         1.49289            [1]
ff_highrc_cold    pass    1          52.437   83.45           1.87893         1.67301
ff_highrc_hot     pass    1          54.2561  89.9            1.83475         1.36001
================  ======  =========  =======  ==============  ==============  =================  =====

drive
~~~~~

================  ======  =========  ======  ========  ============  =============  =====
crossing          status  band_code  locked  swing_mv  swing_low_mv  swing_fall_db  notes
================  ======  =========  ======  ========  ============  =============  =====
ss_cold_lv        pass    2          1       435.632   418.516       0.348139
ss_cold_hv        pass    2          1       465.246   447.468       0.338426
ff_hot_lv         pass    2          1       367.268   335.632       0.782379
ff_cold_hv        pass    2          1       463.491   445.277       0.348221
ss_lowrc_cold     pass    3          1       473.04    452.278       0.389848
ss_lowrc_cold_hv  pass    3          1       504.775   483.249       0.378524
ss_lowrc_hot      pass    3          1       451.717   420.986       0.611973
ff_highrc_cold    fail    1          0       444.231   427.241       0.338721       [2]
ff_highrc_hot     pass    1          1       378.891   348.195       0.733854
================  ======  =========  ======  ========  ============  =============  =====

idle
~~~~

================  ======  ============  ============  ============  ============  ============  =====
crossing          status  off_ua        choke_ua      active_ma     outputs_ua    rest_ua       notes
================  ======  ============  ============  ============  ============  ============  =====
ss_cold_lv        pass    4.353998e-02  4.508014e-02  7.306910e+00  9.399274e-06  -1.54956e-03  [3]
ss_cold_hv        pass    2.563130e-02  2.700643e-02  7.640568e+00  5.889128e-06  -1.38102e-03
ff_hot_lv         pass    2.269946e-01  1.577817e-01  7.446382e+00  6.995686e-04  6.85133e-02
ff_cold_hv        pass    4.809335e-02  4.917354e-02  7.360462e+00  1.232385e-05  -1.09252e-03
ss_lowrc_cold     pass    3.521277e-02  3.671471e-02  8.572769e+00  7.839828e-06  -1.50979e-03
ss_lowrc_cold_hv  pass    2.503451e-02  2.639375e-02  8.947020e+00  5.993883e-06  -1.36523e-03
ss_lowrc_hot      pass    1.641046e-01  1.648439e-01  9.813129e+00  1.069826e-03  -1.80915e-03
ff_highrc_cold    pass    9.017403e-02  9.137603e-02  6.449345e+00  2.091152e-05  -1.22290e-03
ff_highrc_hot     pass    3.173567e-01  1.728621e-01  6.838292e+00  9.122095e-04  1.43582e-01
================  ======  ============  ============  ============  ============  ============  =====

bias
~~~~

================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
crossing          status  start_ratio  i_s1_ma   i_s2_ma  i_tp_ma  i_tn_ma  i_irep_ma  i_ifb_ma   notes
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
ss_cold_lv        pass    1            1.00825   1.86667  1.43365  1.43365  0.43235    0.0435117
ss_cold_hv        pass    1            1.01376   1.87266  1.4415   1.4415   0.476072   0.0457227
ff_hot_lv         pass    1            1.00016   1.94559  1.42174  1.42174  0.46792    0.0460874
ff_cold_hv        pass    1            0.952117  1.8027   1.35292  1.35292  0.461898   0.0443165
ss_lowrc_cold     pass    1            1.19275   2.21544  1.69617  1.69617  0.50975    0.0514195
ss_lowrc_cold_hv  pass    1            1.19997   2.22304  1.70644  1.70644  0.562635   0.0540795
ss_lowrc_hot      pass    1            1.36651   2.63531  1.94338  1.94338  0.620293   0.0612469
ff_highrc_cold    pass    1            0.832138  1.57511  1.18226  1.18226  0.404962   0.0388271
ff_highrc_hot     pass    1            0.876377  1.69947  1.2457   1.2457   0.443964   0.0418982
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====

stability
~~~~~~~~~

================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
crossing          status  reference_ua  follower_offset_mv  reference_pm_deg  reference_unity_mhz  reference_dc_gain_db  follower_bias_pm_deg  follower_bias_unity_mhz  follower_bias_dc_gain_db  nbias_line_pm_deg  nbias_line_unity_mhz  nbias_line_dc_gain_db  nbias_low_line_pm_deg  nbias_low_line_unity_mhz  nbias_low_line_dc_gain_db  pbias_rep_line_pm_deg  pbias_rep_line_unity_mhz  pbias_rep_line_dc_gain_db  pbias_fb_line_pm_deg  pbias_fb_line_unity_mhz  pbias_fb_line_dc_gain_db  pair_replica_pm_deg  pair_replica_unity_mhz  pair_replica_dc_gain_db  phase_margin_deg  notes
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
ss_cold_lv        pass    47.2079       21.6799             79.6357           27.4945              29.7632               83.7809               56.5705                  26.4096                   89.9794            50.5459               33.3765                85.7922                49.4753                   36.0254                    84.3007                103.657                   30.7836                    68.0356               45.5739                  39.1558                   145.777              25.4305                 8.76899                  68.0356
ss_cold_hv        pass    47.4214       23.499              79.2831           28.4146              30.1321               68.964                137.437                  47.6814                   89.2353            50.1941               34.2067                85.7127                49.7384                   36.3078                    83.5079                106.396                   34.8322                    66.933                46.6103                  42.6762                   146.946              27.7421                 9.06223                  66.933
ff_hot_lv         pass    47.6061       12.6965             73.2204           19.6117              24.0738               70.2481               37.111                   40.0771                   91.1207            40.4065               30.8621                87.6749                37.8345                   31.4439                    85.1981                88.4923                   30.5972                    70.9357               36.4111                  37.2519                   141.281              21.5743                 10.1162                  70.2481
ff_cold_hv        pass    45.5993       25.7268             81.1386           28.5616              28.3558               68.0406               150.742                  51.6277                   89.2267            50.9181               33.9882                86.1991                48.0677                   35.6085                    83.6312                106.26                    34.5937                    67.8243               45.772                   42.4016                   153.671              49.3079                 12.7438                  67.8243
ss_lowrc_cold     pass    56.0366       20.1725             78.02             33.8724              29.2598               81.2018               52.2453                  25.9673                   90.1181            54.7231               32.8147                85.8513                56.5291                   35.9343                    85.1886                113.233                   29.5286                    68.6236               51.9959                  38.6505                   143.336              29.8301                 8.87924                  68.6236
ss_lowrc_cold_hv  pass    56.3116       22.3688             77.4944           35.2333              29.6976               69.288                129.21                   46.3991                   89.1236            54.2406               33.7412                85.7672                56.7902                   36.2516                    84.2044                116.356                   34.3153                    67.4369               53.1178                  42.5498                   144.346              32.5792                 9.27717                  67.4369
ss_lowrc_hot      pass    64.3037       8.41861             77.6093           28.2381              28.3062               67.0873               32.5299                  32.7658                   91.3099            44.1338               29.5435                87.0289                47.5994                   31.196                     86.0974                99.4732                   28.4929                    71.1783               43.3344                  36.0021                   139.79               20.3427                 7.52053                  67.0873
ff_highrc_cold    pass    39.817        26.6033             82.2555           23.379               28.5915               67.111                158.277                  52.391                    89.2829            47.6939               34.2922                86.1378                43.2104                   35.6139                    83.0404                98.6116                   34.8923                    67.4616               41.1486                  42.4078                   158.157              51.8581                 12.7345                  67.111
ff_highrc_hot     pass    41.5965       15.7338             73.7146           16.5438              24.679                71.9007               63.6888                  57.6798                   90.3576            37.7517               32.0346                87.5448                34.0496                   31.7715                    84.2903                83.2536                   32.4705                    69.6977               33.0326                  38.5946                   144.576              20.4647                 10.4964                  69.6977
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====

enable
~~~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
crossing          status  enb_fall      enb_rise      enable_rise   enable_fall   wake_delay    sleep_delay   active_ma     off_ua        current_down  enable_off   enb_fall_ns  enb_rise_ns  enable_rise_ns  enable_fall_ns  wake_delay_ns  sleep_delay_ns  power_down_ns  notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
ss_cold_lv        pass    5.033771e-10  1.287742e-09  5.329216e-10  4.515346e-10  3.220188e-10  7.069681e-10  7.321667e+00  5.955887e-02  4.59390e-07   4.20051e-07  5.03377e-01  1.28774e+00  5.32922e-01     4.51535e-01     3.22019e-01    7.06968e-01     3.93391e+01
ss_cold_hv        pass    4.074704e-10  7.714539e-10  3.434166e-10  3.240623e-10  2.528987e-10  4.136015e-10  7.654531e+00  4.138539e-02  4.57987e-07   4.20051e-07  4.07470e-01  7.71454e-01  3.43417e-01     3.24062e-01     2.52899e-01    4.13602e-01     3.79361e+01
ff_hot_lv         pass    4.925694e-10  9.258313e-10  4.193198e-10  3.943216e-10  2.862090e-10  4.754106e-10  7.447328e+00  3.552707e-01  4.61958e-07   4.20051e-07  4.92569e-01  9.25831e-01  4.19320e-01     3.94322e-01     2.86209e-01    4.75411e-01     4.19063e+01
ff_cold_hv        pass    3.262444e-10  6.642862e-10  2.833442e-10  2.628300e-10  2.019086e-10  3.504120e-10  7.369598e+00  6.933235e-02  4.57647e-07   4.20051e-07  3.26244e-01  6.64286e-01  2.83344e-01     2.62830e-01     2.01909e-01    3.50412e-01     3.75960e+01
ss_lowrc_cold     pass    5.032575e-10  1.288586e-09  5.328637e-10  4.514925e-10  3.220117e-10  7.090221e-10  8.561858e+00  5.651860e-02  4.52863e-07   4.20051e-07  5.03258e-01  1.28859e+00  5.32864e-01     4.51493e-01     3.22012e-01    7.09022e-01     3.28117e+01
ss_lowrc_cold_hv  pass    4.073215e-10  7.729037e-10  3.433012e-10  3.241120e-10  2.528951e-10  4.141694e-10  8.931380e+00  4.213048e-02  4.51409e-07   4.20051e-07  4.07322e-01  7.72904e-01  3.43301e-01     3.24112e-01     2.52895e-01    4.14169e-01     3.13574e+01
ss_lowrc_hot      pass    6.553187e-10  1.115682e-09  5.128748e-10  5.079476e-10  3.798295e-10  5.898482e-10  9.767022e+00  2.993704e-01  4.57722e-07   4.20051e-07  6.55319e-01  1.11568e+00  5.12875e-01     5.07948e-01     3.79830e-01    5.89848e-01     3.76703e+01
ff_highrc_cold    pass    3.262969e-10  6.625450e-10  2.834246e-10  2.629049e-10  2.019155e-10  3.498482e-10  6.469000e+00  1.101236e-01  4.64530e-07   4.20051e-07  3.26297e-01  6.62545e-01  2.83425e-01     2.62905e-01     2.01915e-01    3.49848e-01     4.44782e+01
ff_highrc_hot     pass    4.164815e-10  6.821019e-10  3.279103e-10  3.137898e-10  2.387277e-10  3.412851e-10  6.844727e+00  4.593168e-01  4.69354e-07   4.20051e-07  4.16482e-01  6.82102e-01  3.27910e-01     3.13790e-01     2.38728e-01    3.41285e-01     4.93024e+01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====

replica
~~~~~~~

================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
crossing          status  i_ref_ua  i_fb_ua  fb_ratio  v_xfb     vdsat_xfb  xfb_margin_mv  v_xm14    xm14_margin_mv  i_top_ua  i_shift_ua  i_sink_ua  i_replica_ua  v_ifb    v_rep     vfb_offset_mv  v_outp    output_offset_mv  i_follower_ma  i_tail_ma  tail_margin_mv  notes
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
ss_cold_lv        pass    47.5804   44.3279  0.931642  0.264806  0.0722399  192.566        0.644635  572.378         13.1274   -5.5125     9.41778    51.9428       1.35519  0.554394  21.6799        0.566103  11.7094           1.68741        1.40436    416.449
ss_cold_hv        pass    47.7034   47.3275  0.99212   0.489264  0.0735419  415.722        0.62087   547.322         24.5727   -8.3932     14.0619    63.507        1.49074  0.67782   23.499         0.707635  29.8153           1.78908        1.43528    557.394
ff_hot_lv         pass    48.2297   47.4365  0.983554  0.306641  0.0978313  208.81         0.342216  244.383         14.2271   -5.73351    7.04295    55.93         1.31336  0.646956  12.6965        0.655681  8.72492           1.73557        1.40773    441.755
ff_cold_hv        pass    46.0148   46.0133  0.999968  0.539022  0.0720503  466.972        0.599786  527.732         26.6767   -8.05211    14.4637    64.6379       1.44098  0.705136  25.7268        0.745716  40.5802           1.72513        1.35231    604.639
ss_lowrc_cold     pass    56.497    52.3659  0.926879  0.253135  0.0767371  176.398        0.648288  571.532         14.5651   -5.86176    9.63061    61.0692       1.36687  0.556357  20.1725        0.566522  10.1645           1.94531        1.66205    406.257
ss_lowrc_cold_hv  pass    56.6579   55.9875  0.988168  0.474903  0.0781905  396.713        0.623879  545.681         27.7426   -8.89195    14.4842    74.8382       1.5051   0.681797  22.3688        0.711123  29.3266           2.05538        1.69983    550.208
ss_lowrc_hot      pass    64.9849   62.5952  0.963228  0.214928  0.108803   106.125        0.3218    212.993         11.7143   -6.45631    7.39548    67.8531       1.40507  0.655398  8.41861        0.64394   -11.4582          2.24377        1.9218     390.745
ff_highrc_cold    pass    40.1789   40.3118  1.00331   0.548738  0.0687925  479.946        0.595216  526.421         23.9711   -7.70304    14.161     56.5799       1.43126  0.702233  26.6033        0.742644  40.4105           1.55262        1.18133    609.02
ff_highrc_hot     pass    42.032    43.7233  1.04024   0.539528  0.0948431  444.685        0.316584  221.752         22.2405   -7.40313    9.26384    58.5606       1.44047  0.7707    15.7338        0.80286   32.1595           1.6535         1.25209    599.855
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====

Notes
~~~~~

1. wake at ss\_lowrc\_hot: terminal\_voltage\_wake, missed: 1.97607 V (at most 1.95) at ss\_lowrc\_hot
2. drive at ff\_highrc\_cold: lock\_drive, missed: 0 1 = locked (at least 1) at ff\_highrc\_cold
3. idle at ss\_cold\_lv: Warning: Dynamic gmin stepping failed

.. crossings results end

Run before the series resistor on M1's source bypass
----------------------------------------------------

The previous run, made on 4479e2c with the same nine benches at the nine crossings and 200 ns free runs, had every row met. I_inj/I_osc was 0.40 to 0.75, the swing fell by at most 0.86 dB for 3 dB less drive (ff_hot_lv), the largest device voltage in lock was 1.717 V and over the wake-up 1.934 V (follower n at ss_cold_hv), and the smallest phase margin was 61.5 degrees. Its table was replaced by the run above.

Run of the drawn core before the oscillator led
-----------------------------------------------

The previous run, made on bc243b1 and fef913b with M1 at 0.35 mA, the pair at 2 mA and inductors with a Q of 8 at every temperature, had every row met with eight benches (72 runs). Power at ss_lowrc_cold_hv was 19.96 mW. At the three slow crossings with low passives, code 11 free-ran at 2.50 to 2.52 GHz, 2.3 to 3.2 % above 2.44 GHz. The free-running swing with no drive fell to 64 mV at ff_highrc_hot against 318 mV locked, and I_inj/I_osc reached 1.87. The worst device voltage in lock was 1.83 V (M1's gate to drain at ss_lowrc_cold_hv), and the wake-up was not read. Its table was replaced by the run above.

First run, before the mends
---------------------------

The first run of the crossings was made on the schematic of the first cut, before the core was drawn, with five benches. Every run finished. The locked bench missed its device-voltage row, then drain to source only, at three cold crossings, and M1's gate-drain voltage read from the waveforms reached 2.05 to 2.32 V at the slow cold crossings (2.32 V at ss_lowrc_cold_hv) and 2.00 V at ff_cold_hv. That led to the lower tails of M1 and the pair and the smaller source bypass described in the design notes. The table below is that run's, as the crossings script wrote it then, kept unchanged.

Figures of ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0``, started 2026-12-20 23:07:21 UTC, last run finished 2026-12-21 00:18:27 UTC. Runs made on c2be823. The runs of locked at ss_cold_lv, locked at ss_cold_hv, locked at ff_hot_lv, locked at ff_cold_hv, locked at ss_lowrc_cold, locked at ss_lowrc_cold_hv, locked at ss_lowrc_hot, locked at ff_highrc_cold, locked at ff_highrc_hot were started outside this script and left no record of their commit.
Written by python/sasilo/crossings.py from build/crossings/results.csv, so it is not edited by hand.

locked
~~~~~~

================  ======  =========  ======  ========  ============  ===============  ========  ========  =========  ========  ========  =========  ========  ============  ============  ============  =======
crossing          status  band_code  locked  swing_mv  imbalance_db  phase_error_deg  spur_dbc  power_mw  vds_max_v  i_inj_ma  i_osc_ma  inj_ratio  m1_vgd_v  m1_vgd_119_v  m1_vgd_122_v  m1_vgd_125_v  notes
================  ======  =========  ======  ========  ============  ===============  ========  ========  =========  ========  ========  =========  ========  ============  ============  ============  =======
ss_cold_lv        pass    2          1       542.661   -0.419392     2.00722          -116.917  15.5347   1.87686    1.26086   1.68756   0.747148   2.049     2.049         1.907         1.698
ss_cold_hv        fail    2          1       579.831   -0.430129     2.60035          -117.432  19.7647   1.98317    1.29541   1.79188   0.722938   2.173     2.173         2.012         1.791         [1] [2]
ff_hot_lv         pass    2          1       400.666   -0.329197     -1.8805          -110.349  11.6758   1.35575    0.5916    0.99514   0.594489   1.408     1.408         1.377         1.204
ff_cold_hv        pass    2          1       543.822   -0.450106     2.80196          -122.091  17.367    1.79913    1.28387   1.7281    0.742939   1.997     1.997         1.856         1.669
ss_lowrc_cold     fail    3          1       611.605   -0.365997     1.59891          -130.926  18.024    1.95867    1.16491   1.91492   0.608331   2.14      2.14          2.039         1.869         [3] [4]
ss_lowrc_cold_hv  fail    3          1       657.184   -0.380148     2.32825          -130.233  22.9943   2.11112    1.24886   2.04821   0.609732   2.318     2.318         2.183         1.983         [5] [6]
ss_lowrc_hot      pass    3          1       520.235   -0.299733     0.484992         -130.811  15.8246   1.65386    0.7554    1.38703   0.544617   1.75      1.75          1.737         1.572
ff_highrc_cold    pass    1          1       502.944   -0.484495     3.158            -114.551  15.43     1.73927    1.22342   1.61      0.759893   1.929     1.929         1.794         1.601
ff_highrc_hot     pass    1          1       401.696   -0.348067     -1.85491         -102.473  13.2037   1.36136    0.613307  0.920121  0.666551   1.404     1.404         1.399         1.222
================  ======  =========  ======  ========  ============  ===============  ========  ========  =========  ========  ========  =========  ========  ============  ============  ============  =======

freerun
~~~~~~~

================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====
crossing          status  f_code0_ghz  f_code1_ghz  f_code2_ghz  f_code3_ghz  started  swing_mv  band_code  notes
================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====
ss_cold_lv        pass    2.62831      2.53388      2.44749      2.36399      1        465.258   2
ss_cold_hv        pass    2.63753      2.54188      2.45461      2.37034      1        492.055   2
ff_hot_lv         pass    2.65162      2.54307      2.44398      2.35065      1        308.269   2
ff_cold_hv        pass    2.67045      2.5642       2.46747      2.37444      1        418.598   2
ss_lowrc_cold     pass    2.70716      2.62347      2.54498      2.47098      1        532.137   3
ss_lowrc_cold_hv  pass    2.71663      2.63204      2.55268      2.47782      1        564.713   3
ss_lowrc_hot      pass    2.70561      2.62196      2.54271      2.46715      1        461.868   3
ff_highrc_cold    pass    2.58448      2.46532      2.35961      2.25997      1        350.732   1
ff_highrc_hot     pass    2.56869      2.44666      2.3409       2.24216      1        258.041   1
================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====

wake
~~~~

================  ======  =========  =======  ==============  =====
crossing          status  band_code  time_ns  gate_settle_ns  notes
================  ======  =========  =======  ==============  =====
ss_cold_lv        pass    2          35.915   30.405
ss_cold_hv        pass    2          33.26    60.57
ff_hot_lv         pass    2          59.9852  77.99
ff_cold_hv        pass    2          36.5101  64.475
ss_lowrc_cold     pass    3          49.275   61.385
ss_lowrc_cold_hv  pass    3          30.7177  49.09
ss_lowrc_hot      pass    3          57.2467  61.43
ff_highrc_cold    pass    1          40.019   77.72
ff_highrc_hot     pass    1          58.868   92.55
================  ======  =========  =======  ==============  =====

idle
~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =======
crossing          status  off_ua        choke_ua      active_ma     followerp     followern     replica       feedback      followers_ua  feeds_ua     rest_ua       notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =======
ss_cold_lv        pass    2.985412e-02  3.089286e-02  9.575012e+00  2.188478e-14  2.188477e-14  2.546285e-21  3.589787e-22  4.37696e-08   2.90526e-15  -1.03878e-03  [7] [8]
ss_cold_hv        pass    2.214960e-02  2.328320e-02  9.964021e+00  3.458657e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91731e-08   3.06606e-15  -1.13367e-03
ff_hot_lv         pass    3.121205e-01  2.422767e-01  7.199315e+00  3.117032e-10  3.117037e-10  3.354161e-13  4.102168e-14  6.23407e-04   3.76438e-07  6.92200e-02
ff_cold_hv        pass    6.553692e-02  6.633346e-02  8.756751e+00  1.205275e-14  1.205275e-14  9.533629e-21  9.593459e-22  2.41055e-08   1.04930e-14  -7.96557e-04
ss_lowrc_cold     pass    2.472333e-02  2.595263e-02  1.117237e+01  2.188477e-14  2.188477e-14  2.546273e-21  3.589769e-22  4.37695e-08   2.90525e-15  -1.22935e-03  [9]
ss_lowrc_cold_hv  pass    2.162700e-02  2.274122e-02  1.168152e+01  3.458657e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91731e-08   3.06606e-15  -1.11429e-03
ss_lowrc_hot      pass    1.934474e-01  1.934488e-01  9.799590e+00  4.948715e-10  4.948717e-10  1.400444e-13  2.165952e-14  9.89743e-04   1.61704e-07  -9.91270e-04
ff_highrc_cold    pass    8.220516e-02  8.302025e-02  7.675005e+00  1.205275e-14  1.205275e-14  9.533629e-21  9.593459e-22  2.41055e-08   1.04930e-14  -8.15117e-04
ff_highrc_hot     pass    4.339467e-01  2.888229e-01  6.565235e+00  4.166668e-10  4.166679e-10  3.514669e-13  4.145976e-14  8.33335e-04   3.92927e-07  1.44290e-01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =======

bias
~~~~

================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
crossing          status  start_ratio  i_s1_ma   i_s2_ma  i_tp_ma  i_tn_ma  i_irep_ma  i_ifb_ma   notes
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
ss_cold_lv        pass    1            0.974553  3.05485  1.8187   1.8187   0.557094   0.0573816
ss_cold_hv        pass    1            0.977435  3.05443  1.82408  1.82408  0.614341   0.0605807
ff_hot_lv         pass    1            0.706916  2.21924  1.3191   1.3191   0.42881    0.0436658
ff_cold_hv        pass    1            0.846671  2.62667  1.5796   1.5796   0.534479   0.0520562
ss_lowrc_cold     pass    1            1.15116   3.61625  2.14847  2.14847  0.653299   0.0675596
ss_lowrc_cold_hv  pass    1            1.15514   3.61574  2.15589  2.15589  0.723708   0.0714489
ss_lowrc_hot      pass    1            0.977492  3.09744  1.82432  1.82432  0.58636    0.0668777
ff_highrc_cold    pass    1            0.739174  2.29047  1.37889  1.37889  0.467761   0.0455205
ff_highrc_hot     pass    1            0.616532  1.92789  1.15036  1.15036  0.404448   0.0400978
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====

Notes
~~~~~

1. locked at ss\_cold\_hv: vds\_max, missed on the schematic: 1.98317 V (at most 1.95) at ss\_cold\_hv
2. locked at ss\_cold\_hv: power, missed on the schematic: 19.7647 mW (at most 18) at ss\_cold\_hv (the row is set at tt only)
3. locked at ss\_lowrc\_cold: vds\_max, missed on the schematic: 1.95867 V (at most 1.95) at ss\_lowrc\_cold
4. locked at ss\_lowrc\_cold: power, missed on the schematic: 18.024 mW (at most 18) at ss\_lowrc\_cold (the row is set at tt only)
5. locked at ss\_lowrc\_cold\_hv: vds\_max, missed on the schematic: 2.11112 V (at most 1.95) at ss\_lowrc\_cold\_hv
6. locked at ss\_lowrc\_cold\_hv: power, missed on the schematic: 22.9943 mW (at most 18) at ss\_lowrc\_cold\_hv (the row is set at tt only)
7. idle at ss\_cold\_lv: Warning: Dynamic gmin stepping failed
8. idle at ss\_cold\_lv: Warning: True gmin stepping failed
9. idle at ss\_lowrc\_cold: Warning: Dynamic gmin stepping failed


Sign-off corners with a flat Q
------------------------------

The specification gives the inductors a Q of 8. The inductor models carry the top metal's temperature coefficient, so their Q is about 10.5 at -40 C and 6.6 at 85 C, and the sign-off judges every row with it. The flat-Q run judges every row of the sign-off again at the four sign-off corners with Q held at 8 at every temperature.

models/inductors.spice takes the tc1 of each series resistor from the parameter inductor_tc1, whose default of 3.5e-3/K is the sign-off's. crossings/flat_q.toml includes signoff/sasilo.toml and adds four corners of its own, each with the process, supply, temperature and passives of one sign-off corner and inductor_tc1 set to 0:

=============  =======  =======  ========  ===========  ============
corner         process  vdd (V)  temp (C)  res and cap  inductor_tc1
=============  =======  =======  ========  ===========  ============
tt_flatq       tt       1.8      27        typical      0
ss_cold_flatq  ss       1.62     -40       high         0
ss_hot_flatq   ss       1.62     85        high         0
ff_hot_flatq   ff       1.98     85        low          0
=============  =======  =======  ========  ===========  ============

Corner parameters
~~~~~~~~~~~~~~~~~

The header that signoff writes for each run gives the corner's params before the ``[spice]`` include files, so the default in models/inductors.spice would win over them. signoff gives them again at the end of its own decks (idle and bias). The other benches write decks of their own that include the header, and python/sasilo/bench.py gives the header's corner parameters again before each of those decks' ``.end``. Spare parameters follow them, because ngspice otherwise forgets one of the last parameters of a deck for each parameter that is defined twice. A sign-off corner sets no parameter, so nothing is added to its decks.

We checked this in three ways:

- A pytest case runs ngspice on the models with a header in signoff's order and reads the series resistance of a tank half and of the choke at -40 and 85 C, with the default and with inductor_tc1 = 0 (tests/test_bench.py).
- A scratch bench read the series resistances at the operating point of the whole macro through ``signoff sim``, once as a plain deck and once as a command bench, on b76d029. Both gave the same values, shown below. Without the parameters given again, the command bench read 13.83 ohm for the tank half at ss_hot_flatq.
- The freerun bench at ss_hot and the bias bench at ss_cold gave the same figures with the models before and after the parameter, and freerun's waveforms were identical byte for byte (``signoff sim signoff/sasilo.toml``, scratch runs).

==============  ======================  ==================
corner          tank half (ohm)         choke (ohm)
==============  ======================  ==================
ss_cold         8.80                    14.67
ss_cold_flatq   11.50                   19.16
ss_hot          13.83                   23.05
ss_hot_flatq    11.50                   19.16
==============  ======================  ==================

Running the flat-Q corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make flat-q`` runs ``python3 -m sasilo.crossings crossings/flat_q.toml --jobs 2``, the script that runs the crossings. Its configuration's name sets the folders (build/signoff/flat_q/BENCH.CORNER for the runs, build/flat_q for the logs and tables) and the markers of the block below. crossings/flat_q.toml names no ``[vars] longer``, so the lock and model benches run as well, 36 runs in all. The mismatch rows are not run. A row that the specification sets at tt alone counts at tt_flatq, which has tt's conditions, and is listed at the other corners.

From the bench times of the CI run of 2bc0da6 (README), the nine benches at four corners without mismatch take an estimated 64 CPU-minutes, the locked bench's share scaled from its 24 runs to 4. That is about 35 minutes on two cores. A trial of the freerun and locked benches at ss_hot_flatq alone (``--bench freerun --bench locked --corner ss_hot_flatq --jobs 2``, on 5979552) took 1.7 CPU-minutes against the 2.2 that the same estimate gives, and the runs' decks held inductor_tc1 = 0 after the header's include files.

Results of the flat-Q corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run below was ``make flat-q`` on 318e022, the circuit and model of the release, with two runs at a time from 00:55 to 01:24 UTC on 2026-12-22 while other runs of ours shared the machine. Its command benches took 49.7 CPU-minutes by their own count (the idle and bias decks print none). Every run finished.

- Every row of the specification is met at the four flat-Q corners but one. The model's single-sided range at ff_hot_flatq is 5.62 % against the transistors' 6.33 %, an error of 11.1 % against the specification's 10 % (note 5). At tt_flatq, ss_cold_flatq and ss_hot_flatq it is within 8.7, 2.2 and 8.1 %. The miss stands in signoff/pending, and the design notes (Model) give the attempts.
- The power and the two stretch rows are set at tt alone, and their misses at other corners (notes 1 to 3) do not count. The status column marks such a run fail all the same.
- With Q held at 8 the hot corners lock over a narrower band and the cold one over a wider band than with the temperature coefficient (lock bench): 2.295 to 2.606 GHz at ff_hot_flatq (2.270 to 2.633 GHz with it), 2.305 to 2.575 GHz at ss_hot_flatq and 2.263 to 2.619 GHz at ss_cold_flatq. The band of 2.38 to 2.50 GHz holds at every corner, and with 3 dB less drive every corner still locked at all three channels, the swing falling by at most 0.79 dB (ff_hot_flatq).
- The smallest locked swing is 381 mV (ss_cold_flatq). The largest device voltage is 1.63 V in lock and 1.81 V over the wake-up (ff_hot_flatq), and M1's own at most 1.46 V over the wake-up.

.. flat_q results begin

Figures of ``signoff sim crossings/flat_q.toml BENCH --corner CORNER --samples 0``, started 2026-12-22 00:55:49 UTC, last run finished 2026-12-22 01:24:27 UTC. Runs made on 318e022 with local changes.
Written by python/sasilo/crossings.py from build/flat_q/results.csv, so it is not edited by hand.

locked
~~~~~~

=============  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
corner         status  band_code  locked  swing_mv  imbalance_db  phase_error_deg  spur_dbc  power_mw  terminal_max_v  i_inj_ma  i_osc_ma  inj_ratio  m1_vgd_v  m1_vgd_119_v  m1_vgd_122_v  m1_vgd_125_v  notes
=============  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
tt_flatq       pass    2          1       410.961   -0.442501     -3.04142         -62.9735  13.876    1.51561         0.877226  1.58312   0.554111   1.334     1.334         1.301         1.146
ss_cold_flatq  pass    1          1       380.808   -0.460866     -2.4845          -62.3348  10.3414   1.46873         0.997525  1.35784   0.734641   1.347     1.337         1.347         1.194
ss_hot_flatq   pass    1          1       399.636   -0.522037     -2.83761         -63.1599  12.1001   1.43823         0.86379   1.47674   0.584929   1.368     1.368         1.359         1.181
ff_hot_flatq   fail    3          1       420.175   -0.374199     -2.89975         -63.1357  18.0706   1.62901         0.699491  1.8139    0.385629   1.232     1.232         1.215         1.091         [1]
=============  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====

freerun
~~~~~~~

=============  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
corner         status  f_code0_ghz  f_code1_ghz  f_code2_ghz  f_code3_ghz  started  swing_mv  chosen_swing_mv  band_code  notes
=============  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
tt_flatq       pass    2.70301      2.54663      2.4298       2.31077      1        317.107   355.049          2
ss_cold_flatq  pass    2.60252      2.43785      2.32144      2.2009       1        259.97    328.525          1
ss_hot_flatq   pass    2.59262      2.43423      2.31781      2.1984       1        282.592   363.321          1
ff_hot_flatq   pass    2.8114       2.66327      2.5489       2.43278      1        342.453   342.453          3
=============  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====

lock
~~~~

=============  ======  =========  =======  ========  ================  =======
corner         status  band_code  low_ghz  high_ghz  single_sided_pct  notes
=============  ======  =========  =======  ========  ================  =======
tt_flatq       pass    2          2.27889  2.6001    6.58354
ss_cold_flatq  pass    1          2.26338  2.61883   7.28046
ss_hot_flatq   pass    1          2.30547  2.57506   5.52374           [2] [3]
ff_hot_flatq   pass    3          2.29457  2.60599   6.35487
=============  ======  =========  =======  ========  ================  =======

wake
~~~~

=============  ======  =========  =======  ==============  ==============  =================  =====
corner         status  band_code  time_ns  gate_settle_ns  terminal_max_v  m1_terminal_max_v  notes
=============  ======  =========  =======  ==============  ==============  =================  =====
tt_flatq       pass    2          44.0089  70.14           1.70374         1.42948
ss_cold_flatq  pass    1          60.1928  88.485          1.61774         1.44112
ss_hot_flatq   pass    1          60.3609  88.465          1.57577         1.46249
ff_hot_flatq   pass    3          32.8621  57.72           1.80802         1.41083
=============  ======  =========  =======  ==============  ==============  =================  =====

drive
~~~~~

=============  ======  =========  ======  ========  ============  =============  =====
corner         status  band_code  locked  swing_mv  swing_low_mv  swing_fall_db  notes
=============  ======  =========  ======  ========  ============  =============  =====
tt_flatq       pass    2          1       451.608   424.144       0.544971
ss_cold_flatq  pass    1          1       413.104   393.52        0.421857
ss_hot_flatq   pass    1          1       440.517   417.361       0.46902
ff_hot_flatq   pass    3          1       465.632   425.066       0.791734
=============  ======  =========  ======  ========  ============  =============  =====

idle
~~~~

=============  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
corner         status  off_ua        choke_ua      active_ma     followerp     followern     replica       feedback      followers_ua  feeds_ua     rest_ua       notes
=============  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
tt_flatq       pass    1.182363e-01  1.193999e-01  7.705955e+00  1.284425e-11  1.284425e-11  3.747004e-16  4.882833e-17  2.56885e-05   4.23529e-10  -1.18926e-03
ss_cold_flatq  pass    1.253894e-01  1.267710e-01  6.246793e+00  2.188483e-14  2.188486e-14  2.546273e-21  3.589769e-22  4.37697e-08   2.90525e-15  -1.38173e-03  [4]
ss_hot_flatq   pass    1.866856e-01  1.869447e-01  7.348483e+00  4.948724e-10  4.948729e-10  1.400444e-13  2.165952e-14  9.89745e-04   1.61704e-07  -1.24902e-03
ff_hot_flatq   pass    2.742171e-01  1.289285e-01  9.128481e+00  4.166651e-10  4.166653e-10  3.514668e-13  4.145976e-14  8.33330e-04   3.92927e-07  1.44455e-01
=============  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====

bias
~~~~

=============  ======  ===========  ========  =======  =======  =======  =========  =========  =====
corner         status  start_ratio  i_s1_ma   i_s2_ma  i_tp_ma  i_tn_ma  i_irep_ma  i_ifb_ma   notes
=============  ======  ===========  ========  =======  =======  =======  =========  =========  =====
tt_flatq       pass    1            1.03266   1.96291  1.46823  1.46823  0.48609    0.047212
ss_cold_flatq  pass    1            0.866506  1.6197   1.23172  1.23172  0.377126   0.0379703
ss_hot_flatq   pass    1            1.00098   1.93746  1.4233   1.4233   0.462479   0.04564
ff_hot_flatq   pass    1            1.20825   2.32767  1.71794  1.71794  0.601519   0.0566802
=============  ======  ===========  ========  =======  =======  =======  =========  =========  =====

stability
~~~~~~~~~

=============  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
corner         status  reference_ua  follower_offset_mv  reference_pm_deg  reference_unity_mhz  reference_dc_gain_db  follower_bias_pm_deg  follower_bias_unity_mhz  follower_bias_dc_gain_db  nbias_line_pm_deg  nbias_line_unity_mhz  nbias_line_dc_gain_db  nbias_low_line_pm_deg  nbias_low_line_unity_mhz  nbias_low_line_dc_gain_db  pbias_rep_line_pm_deg  pbias_rep_line_unity_mhz  pbias_rep_line_dc_gain_db  pbias_fb_line_pm_deg  pbias_fb_line_unity_mhz  pbias_fb_line_dc_gain_db  pair_replica_pm_deg  pair_replica_unity_mhz  pair_replica_dc_gain_db  phase_margin_deg  notes
=============  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
tt_flatq       pass    48.7892       17.5053             78.4153           24.6523              27.4932               68.5882               88.5854                  43.4931                   91.1397            52.0687               32.3466                88.2843                47.8132                   34.0969                    87.2905                109.974                   32.691                     70.4584               45.989                   39.9924                   144.785              26.5262                 9.97614                  68.5882
ss_cold_flatq  pass    41.0649       22.9613             83.5038           23.5915              30.1408               84.1705               73.2527                  26.7922                   90.9972            55.3689               33.795                 87.7292                47.6808                   36.0812                    86.9725                109.008                   31.6353                    69.5866               45.7667                  39.4843                   148.765              23.4881                 8.7172                   69.5866
ss_hot_flatq   pass    47.2479       9.7416              82.5121           19.9382              29.237                74.0804               47.2828                  34.4792                   91.7559            46.0316               30.8436                88.341                 40.7067                   31.5229                    87.3318                96.7635                   30.2143                    70.8874               38.1934                  36.619                    143.91               15.818                  7.69804                  70.8874
ff_hot_flatq   pass    56.9678       14.3833             74.4349           26.2524              23.8755               64.8022               79.9186                  56.2072                   91.2151            50.9073               31.0211                89.071                 46.9198                   31.4572                    88.0063                112.36                    31.6867                    71.7865               46.5981                  38.4386                   140.571              28.8003                 10.512                   64.8022
=============  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====

model
~~~~~

=============  ======  =========  ==============  ================  ===================  ============  =============  ============  ===============  ==========  ============  ============  ===========  ===========  ============  ===================  ===========  ==============  =======  ============  ==============  ===============  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ===========  ========  =============  ========  =========  ========  ==============  =============  ==============  ======================  =======  ========  ================  ==============  =====
corner         status  band_code  model_q_loaded  model_q_injected  model_passive_ratio  model_r_tank  model_g_start  model_a_free  model_stiffness  model_knee  model_i_tail  model_v_knee  model_c_in   model_g_in   model_t_wake  model_follower_gain  model_v_out  model_i_supply  f0_ghz   gain_at_rest  limiter_misfit  stiffness_at_a0  shunted0_amplitude_v  shunted0_i_in_ma  shunted1_amplitude_v  shunted1_i_in_ma  shunted2_amplitude_v  shunted2_i_in_ma  shunted3_amplitude_v  shunted3_i_in_ma  shunted4_amplitude_v  shunted4_i_in_ma  amplitude_v  i_osc_ma  i_osc_tank_ma  i_inj_ma  inj_ratio  held_pct  expression_pct  model_low_ghz  model_high_ghz  model_single_sided_pct  low_ghz  high_ghz  single_sided_pct  lock_error_pct  notes
=============  ======  =========  ==============  ================  ===================  ============  =============  ============  ===============  ==========  ============  ============  ===========  ===========  ============  ===================  ===========  ==============  =======  ============  ==============  ===============  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ===========  ========  =============  ========  =========  ========  ==============  =============  ==============  ======================  =======  ========  ================  ==============  =====
tt_flatq       pass    2          5.44207         4.55424           1.00042              421.724       0.00574582     0.91109       1.10119          2           0.00200023    0.16422       2.41034e-13  0.000749278  3.27869e-08   0.79853              0.722146     0.00761847      2.42949  2.42315       0.000678772     0.880522         0.91109               1.68104           0.797746              1.65121           0.699714              1.60609           0.591496              1.53533           0.514775              1.46472           0.91109      1.73317   2.16039        1.0219    0.473013   5.19311   5.89419         2.27949        2.57199         6.02908                 2.27949  2.60199   6.60659           8.74148
ss_cold_flatq  pass    1          6.18624         5.35667           1.00765              498.009       0.00607601     0.88617       0.955542         2           0.0016063     0.134785      2.43739e-13  0.000689536  4.91803e-08   0.761295             0.614744     0.00623877      2.4386   3.02591       0.000215351     0.861398         0.88617               1.46574           0.782683              1.43928           0.694355              1.40871           0.597343              1.36504           0.530462              1.32583           0.88617      1.49354   1.77943        1.05402   0.592336   5.52896   6.86239         2.2686         2.6211          7.20902                 2.2611   2.6211    7.37372           2.23352
ss_hot_flatq   pass    1          6.34123         5.51249           1.00808              510.489       0.00450866     0.97913       1.42903          2           0.00197922    0.174209      2.41345e-13  0.000659856  4.01639e-08   0.761342             0.692567     0.00736637      2.43277  2.30162       0.00164161      0.984032         0.97913               1.61532           0.879051              1.61101           0.784818              1.58371           0.675471              1.53118           0.597612              1.47888           0.97913      1.64491   1.91802        0.938532  0.489323   4.43831   5.08921         2.31277        2.56277         5.12765                 2.30527  2.57777   5.58055           8.11575
ff_hot_flatq   fail    3          4.56741         3.66275           0.990985             339.742       0.00558058     0.856183      1.40619          2           0.00242372    0.19265       2.39178e-13  0.000831139  2.37705e-08   0.822243             0.828558     0.00907848      2.43278  1.89596       0.000772937     0.840089         0.856183              1.82206           0.73194               1.76095           0.622844              1.67102           0.492282              1.50227           0.382892              1.28605           0.856183     1.91318   2.5201         0.984071  0.390489   5.33054   5.79024         2.28778        2.56028         5.62081                 2.29528  2.60528   6.32581           11.1449         [5]
=============  ======  =========  ==============  ================  ===================  ============  =============  ============  ===============  ==========  ============  ============  ===========  ===========  ============  ===================  ===========  ==============  =======  ============  ==============  ===============  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ====================  ================  ===========  ========  =============  ========  =========  ========  ==============  =============  ==============  ======================  =======  ========  ================  ==============  =====

Notes
~~~~~

1. locked at ff\_hot\_flatq: power, missed on the schematic: 18.0706 mW (at most 18) at ff\_hot\_flatq (the row is set at tt only)
2. lock at ss\_hot\_flatq: lock\_wide\_low, missed on the schematic: 2.30547 GHz (at most 2.3) at ss\_hot\_flatq (the row is set at tt only)
3. lock at ss\_hot\_flatq: lock\_wide\_high, missed on the schematic: 2.57506 GHz (at least 2.6) at ss\_hot\_flatq (the row is set at tt only)
4. idle at ss\_cold\_flatq: Warning: Dynamic gmin stepping failed
5. model at ff\_hot\_flatq: model\_agreement, missed on the schematic: 11.1449 % (at most 10) at ff\_hot\_flatq

.. flat_q results end
