* START-UP KICK
* A 100 ps current pulse into v1 breaks the symmetry of the operating point in the trim runs.
ikick 0 xdut.v1 pulse(0 {kick} 1n 20p 20p 100p 1)
