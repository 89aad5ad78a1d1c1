* a header with the temperature given twice
.option seed=1 
.temp 85
.param vdd=1.62
.temp 27
.param inductor_tc1=0
.include "/work/sasilo/models/inductors.spice"
