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
wake       sasilo_inbias and the wake-up     wake time, gate_settle of the pair's gate bias
idle       whole macro in power-down         off current and its branches
bias       sasilo_bias                       start-up of the reference after a slow supply ramp
stability  sasilo_bias and sasilo_buf        phase margin of every bias loop
enable     sasilo_bias                       enable edges into their real load, power-down time
replica    sasilo_bias and sasilo_buf        headroom of the follower bias source and its mirror
=========  ================================  =====================================================

The locked bench's terminal_max_v is the largest magnitude of gate-source, gate-drain and drain-source voltage over M1, the cascode, the pair and the followers, and of the bank switches' drain junctions. The crossings script also reads M1's gate-drain voltage on its own from the waveforms that the locked bench leaves in its run folder (m1_vgd_v, the largest magnitude of v(xdut.v1) - v(xdut.v2) over the saved last 110 ns of each channel run, with m1_vgd_119_v, m1_vgd_122_v and m1_vgd_125_v for each channel), because the first run of the crossings predates terminal_max_v. The start of each run and the trim runs are not saved, so a larger peak during start-up is not seen.

Running
-------

``make crossings`` runs ``python3 -m sasilo.crossings crossings/sasilo.toml --jobs 3``. It starts every bench at every crossing with ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0 -j 1``, three runs at a time, the locked bench first. Each run gets its own folder with ``--out build/signoff/crossings/BENCH.CROSSING``. Without it, every run of one bench on one configuration would use build/signoff/crossings.sim.BENCH. A second run at once is refused there, and a later run empties the folder first, which would remove the earlier crossing's waveforms.

Each run's output goes to build/crossings/BENCH.CROSSING.log, with its command, times, exit status and commit beside it in BENCH.CROSSING.run. The script writes build/crossings/locked_baseline.txt as soon as the locked runs are in, then build/crossings/results.csv (one line per figure, missed row or error) and build/crossings/results.rst, and copies the latter into the section below. It exits non-zero if any run failed, missed a row or could not run. A missed row that the specification sets at fewer corners (power, at tt) is listed but does not count as a failure.

Results
-------

Status pass means every row of the bench was met at that crossing, fail means a row was missed, and error means a run crashed or printed no figure. The notes list every missed row and error with its text, and the operating points that needed source stepping after gmin stepping failed.

The run below was made on the mended design with the drawn core extracted, with all eight benches at all nine crossings (72 runs). Every run finished and every row was met, with two things to note:

- Power at ss_lowrc_cold_hv was 19.96 mW, over the 18 mW that the specification sets at typical only, so the script marks that run as failed. At tt the sign-off run gives 13.5 mW.
- At the three slow crossings with low passives, code 11 is the nearest and still free-runs at 2.50 to 2.52 GHz, 2.3 to 3.2 % above 2.44 GHz, because the band plan sits about 1.4 % high at tt. The macro locked at all three channels there all the same, with the lock range that the sign-off corners show (7 to 10 % single-sided).

The free-running swing with no drive is small at the fast hot crossings (64 mV at ff_highrc_hot), where M1's 0.35 mA tail leaves little loop gain, but every code started and held a steady amplitude. The worst device voltage is 1.83 V (M1's gate to drain at ss_lowrc_cold_hv), the smallest locked swing is 318 mV (ff_highrc_hot) and the smallest phase margin is 61.2 degrees (the follower bias buffer at ff_highrc_cold).

.. crossings results begin

Figures of ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0``, started 2026-12-21 00:26:08 UTC, last run finished 2026-12-21 01:32:33 UTC. Runs made on bc243b1, fef913b.
Written by python/sasilo/crossings.py from build/crossings/results.csv, so it is not edited by hand.

locked
~~~~~~

================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
crossing          status  band_code  locked  swing_mv  imbalance_db  phase_error_deg  spur_dbc  power_mw  terminal_max_v  i_inj_ma  i_osc_ma  inj_ratio  m1_vgd_v  m1_vgd_119_v  m1_vgd_122_v  m1_vgd_125_v  notes
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====
ss_cold_lv        pass    2          1       507.418   -0.261007     2.16586          -62.4121  13.4943   1.63109         1.29539   0.964449  1.34314    1.631     1.566         1.631         1.489
ss_cold_hv        pass    3          1       457.394   -0.45043      1.60934          -63.2459  17.0469   1.70556         1.35191   0.724233  1.86668    1.546     1.546         1.393         1.188
ff_hot_lv         pass    2          1       331.249   -0.17715      -2.38153         -61.5964  10.1561   1.32635         0.646956  0.51719   1.25091    1.04      0.87          1.04          0.9691
ff_cold_hv        pass    2          1       502.616   -0.269206     2.50251          -61.3395  15.1428   1.67752         1.27565   0.998953  1.27699    1.55      1.487         1.55          1.429
ss_lowrc_cold     pass    3          1       552.457   -0.216743     1.71499          -62.2346  15.6156   1.74074         1.366     1.10361   1.23776    1.741     1.471         1.741         1.631
ss_lowrc_cold_hv  fail    3          1       554.87    -0.21703      -2.17447         -61.683   19.9605   1.82913         1.43162   1.17876   1.21451    1.829     1.387         1.829         1.722         [1]
ss_lowrc_hot      pass    3          1       387.424   -0.135683     -2.84485         -61.4484  13.6119   1.44594         0.927852  0.646148  1.43597    1.365     0.9796        1.365         1.322
ff_highrc_cold    pass    1          1       468.642   -0.301861     3.12054          -61.4117  13.4605   1.63371         1.18419   0.914624  1.29473    1.491     1.322         1.491         1.386
ff_highrc_hot     pass    1          1       317.7     -0.202476     -2.59521         -61.2901  11.5007   1.53689         0.665939  0.467857  1.42338    1.052     0.822         1.052         1.004
================  ======  =========  ======  ========  ============  ===============  ========  ========  ==============  ========  ========  =========  ========  ============  ============  ============  =====

freerun
~~~~~~~

================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====
crossing          status  f_code0_ghz  f_code1_ghz  f_code2_ghz  f_code3_ghz  started  swing_mv  band_code  notes
================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====
ss_cold_lv        pass    2.6976       2.58535      2.48299      2.39009      1        231.086   2
ss_cold_hv        pass    2.70817      2.59314      2.48928      2.39532      1        243.574   3
ff_hot_lv         pass    2.68108      2.56099      2.45744      2.36514      1        114.142   2
ff_cold_hv        pass    2.7232       2.59733      2.48854      2.39174      1        189.13    3
ss_lowrc_cold     pass    2.79546      2.69436      2.59851      2.51117      1        305.462   3
ss_lowrc_cold_hv  pass    2.80759      2.7037       2.60593      2.51741      1        321.519   3
ss_lowrc_hot      pass    2.77342      2.67489      2.58114      2.49623      1        253.31    3
ff_highrc_cold    pass    2.62582      2.49114      2.37929      2.27894      1        145.742   1
ff_highrc_hot     pass    2.59338      2.46395      2.35655      2.25992      1        64.038    1
================  ======  ===========  ===========  ===========  ===========  =======  ========  =========  =====

wake
~~~~

================  ======  =========  =======  ==============  =====
crossing          status  band_code  time_ns  gate_settle_ns  notes
================  ======  =========  =======  ==============  =====
ss_cold_lv        pass    2          55.3831  68.645
ss_cold_hv        pass    3          31.0826  60.08
ff_hot_lv         pass    2          51.9328  77.68
ff_cold_hv        pass    2          48.606   63.985
ss_lowrc_cold     pass    3          43.826   23.6
ss_lowrc_cold_hv  pass    3          47.5581  48.785
ss_lowrc_hot      pass    3          48.5171  60.53
ff_highrc_cold    pass    1          60.781   77.205
ff_highrc_hot     pass    1          52.2891  93.28
================  ======  =========  =======  ==============  =====

idle
~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
crossing          status  off_ua        choke_ua      active_ma     followerp     followern     replica       feedback      followers_ua  feeds_ua     rest_ua       notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====
ss_cold_lv        pass    2.344744e-02  2.480548e-02  8.325237e+00  2.188478e-14  2.188478e-14  2.546273e-21  3.589769e-22  4.37696e-08   2.90525e-15  -1.35808e-03
ss_cold_hv        pass    2.070120e-02  2.194418e-02  8.675985e+00  3.458658e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91732e-08   3.06606e-15  -1.24305e-03
ff_hot_lv         pass    2.020122e-01  1.323130e-01  6.271226e+00  3.117027e-10  3.117029e-10  3.354160e-13  4.102168e-14  6.23406e-04   3.76438e-07  6.90754e-02
ff_cold_hv        pass    3.598851e-02  3.687444e-02  7.642769e+00  1.205275e-14  1.205274e-14  9.533628e-21  9.593459e-22  2.41055e-08   1.04930e-14  -8.85961e-04
ss_lowrc_cold     pass    2.308000e-02  2.441773e-02  9.659803e+00  2.188478e-14  2.188477e-14  2.546273e-21  3.589769e-22  4.37695e-08   2.90525e-15  -1.33777e-03  [2]
ss_lowrc_cold_hv  pass    2.071023e-02  2.193352e-02  1.005852e+01  3.458657e-14  3.458657e-14  2.702324e-21  3.637393e-22  6.91731e-08   3.06606e-15  -1.22336e-03
ss_lowrc_hot      pass    1.344468e-01  1.346366e-01  8.361779e+00  4.948714e-10  4.948715e-10  1.400444e-13  2.165952e-14  9.89743e-04   1.61704e-07  -1.17973e-03
ff_highrc_cold    pass    4.706542e-02  4.797202e-02  6.722852e+00  1.205275e-14  1.205275e-14  9.533628e-21  9.593459e-22  2.41055e-08   1.04930e-14  -9.06622e-04
ff_highrc_hot     pass    3.010146e-01  1.560340e-01  5.763245e+00  4.166658e-10  4.166662e-10  3.514668e-13  4.145976e-14  8.33332e-04   3.92927e-07  1.44147e-01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ============  =====

bias
~~~~

================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
crossing          status  start_ratio  i_s1_ma   i_s2_ma  i_tp_ma  i_tn_ma  i_irep_ma  i_ifb_ma   notes
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====
ss_cold_lv        pass    1            0.426367  2.44388  1.8187   1.8187   0.557094   0.0561493
ss_cold_hv        pass    1            0.427628  2.44354  1.82408  1.82408  0.614341   0.0589175
ff_hot_lv         pass    1            0.309276  1.77539  1.3191   1.3191   0.42881    0.0422232
ff_cold_hv        pass    1            0.370418  2.10134  1.5796   1.5796   0.534479   0.051086
ss_lowrc_cold     pass    1            0.503634  2.893    2.14847  2.14847  0.653299   0.0661128
ss_lowrc_cold_hv  pass    1            0.505372  2.8926   2.15589  2.15589  0.723708   0.0694637
ss_lowrc_hot      pass    1            0.427653  2.47795  1.82432  1.82432  0.58636    0.0579723
ff_highrc_cold    pass    1            0.323389  1.83238  1.37889  1.37889  0.467761   0.0446719
ff_highrc_hot     pass    1            0.269733  1.54231  1.15036  1.15036  0.404448   0.038163
================  ======  ===========  ========  =======  =======  =======  =========  =========  =====

stability
~~~~~~~~~

================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
crossing          status  reference_ua  follower_offset_mv  reference_pm_deg  reference_unity_mhz  reference_dc_gain_db  follower_bias_pm_deg  follower_bias_unity_mhz  follower_bias_dc_gain_db  nbias_line_pm_deg  nbias_line_unity_mhz  nbias_line_dc_gain_db  nbias_low_line_pm_deg  nbias_low_line_unity_mhz  nbias_low_line_dc_gain_db  pbias_rep_line_pm_deg  pbias_rep_line_unity_mhz  pbias_rep_line_dc_gain_db  pbias_fb_line_pm_deg  pbias_fb_line_unity_mhz  pbias_fb_line_dc_gain_db  pair_replica_pm_deg  pair_replica_unity_mhz  pair_replica_dc_gain_db  phase_margin_deg  notes
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====
ss_cold_lv        pass    60.8838       13.0142             113.85            74.4673              46.033                87.7332               71.676                   23.915                    91.3534            80.4134               32.1944                87.375                 61.7065                   34.5161                    87.6393                129.922                   28.4515                    69.6478               57.6379                  37.9349                   150.249              33.0578                 8.95694                  69.6478
ss_cold_hv        pass    60.9093       17.9738             114.255           79.6222              46.5929               65.2259               201.715                  40.7723                   91.0964            79.8154               33.1523                87.3201                61.8754                   34.8289                    86.5717                133.316                   33.5153                    66.8109               59.9642                  41.7803                   152.011              37.6175                 9.42018                  65.2259
ff_hot_lv         pass    44.0422       14.2256             75.4684           32.9829              37.845                67.607                47.2381                  42.6171                   92.0082            56.2688               31.3163                89.0692                39.1995                   32.3189                    87.859                 97.2016                   31.1907                    72.757                38.6199                  37.8581                   141.238              22.007                  10.1914                  67.607
ff_cold_hv        pass    52.7373       22.4622             111.354           68.1207              43.7955               62.6825               214.333                  48.2353                   91.091             77.3077               33.4605                87.9906                56.2995                   34.8442                    86.8682                127.635                   33.9643                    68.8803               55.7202                  42.0205                   159.588              70.6595                 12.6336                  62.6825
ss_lowrc_cold     pass    72.1445       11.7411             108.012           84.549               45.4087               85.853                65.0129                  23.5238                   91.5059            86.7073               31.5571                87.4513                70.0386                   34.3398                    88.566                 140.744                   26.7565                    71.0318               64.6728                  37.2529                   147.351              38.1858                 9.1151                   71.0318
ss_lowrc_cold_hv  pass    72.1777       16.9714             108.325           90.7596              46.0758               66.9493               188.545                  39.4375                   91.1719            85.8197               32.6325                87.3903                70.2025                   34.6877                    87.1062                144.864                   32.9014                    67.4431               67.7897                  41.5557                   148.939              43.4344                 9.73956                  66.9493
ss_lowrc_hot      pass    61.2517       9.4367              81.8134           46.5093              42.3156               66.5787               41.1089                  34.0697                   92.1922            62.4564               29.9021                88.4037                50.4832                   31.9868                    88.4197                110.843                   29.0441                    72.3587               47.27                    36.6115                   139.992              21.2416                 7.58168                  66.5787
ff_highrc_cold    pass    45.9463       23.3343             115.813           58.9321              44.189                61.1776               224.291                  49.23                     91.0279            72.4381               33.7978                87.9842                50.5188                   34.8898                    86.4555                118.717                   34.3102                    68.5065               50.2036                  42.0707                   165.191              96.2952                 12.747                   61.1776
ff_highrc_hot     pass    38.2109       17.1382             76.5237           27.3349              38.3676               67.6664               80.9157                  58.8525                   91.6263            52.3854               32.4688                88.9971                35.1223                   32.6746                    87.2015                91.3978                   33.0178                    71.3898               35.3137                  39.3432                   144.433              20.5667                 10.5422                  67.6664
================  ======  ============  ==================  ================  ===================  ====================  ====================  =======================  ========================  =================  ====================  =====================  =====================  ========================  =========================  =====================  ========================  =========================  ====================  =======================  ========================  ===================  ======================  =======================  ================  =====

enable
~~~~~~

================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
crossing          status  enb_fall      enb_rise      enable_rise   enable_fall   wake_delay    sleep_delay   active_ma     off_ua        current_down  enable_off   enb_fall_ns  enb_rise_ns  enable_rise_ns  enable_fall_ns  wake_delay_ns  sleep_delay_ns  power_down_ns  notes
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====
ss_cold_lv        pass    2.327103e-10  5.692225e-10  1.746155e-10  1.596623e-10  1.659132e-10  3.566628e-10  8.327468e+00  4.042845e-02  4.57141e-07   4.20050e-07  2.32710e-01  5.69223e-01  1.74616e-01     1.59662e-01     1.65913e-01    3.56663e-01     3.70908e+01
ss_cold_hv        pass    1.961070e-10  3.550425e-10  1.239270e-10  1.203235e-10  1.323552e-10  2.196381e-10  8.679706e+00  3.653108e-02  4.56453e-07   4.20051e-07  1.96107e-01  3.55042e-01  1.23927e-01     1.20323e-01     1.32355e-01    2.19638e-01     3.64023e+01
ff_hot_lv         pass    2.390717e-10  4.264837e-10  1.543872e-10  1.535343e-10  1.506259e-10  2.466080e-10  6.269398e+00  2.946690e-01  4.58052e-07   4.20051e-07  2.39072e-01  4.26484e-01  1.54387e-01     1.53534e-01     1.50626e-01    2.46608e-01     3.80012e+01
ff_cold_hv        pass    1.602555e-10  3.070499e-10  1.026527e-10  1.011717e-10  1.075827e-10  1.866131e-10  7.646452e+00  5.307977e-02  4.55632e-07   4.20051e-07  1.60256e-01  3.07050e-01  1.02653e-01     1.01172e-01     1.07583e-01    1.86613e-01     3.55815e+01
ss_lowrc_cold     pass    2.246119e-10  5.687191e-10  1.610184e-10  1.592401e-10  1.591382e-10  3.584771e-10  9.539222e+00  4.313405e-02  4.50639e-07   4.20050e-07  2.24612e-01  5.68719e-01  1.61018e-01     1.59240e-01     1.59138e-01    3.58477e-01     3.05889e+01
ss_lowrc_cold_hv  pass    1.959488e-10  3.553267e-10  1.238017e-10  1.202406e-10  1.323489e-10  2.207104e-10  9.965286e+00  3.771690e-02  4.49887e-07   4.20051e-07  1.95949e-01  3.55327e-01  1.23802e-01     1.20241e-01     1.32349e-01    2.20710e-01     2.98369e+01
ss_lowrc_hot      pass    3.159954e-10  5.065162e-10  1.929837e-10  1.915861e-10  1.969836e-10  3.042079e-10  8.354113e+00  2.512487e-01  4.53793e-07   4.20051e-07  3.15995e-01  5.06516e-01  1.92984e-01     1.91586e-01     1.96984e-01    3.04208e-01     3.37424e+01
ff_highrc_cold    pass    1.603212e-10  3.065503e-10  1.027090e-10  1.012012e-10  1.075924e-10  1.860112e-10  6.729918e+00  6.378464e-02  4.62945e-07   4.20051e-07  1.60321e-01  3.06550e-01  1.02709e-01     1.01201e-01     1.07592e-01    1.86011e-01     4.28941e+01
ff_highrc_hot     pass    2.077626e-10  3.207945e-10  1.289532e-10  1.266405e-10  1.277368e-10  1.811749e-10  5.768066e+00  4.202759e-01  4.66169e-07   4.20051e-07  2.07763e-01  3.20794e-01  1.28953e-01     1.26640e-01     1.27737e-01    1.81175e-01     4.61184e+01
================  ======  ============  ============  ============  ============  ============  ============  ============  ============  ============  ===========  ===========  ===========  ==============  ==============  =============  ==============  =============  =====

replica
~~~~~~~

================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
crossing          status  i_ref_ua  i_fb_ua  fb_ratio  v_xfb     vdsat_xfb  xfb_margin_mv  v_xm14    xm14_margin_mv  i_top_ua  i_shift_ua  i_sink_ua  i_replica_ua  v_ifb    v_rep     vfb_offset_mv  v_outp    output_offset_mv  i_follower_ma  i_tail_ma  tail_margin_mv  notes
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====
ss_cold_lv        pass    60.8904   56.7262  0.931612  0.190045  0.0792808  110.764        0.508823  429.526         9.42171   -7.84978    10.7438    58.2982       1.42996  0.622273  13.0106        0.615121  -7.15157          2.10064        1.79308    450.142         [3]
ss_cold_hv        pass    60.9054   60.8107  0.998446  0.41091   0.0807359  330.175        0.478975  398.236         20.6363   -11.1969    16.3902    70.2501       1.56909  0.749848  17.9714        0.763655  13.8072           2.20849        1.82667    598.217
ff_hot_lv         pass    44.0472   43.5217  0.988069  0.334121  0.0950736  239.048        0.384429  289.352         15.4561   -5.26742    6.63971    53.7103       1.28588  0.622417  14.2236        0.636547  14.1298           1.62162        1.30334    429.151
ff_cold_hv        pass    52.7431   52.9716  1.00433   0.498532  0.0758324  422.7          0.525702  449.868         24.6671   -9.54845    15.7468    68.0903       1.48147  0.742916  22.4597        0.774443  31.5276           1.97088        1.58368    624.188
ss_lowrc_cold     pass    72.1524   66.6665  0.923967  0.177458  0.0843427  93.1149        0.513898  429.539         10.2238   -8.26475    10.9575    68.6255       1.44254  0.624783  11.7375        0.615824  -8.95873          2.42662        2.11871    439.246
ss_lowrc_cold_hv  pass    72.1758   71.717   0.993644  0.394464  0.0859784  308.485        0.483051  397.068         23.0702   -11.8094    16.882     82.9778       1.58554  0.75545   16.969         0.768416  12.9666           2.54407        2.15987    591.33
ss_lowrc_hot      pass    61.2586   59.3919  0.969528  0.234221  0.106706   127.515        0.352153  245.442         12.7441   -6.13017    7.13895    66.0058       1.38578  0.638225  9.43457        0.631296  -6.92879          2.11732        1.80167    384.724
ff_highrc_cold    pass    45.9513   46.3178  1.00797   0.510046  0.0722562  437.789        0.522283  450.026         22.2637   -9.11642    15.3786    59.465        1.46995  0.738401  23.3318        0.770002  31.6018           1.76688        1.3819     627.766         [4]
ff_highrc_hot     pass    38.2152   39.8517  1.04282   0.569184  0.0920678  477.116        0.36278   270.721         23.3813   -6.83646    8.7471     56.3965       1.41082  0.743807  17.1364        0.781195  37.3888           1.54463        1.15404    584.723
================  ======  ========  =======  ========  ========  =========  =============  ========  ==============  ========  ==========  =========  ============  =======  ========  =============  ========  ================  =============  =========  ==============  =====

Notes
~~~~~

1. locked at ss\_lowrc\_cold\_hv: power, missed on the schematic: 19.9605 mW (at most 18) at ss\_lowrc\_cold\_hv (the row is set at tt only)
2. idle at ss\_lowrc\_cold: Warning: Dynamic gmin stepping failed
3. replica at ss\_cold\_lv: Warning: Dynamic gmin stepping failed
4. replica at ff\_highrc\_cold: Warning: Dynamic gmin stepping failed

.. crossings results end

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

