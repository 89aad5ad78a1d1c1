Corner crossings
================

The four sign-off corners pair each process corner with one supply, one temperature and one passive corner (slow with low supply and high passives, fast with high supply, hot and low passives). A block can fail where the ranges cross the other way, for example a slow device at high supply and cold, where the tank swings furthest, or a fast device against high passives. Before the corners are taken as closed, each block's shortest bench runs once at each crossing below, with the drawn core extracted, the other blocks as schematics, and without mismatch.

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

The run below was made on 10adb41, the design with a 10 ohm resistor in series with M1's source bypass and 500 ns free runs, with the drawn core extracted and all nine benches at all nine crossings (81 runs, ``make crossings`` with ``--jobs 4``). Every run finished and every row was met at every crossing, the power included (17.5 mW at most, at ss_lowrc_cold_hv, against the 18 mW that the specification sets at typical only).

- I_inj/I_osc is 0.40 (ff_hot_lv) to 0.80 (ff_cold_hv). With 3 dB less drive every crossing locked at all three channels, and the swing fell by at most 0.93 dB (ff_hot_lv).
- The largest device voltage in lock is 1.716 V (ss_lowrc_cold_hv), with M1's gate to drain at 1.703 V there. Over the wake-up the largest is 1.930 V at ss_cold_hv, where M1's own is 1.714 V, so it is set by another device turning on at 1.98 V, as on the earlier design (a follower). M1's own largest over the wake-up is 1.770 V (ss_lowrc_cold_hv).
- The smallest locked swing is 340 mV (ff_hot_lv), and the chosen code's free-running output is at least 259 mV there. Every code started and held its amplitude within 1 dB over the last 200 ns of a 500 ns free run, so no code squegs at any crossing. The smallest phase margin is 61.5 degrees (ff_highrc_cold).

.. crossings results begin

Figures of ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0``, started 2026-12-22 00:23:33 UTC, last run finished 2026-12-22 00:40:19 UTC. Runs made on 10adb41.
Written by python/sasilo/crossings.py from build/crossings/results.csv, so it is not edited by hand.

locked
~~~~~~

================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
crossing          status  band_code  locked  swing_mv  imbalance_db  phase_error_deg  spur_dbc  power_mw  terminal_max_v  i_inj_ma  i_osc_ma  inj_ratio  m1_vgd_v  m1_vgd_119_v  m1_vgd_122_v  m1_vgd_125_v  notes
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
ss_cold_lv        pass    2          1       416.011   -0.402506     -3.10986         -62.5509  11.7487   1.59828         1.09612   1.45987   0.750832   1.598     1.598         1.472         1.251
ss_cold_hv        pass    2          1       446.427   -0.398434     -2.77665         -62.5812  15.0192   1.66443         1.10541   1.48761   0.743077   1.664     1.664         1.545         1.321
ff_hot_lv         pass    2          1       339.916   -0.594291     -3.5165          -63.2844  12.0645   1.34488         0.639844  1.58136   0.404617   1.038     1.033         1.038         0.9287
ff_cold_hv        pass    2          1       457.524   -0.384886     -1.54719         -61.9558  14.6894   1.64378         1.09636   1.36595   0.802636   1.613     1.613         1.5           1.32
ss_lowrc_cold     pass    3          1       459.812   -0.300487     -2.51644         -62.7358  13.6726   1.6302          1.20881   1.69003   0.715261   1.63      1.63          1.509         1.312
ss_lowrc_cold_hv  pass    3          1       492.545   -0.306967     -2.21209         -62.684   17.4794   1.71565         1.22578   1.72177   0.711929   1.703     1.703         1.585         1.384
ss_lowrc_hot      pass    3          1       430.935   -0.403489     -2.85948         -63.8333  15.7311   1.41722         0.922346  2.02665   0.455108   1.25      1.25          1.247         1.138
ff_highrc_cold    pass    1          1       437.153   -0.434602     -0.977429        -61.7544  13.1117   1.59051         0.991894  1.2361    0.802438   1.585     1.585         1.528         1.353
ff_highrc_hot     pass    1          1       364.965   -0.519044     -4.58855         -62.8294  13.6536   1.55574         0.655535  1.43191   0.457806   1.091     1.018         1.091         1.004
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====

freerun
~~~~~~~

================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
crossing          status  f_code0_ghz  f_code1_ghz  f_code2_ghz  f_code3_ghz  started  swing_mv  chosen_swing_mv  band_code  notes
================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====
ss_cold_lv        pass    2.68071      2.53207      2.42059      2.30547      1        373.506   394.14           2
ss_cold_hv        pass    2.69067      2.53997      2.42734      2.31074      1        398.597   419.456          2
ff_hot_lv         pass    2.70844      2.54451      2.42532      2.30679      1        217.815   259.226          2
ff_cold_hv        pass    2.71687      2.5588       2.44056      2.31877      1        377.107   400.917          2
ss_lowrc_cold     pass    2.77732      2.64109      2.53602      2.42721      1        421.158   421.158          3
ss_lowrc_cold_hv  pass    2.78807      2.64969      2.54342      2.43335      1        447.981   447.981          3
ss_lowrc_hot      pass    2.7921       2.65419      2.54646      2.43577      1        354.125   354.125          3
ff_highrc_cold    pass    2.62535      2.45528      2.33232      2.20675      1        330.053   384.482          1
ff_highrc_hot     pass    2.62031      2.4429       2.31941      2.19677      1        178.094   265.486          1
================  ======  ===========  ===========  ===========  ===========  =======  ========  ===============  =========  =====

wake
~~~~

================  ======  =========  =======  ==============  ==============  =================  =====
crossing          status  band_code  time_ns  gate_settle_ns  terminal_max_v  m1_terminal_max_v  notes
================  ======  =========  =======  ==============  ==============  =================  =====
ss_cold_lv        pass    2          46.9204  74.81           1.66813         1.66813
ss_cold_hv        pass    2          33.77    64.755          1.92981         1.71407
ff_hot_lv         pass    2          51.127   76.575          1.50765         1.22156
ff_cold_hv        pass    2          32.44    65.615          1.87197         1.69123
ss_lowrc_cold     pass    3          40.655   62.4            1.69565         1.69565
ss_lowrc_cold_hv  pass    3          32.225   53.24           1.91683         1.76965
ss_lowrc_hot      pass    3          48.7889  61.335          1.5598          1.44709
ff_highrc_cold    pass    1          37.835   78.24           1.89927         1.64845
ff_highrc_hot     pass    1          47.5235  84.785          1.82629         1.32859
================  ======  =========  =======  ==============  ==============  =================  =====

drive
~~~~~

================  ======  =========  ======  ========  ============  =============  =====
crossing          status  band_code  locked  swing_mv  swing_low_mv  swing_fall_db  notes
================  ======  =========  ======  ========  ============  =============  =====
ss_cold_lv        pass    2          1       457.192   437.614       0.380155
ss_cold_hv        pass    2          1       488.873   468.481       0.370079
ff_hot_lv         pass    2          1       381.953   343.351       0.925419
ff_cold_hv        pass    2          1       494.724   473.762       0.376058
ss_lowrc_cold     pass    3          1       499.698   476.154       0.419204
ss_lowrc_cold_hv  pass    3          1       534.327   509.554       0.412342
ss_lowrc_hot      pass    3          1       469.274   433.071       0.697343
ff_highrc_cold    pass    1          1       471.924   453.473       0.346409
ff_highrc_hot     pass    1          1       395.598   359.489       0.831359
================  ======  =========  ======  ========  ============  =============  =====

idle
~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
crossing          status  off_ua        choke_ua      active_ma     followerp     followern     replica       feedback      followers_ua  feeds_ua     rest_ua       notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
ss_cold_lv        pass    3.456812e-02  3.592298e-02  7.240613e+00  2.188478e-14  2.188477e-14  2.546273e-21  3.589769e-22  4.37696e-08   2.90525e-15  -1.35490e-03
ss_cold_hv        pass    2.298688e-02  2.422716e-02  7.574443e+00  3.458657e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91731e-08   3.06606e-15  -1.24035e-03
ff_hot_lv         pass    2.161976e-01  1.465004e-01  7.449859e+00  3.117030e-10  3.117033e-10  3.354160e-13  4.102168e-14  6.23406e-04   3.76438e-07  6.90735e-02
ff_cold_hv        pass    4.107813e-02  4.196323e-02  7.411839e+00  1.205274e-14  1.205274e-14  9.533628e-21  9.593459e-22  2.41055e-08   1.04930e-14  -8.85130e-04
ss_lowrc_cold     pass    2.995321e-02  3.128913e-02  8.516285e+00  2.188477e-14  2.188477e-14  2.546273e-21  3.589769e-22  4.37695e-08   2.90525e-15  -1.33596e-03
ss_lowrc_cold_hv  pass    2.237690e-02  2.359779e-02  8.893615e+00  3.458657e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91731e-08   3.06606e-15  -1.22096e-03
ss_lowrc_hot      pass    1.519118e-01  1.521040e-01  9.720981e+00  4.948717e-10  4.948720e-10  1.400444e-13  2.165952e-14  9.89744e-04   1.61704e-07  -1.18207e-03
ff_highrc_cold    pass    8.352262e-02  8.442980e-02  6.489944e+00  1.205276e-14  1.205276e-14  9.533628e-21  9.593459e-22  2.41055e-08   1.04930e-14  -9.07212e-04
ff_highrc_hot     pass    3.066642e-01  1.616855e-01  6.843195e+00  4.166661e-10  4.166667e-10  3.514668e-13  4.145976e-14  8.33333e-04   3.92927e-07  1.44145e-01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====

bias
~~~~

================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
crossing          status  start_ratio  i_s1_ma   i_s2_ma  i_tp_ma  i_tn_ma  i_irep_ma  i_ifb_ma   notes
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
ss_cold_lv        pass    1            0.997362  1.86763  1.41788  1.41788  0.432903   0.0436434
ss_cold_hv        pass    1            1.00287   1.87363  1.42571  1.42571  0.476723   0.045862
ff_hot_lv         pass    1            1.00737   1.9418   1.43224  1.43224  0.466718   0.0459077
ff_cold_hv        pass    1            0.969201  1.81322  1.37751  1.37751  0.464181   0.0444571
ss_lowrc_cold     pass    1            1.18475   2.22369  1.68446  1.68446  0.511982   0.0517305
ss_lowrc_cold_hv  pass    1            1.192     2.23134  1.69478  1.69478  0.565198   0.0544094
ss_lowrc_hot      pass    1            1.35296   2.62789  1.92386  1.92386  0.618973   0.0611893
ff_highrc_cold    pass    1            0.846774  1.58238  1.20336  1.20336  0.406472   0.0388997
ff_highrc_hot     pass    1            0.882145  1.69391  1.25412  1.25412  0.442213   0.041676
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====

stability
~~~~~~~~~

================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
crossing          status  reference_ua  follower_offset_mv  reference_pm_deg  reference_unity_mhz  reference_dc_gain_db  follower_bias_pm_deg  follower_bias_unity_mhz  follower_bias_dc_gain_db  nbias_line_pm_deg  nbias_line_unity_mhz  nbias_line_dc_gain_db  nbias_low_line_pm_deg  nbias_low_line_unity_mhz  nbias_low_line_dc_gain_db  pbias_rep_line_pm_deg  pbias_rep_line_unity_mhz  pbias_rep_line_dc_gain_db  pbias_fb_line_pm_deg  pbias_fb_line_unity_mhz  pbias_fb_line_dc_gain_db  pair_replica_pm_deg  pair_replica_unity_mhz  pair_replica_dc_gain_db  phase_margin_deg  notes
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
ss_cold_lv        pass    47.3514       21.5726             82.1604           28.7094              29.7468               83.7315               67.7809                  26.3778                   91.0641            59.5078               33.3662                87.7054                53.4136                   36.0274                    87.4401                117.493                   30.7611                    70.0457               51.0527                  39.1451                   146.717              27.1191                 8.76965                  70.0457
ss_cold_hv        pass    47.5659       23.4307             81.8959           29.662               30.1167               64.1716               178.78                   47.6064                   90.5054            59.2737               34.1979                87.6469                53.7233                   36.3107                    86.7222                120.691                   34.8202                    68.7565               52.5157                  42.6703                   148.011              29.6742                 9.0637                   64.1716
ff_hot_lv         pass    47.4205       12.7475             75.4458           20.4504              24.0916               69.0174               49.9132                  40.1624                   91.8769            47.4342               30.8786                89.1264                40.8122                   31.4436                    87.918                 100.587                   30.622                     72.4116               40.2709                  37.278                    142.227              22.9728                 10.1183                  69.0174
ff_cold_hv        pass    45.7436       25.6511             83.8424           29.8236              28.3478               62.8256               197.798                  51.559                    90.529             59.9505               33.9794                88.1357                51.8891                   35.5993                    86.9436                120.523                   34.5822                    69.9357               51.5402                  42.3962                   156.075              55.8755                 12.745                   62.8256
ss_lowrc_cold     pass    56.3779       19.9779             80.6752           35.6387              29.2281               81.65                 62.1577                  25.9108                   91.1567            64.5044               32.7919                87.7173                61.1872                   35.9317                    88.0912                128.29                    29.4741                    70.6625               58.1724                  38.6248                   144.324              32.0723                 8.88279                  70.6625
ss_lowrc_cold_hv  pass    56.6557       22.2418             80.2537           37.0623              29.6686               65.1007               168.211                  46.2496                   90.4093            64.1467               33.7219                87.6583                61.4985                   36.2505                    87.1738                131.951                   34.2886                    69.2189               59.8092                  42.5354                   145.468              35.1458                 9.28406                  65.1007
ss_lowrc_hot      pass    64.2432       8.42321             80.0563           29.6805              28.3084               67.9495               41.7825                  32.7715                   92.0964            51.9074               29.5488                88.5017                51.4255                   31.2164                    88.5704                112.749                   28.5021                    72.615                47.8408                  36.0124                   140.462              21.6788                 7.52332                  67.9495
ff_highrc_cold    pass    39.8912       26.5547             84.7837           24.2717              28.5884               61.5487               207.367                  52.3503                   90.5855            56.0918               34.2872                88.116                 46.5871                   35.6062                    86.5597                111.933                   34.886                     69.5976               46.3763                  42.405                    161.021              61.3406                 12.7342                  61.5487
ff_highrc_hot     pass    41.3773       15.8014             75.8543           17.1434              24.7001               67.4809               87.0865                  57.7439                   91.2447            44.4669               32.0539                89.0398                36.6884                   31.7744                    87.2125                94.8                      32.4987                    70.9651               36.779                   38.637                    145.62               21.7189                 10.4978                  67.4809
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====

enable
~~~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
crossing          status  enb_fall      enb_rise      enable_rise   enable_fall   wake_delay    sleep_delay   active_ma     off_ua        current_down  enable_off   enb_fall_ns  enb_rise_ns  enable_rise_ns  enable_fall_ns  wake_delay_ns  sleep_delay_ns  power_down_ns  notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
ss_cold_lv        pass    2.326743e-10  5.556993e-10  1.746212e-10  1.594064e-10  1.660694e-10  3.462610e-10  7.253184e+00  5.051305e-02  4.56359e-07   4.20050e-07  2.32674e-01  5.55699e-01  1.74621e-01     1.59406e-01     1.66069e-01    3.46261e-01     3.63085e+01
ss_cold_hv        pass    1.960777e-10  3.455816e-10  1.238996e-10  1.197220e-10  1.324632e-10  2.147018e-10  7.586285e+00  3.873991e-02  4.56203e-07   4.20051e-07  1.96078e-01  3.45582e-01  1.23900e-01     1.19722e-01     1.32463e-01    2.14702e-01     3.61529e+01
ff_hot_lv         pass    2.390789e-10  4.265932e-10  1.543619e-10  1.538334e-10  1.507733e-10  2.491225e-10  7.449394e+00  3.346468e-01  4.59565e-07   4.20051e-07  2.39079e-01  4.26593e-01  1.54362e-01     1.53833e-01     1.50773e-01    2.49123e-01     3.95144e+01
ff_cold_hv        pass    1.602269e-10  3.018096e-10  1.026182e-10  1.007469e-10  1.076654e-10  1.847135e-10  7.419691e+00  5.887882e-02  4.55501e-07   4.20051e-07  1.60227e-01  3.01810e-01  1.02618e-01     1.00747e-01     1.07665e-01    1.84714e-01     3.54501e+01
ss_lowrc_cold     pass    2.327013e-10  5.559721e-10  1.744558e-10  1.591098e-10  1.660629e-10  3.476949e-10  8.501858e+00  4.809128e-02  4.49884e-07   4.20050e-07  2.32701e-01  5.55972e-01  1.74456e-01     1.59110e-01     1.66063e-01    3.47695e-01     2.98334e+01
ss_lowrc_cold_hv  pass    1.959206e-10  3.463124e-10  1.237747e-10  1.197181e-10  1.324574e-10  2.153750e-10  8.873939e+00  3.879637e-02  4.49609e-07   4.20051e-07  1.95921e-01  3.46312e-01  1.23775e-01     1.19718e-01     1.32457e-01    2.15375e-01     2.95580e+01
ss_lowrc_hot      pass    3.159763e-10  5.074293e-10  1.929434e-10  1.917918e-10  1.971773e-10  3.062002e-10  9.697124e+00  2.758847e-01  4.54680e-07   4.20051e-07  3.15976e-01  5.07429e-01  1.92943e-01     1.91792e-01     1.97177e-01    3.06200e-01     3.46293e+01
ff_highrc_cold    pass    1.602913e-10  3.015095e-10  1.026741e-10  1.007582e-10  1.076756e-10  1.844387e-10  6.506460e+00  1.044191e-01  4.62824e-07   4.20051e-07  1.60291e-01  3.01510e-01  1.02674e-01     1.00758e-01     1.07676e-01    1.84439e-01     4.27733e+01
ff_highrc_hot     pass    2.078173e-10  3.202893e-10  1.289394e-10  1.269396e-10  1.278513e-10  1.826139e-10  6.846827e+00  4.391938e-01  4.67041e-07   4.20051e-07  2.07817e-01  3.20289e-01  1.28939e-01     1.26940e-01     1.27851e-01    1.82614e-01     4.69904e+01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====

replica
~~~~~~~

================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
crossing          status  i_ref_ua  i_fb_ua  fb_ratio  v_xfb     vdsat_xfb  xfb_margin_mv  v_xm14    xm14_margin_mv  i_top_ua  i_shift_ua  i_sink_ua  i_replica_ua  v_ifb    v_rep     vfb_offset_mv  v_outp    output_offset_mv  i_follower_ma  i_tail_ma  tail_margin_mv  notes
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
ss_cold_lv        pass    47.7335   44.4668  0.931564  0.263947  0.0723221  191.625        0.643519  571.18          13.0832   -5.538      9.43352    52.012        1.35605  0.555175  21.5666        0.567373  12.1982           1.67303        1.38934    418.384
ss_cold_hv        pass    47.8572   47.4784  0.992086  0.488371  0.073627   414.744        0.619684  546.051         24.5248   -8.42401    14.0881    63.5792       1.49163  0.678643  23.4268        0.708965  30.3223           1.77445        1.41999    559.386
ff_hot_lv         pass    48.0473   47.2594  0.983601  0.307543  0.0977092  209.834        0.34364   245.929         14.227    -5.718      7.02966    55.7683       1.31246  0.646266  12.7452        0.654447  8.18136           1.74534        1.41811    439.859
ff_cold_hv        pass    46.1675   46.165   0.999946  0.538119  0.0721353  465.984        0.598521  526.382         26.6252   -8.08475    14.4919    64.7054       1.44188  0.705985  25.6474        0.745764  39.779            1.74997        1.37711    603.638
ss_lowrc_cold     pass    56.8516   52.6846  0.926704  0.251542  0.0769123  174.63         0.646095  569.164         14.4886   -5.9099     9.6595     61.2633       1.36846  0.557756  19.9719        0.568209  10.4532           1.93531        1.6512     408.385         [1]
ss_lowrc_cold_hv  pass    57.0143   56.3358  0.988098  0.473188  0.0783722  394.816        0.621537  543.157         27.6718   -8.95199    14.5348    75.0556       1.50681  0.683324  22.2379        0.712988  29.664            2.0453         1.68882    552.509
ss_lowrc_hot      pass    64.9317   62.544   0.963228  0.21497   0.108771   106.199        0.322164  213.388         11.6971   -6.4556     7.39493    67.7855       1.40503  0.655433  8.42079        0.644618  -10.815           2.22521        1.9029     392.468
ff_highrc_cold    pass    40.26     40.3927  1.0033    0.548171  0.0688406  479.33         0.594424  525.581         23.9274   -7.7233     14.1786    56.5968       1.43183  0.702785  26.551         0.742448  39.6629           1.57376        1.20257    607.852         [2]
ff_highrc_hot     pass    41.8155   43.4979  1.04023   0.540982  0.0946846  446.297        0.318625  223.951         22.223    -7.37502    9.23823    58.3459       1.43902  0.769517  15.7995        0.8012    31.6834           1.6611         1.26051    597.623
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====

Notes
~~~~~

1. replica at ss\_lowrc\_cold: Warning: Dynamic gmin stepping failed
2. replica at ff\_highrc\_cold: Warning: Dynamic gmin stepping failed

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
