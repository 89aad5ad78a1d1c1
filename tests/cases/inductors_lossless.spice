* a tank model whose halves have no series resistance
.subckt sasilo_tank v1 ct v2 lhalf=6n
l1 v1 ct {lhalf}
l2 v2 ct {lhalf}
.ends sasilo_tank

.subckt sasilo_choke vdd ct lchoke=10n
vsense vdd n0 0
l1 n0 n1 {lchoke}
r1 n1 ct {2*3.14159265*2.44e9*lchoke/8}
.ends sasilo_choke
