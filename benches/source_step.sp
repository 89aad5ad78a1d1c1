* CURRENT STEP OUT OF M1'S SOURCE
* The step moves M1's bias, and the envelope of v1 - v2 rings at the mode that s1 and the tank make.
.param istep=0 tstep=1
istep xdut.s1 0 pwl(0 0 {tstep} 0 {tstep + 0.1n} {istep})
