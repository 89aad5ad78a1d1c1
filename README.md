# sasilo

sasilo is an injection-locked frequency doubler for 2.4 GHz transceivers on SKY130, built as a hard macro. It takes the half-rate synthesizer output (1.19 to 1.25 GHz) and delivers a balanced 2.38 to 2.50 GHz LO to the mixers. A Pierce oscillator on a C-L-C pi network runs near 2.44 GHz, and a push-push pair driven at half rate injects second-harmonic current into one resonator node, so the oscillator locks to twice the input. A centre-tap capacitor C_CM of 2C keeps the two outputs balanced, and two source followers carry the LO out. The macro powers down between bursts and wakes in a defined time.

```
               vdd
                |
               Lck
                |
   v1   L/2    ct    L/2   v2
   o---^^^^^---o---^^^^^---o
   |           |           |
  C1+bank   C_CM+bank   C2+bank
   |                       |
   +-- M1 gate    M1 drain-+        M1 source on a bypassed tail
   +-- cascode -- push-push pair M2, M2' <- inp, inn (AC-coupled, replica gate bias)
   |                       |
  follower -> outp     follower -> outn
```

| block | file | contents |
|---|---|---|
| sasilo_core | cells/sasilo_core.spice, drawn by layout/core.py | M1, C1, C2, C_CM, 2-bit band bank on v1, v2 and ct, push-push pair with cascode |
| sasilo_inbias | cells/sasilo_inbias.spice, drawn by layout/inbias.py | input coupling MIMs, gate bias resistors, replica stack for the pair's gate bias |
| sasilo_bias | cells/sasilo_bias.spice, drawn by layout/bias.py | self-biased reference with start-up, mirrors and tails, bypass MIMs (M1's behind a poly resistor), power-down switches, enable and band-code buffers |
| sasilo_buf | cells/sasilo_buf.spice, drawn by layout/buf.py | coupling MIMs, gate bias replica and its buffer, tank shunt, two nfet source followers |
| sasilo | cells/sasilo.spice | top level: the four leaves, the inductors, the routing between the leaves as a floorplan estimate, and what the leaves' scripts estimate from their own geometry (series resistance of the source and gate paths, the followers' well junctions) |
| model | model/sasilo.va | behavioural model with the macro's pins, compiled by OpenVAF |

The subcircuit is `sasilo vdd vss inp inn en band1 band0 outp outn`. The inductors are lumped models in models/inductors.spice with a Q of 8 at 27 C, which carry the top metal's temperature coefficient (Q about 10.5 at -40 C and 6.6 at 85 C), and sit outside the drawn leaves. A corner's parameter inductor_tc1 = 0 holds their Q at 8 at every temperature, as the specification gives it (crossings/flat_q.toml).

The macro has no logic. Enable and band code are pins driven from outside, so there is no logic bench, OpenROAD flow or logic fault.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and return |
| inp, inn | input | half-rate LO, 1.19 to 1.25 GHz, 300 mV peak differential from 100 ohm, AC-coupled inside |
| outp, outn | output | 2.38 to 2.50 GHz into 200 fF and 2 kohm to vss per side |
| en | input | CMOS, high = active, low = power-down |
| band1, band0 | input | CMOS band code, 00 = no bank capacitance (highest frequency) |

## Operating point

| item | value |
|---|---|
| M1 | 70 um, 1.0 mA tail at tt, source bypass 1.7 pF behind about 10 ohm (a 4.6 ohm poly resistor and 5.4 ohm of drawn path) |
| pair M2, M2' | 200 um each, 2 mA tail at tt, source bypass 10 pF |
| cascode | 100 um, gate at vdd |
| followers | 160 um each, AC-coupled, each in its own p-well over deep n-well |
| C1, C2, C_CM | MIM squares of 9.88, 11.77 and two of 19.3 um |
| band bank | MIM squares of 7.09 (bit 0) and 9.73 um (bit 1) on v1 and v2, 10.04 and 13.74 um on ct |
| tank shunt | poly resistor of about 3.2 kohm across v1 and v2, in the buffer block |
| reference | 50 uA unit at tt, rising by 6 to 15 % from -40 to 85 C at each process corner |
| tank | 12 nH in two uncoupled halves, choke 10 nH, Q of 8 at 27 C, 10.5 at -40 C, 6.6 at 85 C |

The internal enable line enb, loaded by every power-down switch, switches within 0.6 ns (10 to 90 %, either edge) at the four corners, and the supply current falls below 20 uA 32 to 49 ns after en goes low (benches/enable.sp at the sign-off corners, run through signoff sim on 4479e2c).

The oscillator leads its injection. With M1's tail at 1.0 mA and the pair's at 2 mA, I_inj/I_osc is 0.37 to 0.76 over the corners, and the chosen code free-runs at 295 to 359 mV at the output against 376 to 391 mV locked (corner table below). With 3 dB less drive the locked swing at 1.22 GHz in falls by 0.32 to 0.87 dB, and all three channels stay locked. At the cold corners the amplitude meets a voltage limit just above its free-running value, because the trough of v2 stops near M1's source, one effective gate-source voltage below the resonator's DC. Below that value M1's current stays nearly flat at every corner, so the amplitude is soft where the lock edges lie (model bench, stiffness at A0 0.77 to 1.19). At the hot corners the injection adds to the amplitude in proportion to the ratio, which is why the swing's fall is largest at ff_hot. The reference's unit rises with temperature, so M1 runs harder where the inductors' Q is lowest without more stress where it is highest. A 3.2 kohm shunt across the tank lowers the loaded Q, so that the lock range holds with less drive.

M1's source node closes a loop around the amplitude with the tank's envelope, a mode at 60 to 230 MHz whose damping falls as the bypass grows (`make envelope`). The free runs stayed steady with 5.1 pF (damping 0.33) and squegged from start-up with 8.5 pF at ss_cold. The bypass stays at 1.7 pF, which with its series resistor keeps the damping at 0.67 to about 1 at every code and corner, and its carrier ripple on s1 keeps the amplitude soft. A larger bypass stiffened the amplitude and narrowed the range at three corners. About 10 ohm in series with the bypass, a 4.6 ohm poly resistor and 5.4 ohm of drawn path, acts at the carrier only. It damps the locked state near the lock edges and, on the design with only the core drawn, widened the range at every corner, most at ff_hot's low edge (2.283 to 2.270 GHz). On that design, in the release run of 318e022, every edge ended with the oscillator's own tone returning 160 to 204 MHz from the carrier while the carrier's phase held, and none with a phase slip or a slow envelope oscillation (`make edges`, datasheet, what ends each lock edge). `make edges` has not been run on the shipped macro. The design notes give the argument and the runs.

## Results

<!-- results: generated by python/sasilo/results.py, do not edit by hand -->
Figures of `signoff run of every configuration in signoff/ (make test) in .ci/run on a clean clone of dfa7c90, 2026-12-22`. Each is the worst of the corners or mismatch statistics that the row names.

| row | limit | worst | unit | where | netlist | status |
|---|---|---|---|---|---|---|
| function_tt | ≥ 1 | 1 | 1 = locked | tt | configured | met |
| function | ≥ 1 | 1 | 1 = locked | tt (of 4 corners) | configured | met |
| lock_low | ≤ 2.38 | 2.33 | GHz | ss_cold (of 4 corners) | configured | met |
| lock_high | ≥ 2.5 | 2.58 | GHz | ss_cold (of 4 corners) | configured | met |
| swing | ≥ 250 | 375.8 | mV | ss_hot (of 4 corners) | configured | met |
| imbalance | ≥ -1 and ≤ 1 | -0.4747 | dB | ss_hot (of 4 corners) | configured | met |
| imbalance_mismatch | ≥ -1 and ≤ 1 | -0.482 | dB | tt, 3sigma of 20 samples | configured | met |
| phase | ≥ -6 and ≤ 6 | -3.467 | deg | ss_hot (of 4 corners) | configured | met |
| phase_mismatch | ≥ -6 and ≤ 6 | -3.277 | deg | tt, 3sigma of 20 samples | configured | met |
| spur | ≤ -25 | -61.82 | dBc | ss_cold (of 4 corners) | configured | met |
| spur_mismatch | ≤ -25 | -31.38 | dBc | tt, 3sigma of 20 samples | configured | met |
| wake | ≤ 250 | 68.19 | ns | ss_hot (of 4 corners) | configured | met |
| off_current | ≤ 2 | 0.2865 | uA | ff_hot (of 4 corners) | configured | met |
| power | ≤ 18 | 13.92 | mW | tt | configured | met |
| startup | ≥ 1 | 1 | 1 = started | tt (of 4 corners) | configured | met |
| bias_startup | ≥ 0.95 and ≤ 1.05 | 1 | ratio | tt (of 4 corners) | configured | met |
| stability | ≥ 45 | 67.6 | deg | ss_cold (of 4 corners) | configured | met |
| model_agreement | ≤ 10 | 6.479 | % | ss_hot (of 4 corners) | configured | met |
| lock_wide_low | ≤ 2.3 | 2.301 | GHz | tt | configured | missed (stretch) |
| lock_wide_high | ≥ 2.6 | 2.595 | GHz | tt | configured | missed (stretch) |
| spur_stretch | ≤ -35 | -31.38 | dBc | tt, 3sigma of 20 samples | configured | missed (stretch) |
| terminal_voltage | ≤ 1.95 | 1.595 | V | ss_cold (of 4 corners) | configured | met |
| gate_settle | ≤ 100 | 95.64 | ns | ss_cold (of 4 corners) | configured | met |
| inj_ratio | ≤ 0.9 | 0.7612 | ratio | ss_cold (of 4 corners) | configured | met |
| swing_drive | ≤ 1 | 0.8671 | dB | ff_hot (of 4 corners) | configured | met |
| lock_drive | ≥ 1 | 1 | 1 = locked | tt (of 4 corners) | configured | met |
| terminal_voltage_wake | ≤ 1.95 | 1.805 | V | ff_hot (of 4 corners) | configured | met |
<!-- end of results -->

The benches print more than the rows judge.

<!-- corners: generated by python/sasilo/results.py, do not edit by hand -->
Figures of each corner from the bench logs of `signoff run of every configuration in signoff/ (make test) in .ci/run on a clean clone of dfa7c90, 2026-12-22`.

| corner | code 00 | code 01 | code 10 | code 11 | code used | lock range | single-sided range | free-running swing | locked swing | I_inj | I_osc | I_inj/I_osc | swing fall at -3 dB | locked at -3 dB | wake-up terminal max |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.701 GHz | 2.546 GHz | 2.431 GHz | 2.312 GHz | 10 | 2.301 to 2.595 GHz | 6.01 % | 351 mV | 391 mV | 0.84 mA | 1.59 mA | 0.53 | 0.48 dB | yes | 1.698 V |
| ss_cold | 2.599 GHz | 2.438 GHz | 2.321 GHz | 2.202 GHz | 01 | 2.330 to 2.580 GHz | 5.10 % | 359 mV | 378 mV | 0.96 mA | 1.27 mA | 0.76 | 0.32 dB | yes | 1.660 V |
| ss_hot | 2.608 GHz | 2.445 GHz | 2.327 GHz | 2.207 GHz | 01 | 2.307 to 2.601 GHz | 5.99 % | 324 mV | 376 mV | 0.84 mA | 1.56 mA | 0.54 | 0.51 dB | yes | 1.563 V |
| ff_hot | 2.813 GHz | 2.662 GHz | 2.547 GHz | 2.432 GHz | 11 | 2.280 to 2.618 GHz | 6.92 % | 295 mV | 379 mV | 0.69 mA | 1.86 mA | 0.37 | 0.87 dB | yes | 1.805 V |

The code frequencies, the code used and the free-running swing of that code are from the freerun bench, and a bench whose own band trim chose another code is named beside it. The lock range is from the lock bench. The locked swing (smaller side, worst channel) and the currents are from the locked bench; I_inj and I_osc are the 2f_in components of the cascode's and M1's drain currents, locked at 1.22 GHz in. The swing's fall from the nominal drive to 3 dB less at 1.22 GHz in, and the lock of all three channels at 3 dB less, are from the drive bench. The wake-up terminal max is the wake bench's terminal_max_v.
<!-- end of corners -->

Every bench chose the same code at a corner. The band plan is centred on the whole macro with every leaf extracted, and each chosen code free-runs within 0.39 % below and 0.20 % above 2.44 GHz (2.4306 GHz at tt, 2.4379 at ss_cold, 2.4449 at ss_hot and 2.4315 at ff_hot), while the lock ranges' middles sit at 2.448 to 2.455 GHz. Two code steps at ff_hot, of 4.5 and 4.8 %, cover the 9.2 % by which code 01 moves between ss_cold and ff_hot. The narrowest edges are both ss_cold's, the lower one at 2.330 GHz, 50 MHz outside the band, and the upper one at 2.580 GHz, 80 MHz outside it. With 3 dB less drive all three channels lock at the four corners (drive bench, lock_drive). How far the lock reaches with less drive was last swept on 318e022, with only the core drawn (`make drive-sweep`, not in CI), and that sweep does not hold for the shipped macro.

The sign-off's figures come from the shipped macro: every leaf extracted (the project's merge of Magic's extraction), the estimates that the leaves' scripts compute from their geometry, and the routing between the leaves as a floorplan estimate. The netlist column prints what signoff writes in its values.csv, `configured`, which means the netlists that signoff/sasilo.toml names. The sign-off run's netlists folder holds the extracted netlist of each of the four leaves and no schematic. Every row of the specification is met at the sign-off corners, and every part of it is built, so all five configurations sign off with SIGNOFF PASS. model_agreement compares the behavioural model's single-sided locking range with the transistors' (model bench), and is at most 6.48 % (ss_hot).

Three stretch rows are missed at tt, and a stretch row gates nothing. lock_wide_high is missed: the highest lock at tt is 2.595 GHz, below the 2.60 GHz of the row, so 2.60 GHz out does not lock at tt. lock_wide_low is missed by 0.7 MHz (2.3007 GHz against 2.30 GHz), which is inside the lock bench's 5 MHz resolution. spur_stretch is missed under mismatch (-31.38 dBc at 3 sigma against -35 dBc). signoff/pending holds three rows of the project's own: terminal_voltage_wake at the crossing ss_lowrc_hot and lock_drive at the crossing ff_highrc_cold (Crossings), and the model's agreement with the specification's flat Q of 8 at ff_hot, 11.1 % against 10 %, from the flat-Q run on 318e022, with only the core drawn (Crossings).

## Release

The last release run, `signoff run signoff/sasilo.toml --release` on 318e022 (2026-12-22), judged the design with only the core drawn and ended SIGNOFF PASS, with every row met and both planted circuit faults caught (12.1 minutes on 8 cores, 4598 s of user plus system time), and `signoff run signoff/sasilo_core.toml --release` on the same commit also ended SIGNOFF PASS. The design with every leaf drawn has had no release run. It comes with the drawn top, which holds the routing between the leaves that is still an estimate here.

## Layout

Every leaf is drawn by a short gdstk script that reads each size from its netlist, so a resized schematic is drawn again by `make layout`. The scripts share one device module, layout/devices.py (MOS rows with gate combs and straps, tap rings, MIMs, poly resistors, deep n-well, via stacks, and Magic's sheet and contact resistances), and write every path themselves, with no router. Ports are labelled on metal at each cell's edge, and the inductors attach outside at v1, v2 and ct.

| leaf | script | size (um) | how it is drawn |
|---|---|---|---|
| sasilo_core | layout/core.py | 57 by 72 | M1 and the cascode on the axis between the mirrored v1 and v2 halves, over the pair, whose two devices are interdigitated ABBA in common centroid with a dummy at each end; C1 facing C2 across the axis with the bank's v1 and v2 sections beside them, the ct sections and both C_CM halves on the axis at the top; M1's and the pair's source tracks 2.0 and 1.7 um wide with via arrays |
| sasilo_buf | layout/buf.py | 66.2 by 86.6 | the followers mirrored about the axis, each in its own p-well over deep n-well with its body on its source, an n-well ring on vdd and a substrate ring on vss; the coupling MIMs at the top with the tank shunt between them and nothing below met3 under their plates; the bias buffer between the followers, the replica in its own deep n-well beside the resistor bank |
| sasilo_inbias | layout/inbias.py | 73.7 by 76.4 | the six coupling MIMs in two mirrored columns with their bottom plates on inp and inn, the gate resistors mirrored beside the replica stack, which sits on the axis at the edge that faces the pair |
| sasilo_bias | layout/bias.py | 109.0 by 180.4 | rows of tiles on their tap rings, with met3 stubs and met4 trunks between them; M1's tail and its diode in one common-centroid row, the pair's tail in four rows with one diode unit in the middle of each, the reference's pfet mirror and the feeds interdigitated, dummies at every row's ends tied to its ring; xr_s1 and the bypass MIMs under the s1 and s2 ports, which face the core |

![core layout](doc/sasilo_core_layout.png)
![buffer layout](doc/sasilo_buf_layout.png)
![input bias layout](doc/sasilo_inbias_layout.png)
![bias block layout](doc/sasilo_bias_layout.png)

Each leaf is clean in Magic's full rules and the kit's KLayout deck and matches its schematic in netgen, through its own configuration (Sign-off benches). Antenna and density rules were not run. Magic writes one transistor a finger, which made each transient about 15 times slower, so `make extract` merges the fingers of each transistor back into one multi-finger device (python/sasilo/merge.py). The merge also moves every coupling capacitor under 0.1 fF to ground at both of its nets, which halved each transient of the whole macro and moved the locked swing at tt by 0.005 % in a run with and without it, and keeps every other extracted capacitor. The sign-off simulates these netlists wherever a leaf appears. Magic puts about 4 % of each MIM's capacitance again between its plates, from the met4 over the top plate, which the capm plate screens in silicon. We kept it, so the extracted resonator and input coupling are slightly pessimistic, and the band plan is centred on them.

signoff's netgen match compares the drawn length and width of every resistor with its netlist to 1 %, so a resistor drawn at the wrong length fails LVS. The extraction is capacitance only, so the scripts compute what it cannot see from their own geometry with Magic's sheet and contact values and the kit's junction values, and layout/estimates.py (`make estimates`) writes them into cells/sasilo.spice as named elements, with a pytest case that the netlist holds what the scripts give:

| element | value | what it holds |
|---|---|---|
| rs1_core, rs2_core | 1.32, 0.67 ohm | M1's and the pair's source straps and tracks to the core's edge (layout/core.py) |
| r_s1_bias, r_s2_bias | 3.56, 0.13 ohm | the bias block's paths from its s1 and s2 ports to the bypasses, outside xr_s1's body: feeds, head poly and licons, via stacks and plates (layout/bias.py) |
| rgp_inbias, rgn_inbias | 1.2 ohm each | the gate ports to the coupling MIMs' top plates (layout/inbias.py) |
| cj_outp, cj_outn | 31.98 fF each | each follower's p-well to deep n-well junction at tt and 1.10 V reverse bias, the kit's pw2dn values on the drawn well less the overlap that Magic extracts (layout/buf.py) |

The series resistors carry the metal's temperature coefficient. The routing between the leaves is not drawn yet. cells/sasilo.spice holds it as a floorplan estimate, a capacitor on each net and 0.5 ohm on each source route.

## Behavioural model

model/sasilo.va is a Verilog-A model with the macro's pins, which `make` compiles with OpenVAF into build/model/sasilo.osdi. M1 is a conductance of the envelope of its own gate drive, so the amplitude follows a Stuart-Landau equation and the phase Adler's. The gate drive, in volts of v1 - v2 as M1's own current gives them at f0, is the sum of M1's loop, two resonant sections fitted over f0 +- 20 % to the network's response from M1's drain current back to its gate, and the pair's drive of the gate, a resonator fitted to that response. The output is v1 - v2, M1's sections and the network's response to the pair. The injection is the AC part of the pair's summed current, cosh of the differential input over its mean, and enable and the band code act through a wake-up time constant and the four code frequencies. Every parameter comes from block runs that the model bench makes at the same corner (AC runs into v1, v2, ct and M1's source, a free run and four shunted runs for M1's limiting, the pair into a held resonator), none from the lock edges.

The model was written at M1's gate once every leaf was drawn, because the model that summed two responses at v1 - v2 missed the row at tt (10.52 %, its high edge 32.5 MHz low, model bench on 9166601). The runs show that the pair drives M1's gate 8 to 24 % harder at f0 than its share of v1 - v2 says, and more above f0, and that M1 follows its gate. On 91c5308 the model agreed within 1.41 % at tt, 5.14 % at ss_cold, 7.38 % at ss_hot and 5.13 % at ff_hot (model bench at the four corners). Its high edges sit within 10 MHz of the transistors' at three corners and 22.5 MHz low at ss_cold, and its low edges 5 to 32.5 MHz below theirs, so the model is now the wider at the low edge. The sign-off's figures are in Results. The model was not run at the crossings or at the flat-Q corners, and `make model-records` was not rerun, so the datasheet's model records are of the earlier model.

## Datasheet

doc/datasheet.rst holds the pins, the operating conditions, every row with its worst corner and margin, the band code at each corner, the pi network's Z and Z_T with and without C_CM, the swing and the locking range against drive at the four corners beside the reference design's expression and r/(2Q), the free-running swing beside the locked one, the model and its records, what ends each lock edge, the phase-noise estimate and the main curves. Its tables and plots are generated from runs by these targets, none of which CI runs:

| target | runs | time |
|---|---|---|
| `make plots` | the row and band tables and the main curves, from the sign-off run in RUN (default build/signoff/sasilo) and the swing sweep in SWING; with SWING_KEPT it keeps the swing curve that stands, which SWING_KEPT names, and its caption says that it does not hold for the run's design | a minute |
| `make swing-sweep` | the locked macro at seven output frequencies from 2.38 to 2.50 GHz at the four corners | about 13 minutes on two threads |
| `make pi-network` | AC runs of the resonator at tt with and without C_CM, against the closed form | a minute |
| `make phase-noise` | the phase-noise estimate from .noise at tt | a minute |
| `make drive-sweep` | the lock and locked benches at 0, -3 and -6 dB of drive at the four corners, then the pi network at each corner's trimmed band code | about 20 minutes on three threads |
| `make model-records` | the model's locking range against drive and its lock and swing against output frequency, with the parameters of the run in MODEL_RUN | about 10 minutes on two threads |
| `make envelope` | a free run of every code at the four corners with a 50 uA step out of M1's source, and the ring of the envelope mode that s1 and the tank make (design notes, M1's source node) | about 8 CPU-minutes |
| `make edges` | one run 5 MHz beyond each edge that the lock bench in EDGES_RUN (default build/signoff/sasilo) found, at the four corners, and how its lock ends there | about 2 minutes on two threads |

## Sign-off benches

Five configurations are signed off. signoff/sasilo.toml (kind models) holds every row of the specification on the whole macro, with every leaf extracted. Each leaf also has a configuration of its own (kind analog), which holds its rules, its LVS and the rows on that leaf alone that its drawing can fail, at tt. The lock holds no limits file for a leaf, so the four leaf configurations carry their own corners (those of the sign-off) and their own limits, which signoff notes.

| configuration | rows | planted faults |
|---|---|---|
| signoff/sasilo_core.toml | core_function: the core alone with its lumped tank and the extracted buffer's load, locked at the three channels (locked limits file) | pair_source_via_missing (LVS) |
| signoff/sasilo_buf.toml | buf_balance: the capacitance the buffer adds on v1 less that on v2, within 1 fF; buf_shunt: the resistance across v1 and v2, 3.6 to 6.7 kohm; buf_gain: at least 0.8 into the load with the junction estimate; all driven from 250 ohm a node at 2.44 GHz | buf_plate_underlay (met2 under v1's MIM, buf_balance), buf_shunt_half_length (LVS) |
| signoff/sasilo_inbias.toml | inbias_settle: the gates' bias within 1 % by 57 ns after enable; inbias_balance: gp over gn within 0.05 dB; inbias_amplitude: at least 130 mV; driven at 1.22 GHz from 50 ohm a side into the pair's gates | inbias_gate_resistor_long (LVS) |
| signoff/sasilo_bias.toml | bias_tails: M1's and the pair's tails within 5 % of the schematic's; bias_s1_series: the real part into s1 at 2.3 GHz through the drawn block and its estimate, 7.4 to 9.0 ohm | bias_head_two_rows (two licon rows in xr_s1's heads, bias_s1_series), bias_resistor_twice (LVS) |

A fault whose slip LVS refuses is planted as an LVS fault, because a build that extracts it again fails and signoff counts that as no catch. The input bias block has no drawing slip that LVS misses and that moves its rows by a realistic amount (design notes, Drawn leaves).

| bench | configuration | what it runs | figures |
|---|---|---|---|
| freerun | sasilo | each band code for 500 ns from the enable edge with no drive, steady within 1 dB cycle to cycle over the last 200 ns and read over the last 50 ns | started, f_code0_ghz to f_code3_ghz, swing_mv (smallest of every code), chosen_swing_mv (the code nearest 2.44 GHz), band_code |
| lock | sasilo | band trim, then the low edge bisected between the trimmed frequency and 2.20 GHz and the high edge searched from the low edge's mirror image towards 2.70 GHz, each to 5 MHz, 250 ns a run | low_ghz, high_ghz, single_sided_pct, band_code |
| locked | sasilo | band trim, then 1.19, 1.22 and 1.25 GHz in, 130 ns a run | locked, swing_mv, imbalance_db, phase_error_deg, spur_dbc, power_mw, terminal_max_v, i_inj_ma, i_osc_ma, inj_ratio |
| wake | sasilo | band trim, then three wake-ups of 300 ns from power-down with the drive on; terminal voltages of each device from the instant its drain current first reaches 10 % of its settled value to the end of each run | time_ns, gate_settle_ns, terminal_max_v, m1_terminal_max_v, band_code |
| drive | sasilo | band trim, then 1.19, 1.22 and 1.25 GHz in at 3 dB less drive (106 mV peak a side), 1.19 and 1.25 GHz judged as the lock bench judges a frequency and 1.22 GHz run as the locked bench runs it, then 1.22 GHz in at the nominal drive | locked (all three at 3 dB less), swing_mv, swing_low_mv, swing_fall_db (printed only where both 1.22 GHz runs lock, else the bench fails), band_code |
| idle | sasilo | 100 ns active, then en low, supply current over the last 100 ns of 600 ns | off_ua and the current of each branch |
| bias | sasilo | the bias block twice, after a slow supply ramp and after an enable edge | start_ratio and each output current |
| stability | sasilo | every feedback loop broken in AC by Tian's probe at the enabled operating point of the whole macro | phase_margin_deg (the worst loop), each loop's margin and crossing |
| model | sasilo | band trim, a free run of the chosen code and four more with 20, 10, 6 and 4.5 times r_tank from v1 to v2, AC runs at the operating point into v1, v2, ct and M1's source (the pair's response and M1's loop), the pair into a resonator held at vdd, then the model's locked band followed outwards from its centre, and the transistors' low edge searched from the model's and their high edge from the low edge's mirror image, each to 2.5 MHz | lock_error_pct, the single-sided range of the model and of the transistors, equation (4.7) and r/(2Q) at the bench's ratio and Q, the shunted runs' amplitudes and currents, and every model parameter |
| core | sasilo_core | the core alone with its lumped tank and the extracted buffer's load (89 fF a node, 6.07 kohm across the tank), bench tail currents, a replica gate bias and the drive behind 50 ohm; band trim on its own free run, then 1.19, 1.22 and 1.25 GHz in | locked, band_code |
| buf | sasilo_buf | AC runs at the operating point, v1 and v2 driven in antiphase from 250 ohm a node at 2.44 GHz, ifb fed with one 50 uA unit, each output into 200 fF, 2 kohm, a 30-unit tail and its junction estimate | c_v1_ff, c_v2_ff, c_v1_v2_ff, r_v1_v2_kohm, gain_p, gain_n, gain, out_dc_v |
| inbias_gate | sasilo_inbias | a transient from the enable edge, 1.22 GHz in at 150 mV peak a side behind 50 ohm, irep from a 10-unit pfet source, the pair's devices on the gates with their drains held and their sources on a bypassed 2 mA tail | gp_mv, gn_mv, amplitude_mv, balance_db, settle_gp_ns, settle_gn_ns, settle_ns, bias_v |
| tails | sasilo_bias | the extracted block and its schematic at the macro's operating voltages, en high and code 10, then an AC run into s1 at 2.3 GHz with r_s1_bias in series | i_s1_ma, i_s2_ma and their schematic values, tail_error_pct, s1_series_ohm, r_s1_bias_ohm |

A trim free-runs a code for 100 ns from the operating point with en high and a 100 ps current kick on v1. The oscillator is steady within 10 ns of the kick. A code whose cycle amplitudes are not within 1 dB over the last 50 ns cannot be chosen, and of the rest the code nearest 2.44 GHz is kept. Each code adds bank capacitance, so the frequency falls from code to code, and the trim runs code 10 first and walks towards 2.44 GHz until it has passed it, which takes two runs at every corner. A code that is not steady, or frequencies out of that order, send the trim through all four codes, and the model bench always runs all four because its model takes every code's frequency. Trims, lock searches, free runs and wake-ups run at an 8 ps step, and the locked, swing and model block runs at 4 ps. The drive is two 150 mV peak sines in antiphase behind 50 ohm each (the lock and locked benches take another peak with `--drive`), en and the band code have 100 ps edges behind 100 ohm, and each output carries 200 fF and 2 kohm to vss.

Locked means that the zero crossings of outp - outn count twice the input frequency within 0.2 %, that its phase against the input's second harmonic moves less than 5 degrees over four sub-windows, and that no tone other than a harmonic of the input comes within 40 dB of the carrier, all over the last 100 ns of the run. The tone test reads a Hann-windowed spectrum over whole input periods, so every harmonic of the input falls on a bin. Near the lower lock edge the oscillator can keep its own tone beside a strong forced carrier, which the crossings and the phase alone do not show. The measurements (python/sasilo/measure.py) read the waveforms that ngspice writes and have their own pytest cases in tests/, among them the signals that passed the earlier crossing-and-phase test.

The stability bench finds every transistor that it cuts by its gate and channel nets, because Magic names the extracted devices afresh. It cuts the bias reference at xm5's gate, the follower bias buffer at xm2's gate, the four gate-line diodes behind their poly drops and the pair's replica at its tail gate. A loop's margin is 180 degrees less the magnitude of its phase, unwrapped from 10 Hz, at its worst unity crossing, and a loop with no crossing, or with positive feedback at 10 Hz, fails the run.

The project adds six rows of its own, each at every corner. terminal_voltage holds the magnitude of gate-source, gate-drain and drain-source voltage of M1, the cascode, the pair and the followers, and the drain junction of each bank switch, to 1.95 V, the range of the kit's nfet_01v8 model, over the locked runs from 20 ns to their end at 130 ns. terminal_voltage_wake holds the same devices to 1.95 V over the wake-up, worst channel. Each device is read from the first instant after the enable edge at which its drain current reaches 10 % of its settled value (its mean over the last 10 ns) to the end of the run, so a later trough that turns it off again still counts. Before that a device holds its power-down state or is still being biased up, with its terminals at the rails or on its own bias ramp. At 1.98 V an off device has the whole supply across it, as every switch and buffer of the macro has, and so has a follower that starts to conduct into its grounded load, 1.93 to 1.95 V at the slow cold crossing at 1.98 V while it carries about 2 % of its current. The bank switches' junctions count throughout. gate_settle holds the pair's gate bias within 1 % of its final value by 100 ns after enable. inj_ratio holds the 2f_in current of the cascode to at most 0.9 of M1's, locked at 1.22 GHz in (locked bench). swing_drive holds the fall of the smaller side's swing at 1.22 GHz in, from the nominal drive to 3 dB less, to 1 dB, and lock_drive needs lock at all three channel frequencies with 3 dB less drive (drive bench). The drive bench runs at the corners only, with no row under mismatch.

Two planted circuit faults of signoff/sasilo.toml come with the parts they test, each a patch to the bias block's netlist that its layout script draws, extracted again by the fault's build. tests/faults/pfet_line_to_vss.patch pulls a pfet gate line to the wrong rail in power-down, drawn as an nfet switch among the others, and must fail off_current. tests/faults/pair_tail_ratio.patch gives the pair's tail mirror 4 units instead of 40 and must fail function_tt, the locked bench at tt. It moves the model's injected current: the model bench's block run of the pair gave 0.104 mA against 1.05 mA into the held resonator at tt, with the tail at 0.214 mA against 2.08 mA (scratch runs of that block on the patched and unpatched schematic, before the bias block was drawn). The leaves' layout faults are in the table above.

## Crossings

Before the corners counted as closed, each block's shortest bench ran once at the crossings of the ranges: slow and cold at both supplies, fast and hot at 1.62 V, fast and cold at 1.98 V, and passives against transistors at both temperature ends. `make crossings` runs them outside CI from crossings/sasilo.toml, and doc/crossings.rst records every result with the run that made it. The last run, on 9166601, was of the design with every leaf drawn before the band plan moved down by 0.2 %, and has not been remade on the shipped macro. There all nine benches met every row at all nine crossings but two, which stand in signoff/pending: terminal_voltage_wake read 1.976 V at ss_lowrc_hot, and with 3 dB less drive 1.19 GHz in did not lock at ff_highrc_cold. Every code held its amplitude within 1 dB over the last 200 ns of a 500 ns free run, and the largest device voltage in lock was 1.718 V (ss_lowrc_cold_hv).

The specification gives the inductors a Q of 8, where the models carry the top metal's temperature coefficient. models/inductors.spice takes the coefficient from the parameter inductor_tc1, which a corner's params may set to 0 to hold Q at 8 at every temperature. `make flat-q` runs every bench of signoff/sasilo.toml with the same runner at four corners of crossings/flat_q.toml, the sign-off corners with that parameter. On 318e022, with only the core drawn and the model before it was written at M1's gate (28.6 minutes with two runs at a time, 49.7 CPU-minutes in its command benches), every row was met at the four corners but the model's agreement at ff_hot, where the model's range is 11.1 % narrower than the transistors' (5.62 against 6.33 %). The lock edges with Q held at 8 narrow at the hot corners (2.295 to 2.606 GHz at ff_hot) and widen at the cold one, and the band of 2.38 to 2.50 GHz holds everywhere, also with 3 dB less drive. doc/crossings.rst holds the record, and the miss stands in signoff/pending. The flat-Q run has not been remade on the shipped macro.

## Tools and set-up

The project needs ngspice 45, OpenVAF, Magic and netgen, Python 3.11 or newer with its venv module, GNU make and the sky130A kit under $PDK_ROOT. It also needs `signoff`, the sign-off command of this design flow, which checks and extracts the drawn leaves, runs the benches at the corners and under mismatch, and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The Makefile installs the Python packages of requirements.txt into a virtual environment under build/venv and puts its bin folder first on PATH for every command it runs, so the benches' `python3` is the environment's. This works where the machine's python3 is a distribution's externally managed interpreter, which refuses pip installs: `make main` in a clean clone of db199b0 with PATH=/usr/local/bin:/usr/bin:/bin (Python 3.13) and an empty HOME built everything and locked the macro at tt. To run signoff by hand, put build/venv/bin first on PATH.

Two commands do all the set-up on a fresh machine:

```
make main     # Python packages, gm/ID tables, every leaf's layout and extraction, the model, then the macro locked at 1.22 GHz in at typical
make test     # pytest on the measurement and bench code, then signoff run on each configuration in signoff/
```

`make layout-plot` draws each leaf's doc/sasilo_NAME_layout.png from its GDS, `make estimates` writes the leaves' estimates into cells/sasilo.spice, and `make crossings` runs the crossings. `make drive-sweep` runs the lock and locked benches at three drive levels at the four corners and compares the locking range with equation (4.7) of the reference design and with r/(2Q), at the loaded Q of a pi-network run at each corner and its trimmed band code (doc/datasheet/drive.rst).

CI runs `.ci/run`, which installs what it uses, calls `make test` and prints its own CPU time last. On a clean clone of bf3884b with 8 cores, an empty HOME, CI=true and a copy of the shared folder beside it, .ci/run took 17.8 minutes (1067 s from its first make to its last) and 1.69 CPU-hours, 6068 s of user plus system time of the whole run under `/usr/bin/time -v`, with nothing else of ours running. pytest passed 733 cases, and all five configurations ended SIGNOFF PASS, with every planted fault caught. Its values.csv equals that of the run of dfa7c90 that the tables above come from (1039 s, 5924 s of user plus system time), which differs from bf3884b only in documents and in the reason text of signoff/pending. We did not run it held to two cores or on another CPU. On two cores it would take about 51 minutes, its CPU time over two, an estimate that leaves out the parts that run on one core and the host's load. Its CPU time is 68 % of CI's budget of 2.5 CPU-hours, so a host whose cores are up to about 1.4 times slower per core stays within it. Before the searches and runs were cut, `signoff run signoff/sasilo.toml` alone took 3.9 CPU-hours (14057 s) on the same machine on ca8890b.

Each search now stops at the resolution that its row needs, and each run is as long as the window that it reads plus the settling before it. The constants and their reasons stand at the top of python/sasilo/bench.py and python/sasilo/model.py. Corners, mismatch samples, rows and faults are unchanged, and every bench still runs its own trim. Against our run of ca8890b on the same machine, every row kept its figure within its resolution. The lock edges moved by 2.2 MHz at most, inside the lock bench's 5 MHz. The wake-up times came out up to 1.5 ns shorter, because the final amplitude and phase are now read at 300 ns instead of 500 ns and the output's phase still creeps by a degree or two in between. The model's agreement figures came out 0.3 to 1.1 points lower, because its edges are now found to 2.5 MHz instead of 0.6 MHz and the transistors' high edge from the mirror of their low one. The free-running code frequencies read about 0.1 % lower at the 8 ps step.

The table is generated by `make readme` from the sign-off's logs, as is the corner table above. A command bench prints its own CPU time and that of its ngspice runs last (`cpu time N s`). The benches took 94.3 of the run's 98.7 CPU-minutes, and the rest went to the build (gm/ID tables, layout, extraction and the model), pytest and each leaf's DRC, LVS and extraction.

<!-- cpu: generated by python/sasilo/results.py, do not edit by hand -->
CPU time of each bench in `signoff run of every configuration in signoff/ (make test) in .ci/run on a clean clone of dfa7c90, 2026-12-22`, summed over its corners and mismatch samples.

| configuration | bench | corners | samples | time (min) |
|---|---|---|---|---|
| sasilo | bias | 4 | 0 | 0.2 |
| sasilo | drive | 4 | 0 | 5.6 |
| sasilo | freerun | 4 | 0 | 9.3 |
| sasilo | idle | 4 | 0 | 1.2 |
| sasilo | lock | 4 | 0 | 15.3 |
| sasilo | locked | 4 | 20 | 29.3 |
| sasilo | model | 4 | 0 | 23.5 |
| sasilo | stability | 4 | 0 | 0.2 |
| sasilo | wake | 4 | 0 | 6.0 |
| sasilo | locked (fault pair_tail_ratio) | 1 | 0 | 1.2 |
| sasilo | idle (fault pfet_line_pulled_to_vss) | 4 | 0 | 1.3 |
| sasilo_bias | tails | 1 | 0 | 0.0 |
| sasilo_bias | tails (fault bias_head_two_rows) | 1 | 0 | 0.0 |
| sasilo_buf | buf | 1 | 0 | 0.0 |
| sasilo_buf | buf (fault buf_plate_underlay) | 1 | 0 | 0.0 |
| sasilo_core | core | 4 | 0 | 1.0 |
| sasilo_inbias | inbias_gate | 1 | 0 | 0.1 |
| all | | | | 94.3 |

The plain decks (bias, idle) are single ngspice runs on one thread, and their time is ngspice's elapsed time from its log.
<!-- end of cpu -->
