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

.. crossings results begin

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

