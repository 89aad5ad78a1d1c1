* SHUNT ACROSS THE RESONATOR
* A resistor from v1 to v2 pulls the free-running amplitude down, so that M1's fundamental can be read
* at amplitudes below the free-running one.
.param rshunt=1e12
rshunt xdut.v1 xdut.v2 {rshunt}
