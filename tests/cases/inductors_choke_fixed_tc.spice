* the tank's tc1 from the parameter and the choke's fixed at the same value
.param inductor_tc1=3.5e-3
.subckt sasilo_tank v1 ct v2 lhalf=6n
l1 v1 n1 {lhalf}
r1 n1 ct {2*3.14159265*2.44e9*lhalf/8} tc1={inductor_tc1}
l2 v2 n2 {lhalf}
r2 n2 ct {2*3.14159265*2.44e9*lhalf/8} tc1={inductor_tc1}
.ends sasilo_tank

.subckt sasilo_choke vdd ct lchoke=10n
vsense vdd n0 0
l1 n0 n1 {lchoke}
r1 n1 ct {2*3.14159265*2.44e9*lchoke/8} tc1=3.5e-3
.ends sasilo_choke
