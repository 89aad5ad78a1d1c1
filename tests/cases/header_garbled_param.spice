* a corner parameter line cut short
.option seed=1 
.temp 85
.param vdd=1.62
.param inductor_tc1=
.include "/work/sasilo/models/inductors.spice"
