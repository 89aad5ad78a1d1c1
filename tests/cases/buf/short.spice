* buffer whose extraction holds less between each output and vdd than its well's overlap
.subckt sasilo_buf vdd vss v1 v2 ifb enb outp outn
Cw69 outn vdd 2f
Cw75 outp vdd 2f
.ends
