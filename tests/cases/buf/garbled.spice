* buffer with a capacitance that cannot be read
.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn
Cw75 outp vdd 4.9e-14x5
.ends
