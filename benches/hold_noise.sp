* ------------------------------------------------------------------------------
* hold_noise.sp : hold noise margin from two series noise sources
* ------------------------------------------------------------------------------
.option num_threads=1

vsupply  vdd   0 {vdd}
vwwl     wwl   0 0
vrwl     rwl   0 0
vwbl     wbl   0 {vdd}
vwblb    wblb  0 {vdd}
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 gate_l gate_r sram8t_noise_cell

* Noise sources in series with the inputs of both inverters
vnoise_l gate_l xdut.qb 0
enoise_r gate_r xdut.q  gate_l xdut.qb -1

.param stored=0
.nodeset v(xdut.q)={stored*vdd} v(xdut.qb)={(1-stored)*vdd}

* A negative vnoise_l lowers the input of the inverter driving q and raises
* that of the one driving qb, which pushes a stored 0 towards 1. Each point of
* a sweep starts from the previous one, so the cell keeps its stored value up
* to the noise at which that state vanishes. ngspice then falls back to gmin
* stepping, which lands in the other state.
.csparam supply={vdd}
.control
let reach = -supply
dc vnoise_l 0 $&reach -0.0001
let held = v(xdut.qb) - v(xdut.q)
wrdata noise_q0.txt held
alterparam stored=1
reset
dc vnoise_l 0 $&supply 0.0001
let held = v(xdut.q) - v(xdut.qb)
wrdata noise_q1.txt held
.endc
