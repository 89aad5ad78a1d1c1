* LUMPED INDUCTORS
* The kit has no inductor model. Each inductor is an ideal L with the series R that gives
* Q = 8 at 2.44 GHz and 27 C (R = 2 pi f L / 8), placed outside the drawn core.
* The series R is the spiral's top metal, so it carries met5's tc1 of 3.5e-3/K from the kit's
* resistor models (ngspice's TNOM of 27 C), and Q runs from about 10.5 at -40 C to 6.6 at 85 C.

* TEMPERATURE COEFFICIENT
* A corner's params may set inductor_tc1, and inductor_tc1 = 0 holds Q at 8 at every temperature.
* signoff's header gives a corner's params before this file, so this default would win over them. Every
* deck gives them again at its end (signoff for its own decks, python/sasilo/bench.py for the benches').
.param inductor_tc1=3.5e-3

* TANK, TWO UNCOUPLED HALVES ABOUT THE CENTRE TAP
.subckt sasilo_tank v1 ct v2 lhalf=6n
l1 v1 n1 {lhalf}
r1 n1 ct {2*3.14159265*2.44e9*lhalf/8} tc1={inductor_tc1}
l2 v2 n2 {lhalf}
r2 n2 ct {2*3.14159265*2.44e9*lhalf/8} tc1={inductor_tc1}
.ends sasilo_tank

* SUPPLY CHOKE
* vsense reads the current of the core branch in the benches.
.subckt sasilo_choke vdd ct lchoke=10n
vsense vdd n0 0
l1 n0 n1 {lchoke}
r1 n1 ct {2*3.14159265*2.44e9*lchoke/8} tc1={inductor_tc1}
.ends sasilo_choke
