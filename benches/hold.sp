* RESONATOR HELD AT THE SUPPLY
* The pair then drives a short, so the cascode carries the injected current alone.
vholdp xdut.v1 vdd 0
vholdn xdut.v2 vdd 0
