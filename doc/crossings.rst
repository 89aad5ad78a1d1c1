Corner crossings
================

The four sign-off corners pair each process corner with one supply, one temperature and one passive corner (slow with low supply and high passives, fast with high supply, hot and low passives). A block can fail where the ranges cross the other way, for example a slow device at high supply and cold, where the tank swings furthest, or a fast device against high passives. Before the corners are taken as closed, each block's shortest bench runs once at each crossing below, on the schematic and without mismatch.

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

=======  ================================  =====================================================
bench    block                             figures
=======  ================================  =====================================================
locked   sasilo_core and sasilo_buf        lock at the three channels, swing, balance, spur, power, device voltages, I_inj/I_osc
freerun  sasilo_core                       start-up and frequency of every band code
wake     sasilo_inbias and the wake-up     wake time, gate_settle of the pair's gate bias
idle     whole macro in power-down         off current and its branches
bias     sasilo_bias                       start-up of the reference after a slow supply ramp
=======  ================================  =====================================================

The locked bench's vds_max_v holds drain to source of M1, the cascode and the pair. M1's gate-drain voltage is not in it yet, so the crossings script reads it from the waveforms that the locked bench leaves in its run folder. The figure m1_vgd_v is the largest magnitude of v(xdut.v1) - v(xdut.v2) (M1's gate and drain) over the saved last 60 ns of each channel run, and m1_vgd_119_v, m1_vgd_122_v and m1_vgd_125_v give each channel. The start of each run and the trim runs are not saved, so a larger peak during start-up is not seen.

Running
-------

``make crossings`` runs ``python3 -m sasilo.crossings crossings/sasilo.toml --jobs 2``. It starts every bench at every crossing with ``signoff sim crossings/sasilo.toml BENCH --corner CROSSING --samples 0 -j 1``, two runs at a time, the locked bench first. Each run gets its own folder with ``--out build/signoff/crossings/BENCH.CROSSING``. Without it, every run of one bench on one configuration would use build/signoff/crossings.sim.BENCH. A second run at once is refused there, and a later run empties the folder first, which would remove the earlier crossing's waveforms.

Each run's output goes to build/crossings/BENCH.CROSSING.log, with its command, times, exit status and commit beside it in BENCH.CROSSING.run. The script writes build/crossings/locked_baseline.txt as soon as the locked runs are in, then build/crossings/results.csv (one line per figure, missed row or error) and build/crossings/results.rst, and copies the latter into the section below. It exits non-zero if any run failed, missed a row or could not run. A missed row that the specification sets at fewer corners (power, at tt) is listed but does not count as a failure.

Results
-------

Status pass means every row of the bench was met at that crossing, fail means a row was missed, and error means a run crashed or printed no figure. The notes list every missed row and error with its text, and the operating points that needed source stepping after gmin stepping failed.

.. crossings results begin

No run yet.

.. crossings results end
