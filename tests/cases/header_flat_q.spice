* ss_hot_flatq
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_ss.spice
.param mc_mm_switch=0
.option seed=1 
.temp 85
.param vdd=1.62
.param inductor_tc1=0
.param other=2.5 label=slow
.include "/work/sasilo/models/inductors.spice"
