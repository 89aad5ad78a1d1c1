* sasilo bench run wake1.22
.param code=2
.param fin=1.22e+09
.param en0=0
.param ton=2e-08
.control
set num_threads=1
save v(outp) v(outn)
tran 4e-12 5e-07 0 4e-12
wrdata wake1.22.txt v(outp) v(outn)
.endc
.end
