* DEFAULTS
.param fin=1.22e9 ain=0.15 code=2 en0=1 ton=1 toff=2 kick=0

* SUPPLY
vsupply vdd 0 {vdd}

* HALF-RATE DRIVE, 150 MV PEAK PER SIDE IN ANTIPHASE BEHIND 50 OHM
vdrivep drivep 0 dc 0 sin(0 {ain} {fin})
vdriven driven 0 dc 0 sin(0 {-ain} {fin})
rsourcep drivep inp 50
rsourcen driven inn 50

* ENABLE AND BAND CODE, 100 PS EDGES BEHIND 100 OHM
* en starts at en0 and toggles at ton and at toff
ven enable 0 pwl(0 {en0 * vdd} {ton} {en0 * vdd} {ton + 100p} {(1 - en0) * vdd} {toff} {(1 - en0) * vdd} {toff + 100p} {en0 * vdd})
vband1 bandsrc1 0 {floor(code / 2) * vdd}
vband0 bandsrc0 0 {(code - 2 * floor(code / 2)) * vdd}
renable enable en 100
rband1 bandsrc1 band1 100
rband0 bandsrc0 band0 100

* MACRO
xdut vdd 0 inp inn en band1 band0 outp outn sasilo

* NEXT STAGE, 200 FF AND 2 KOHM PER SIDE
cloadp outp 0 200f
rloadp outp 0 2k
cloadn outn 0 200f
rloadn outn 0 2k
