* ------------------------------------------------------------------------------
* leak.sp : standby leakage for both stored values
* ------------------------------------------------------------------------------
vsupply  vdd   0 {vdd}
vwwl     wwl   0 0
vrwl     rwl   0 0
vwbl     wbl   0 {vdd}
vwblb    wblb  0 {vdd}
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 sram8t_cell

.param stored=0
.nodeset v(xdut.q)={stored*vdd} v(xdut.qb)={(1-stored)*vdd}

.control
op
let ileak_q0 = -(i(vsupply) + i(vwbl) + i(vwblb) + i(vrbl)) * 1e12
let held_q0 = v(xdut.qb) - v(xdut.q)
print ileak_q0 held_q0 > leak_sides.txt
alterparam stored=1
reset
op
let ileak_q1 = -(i(vsupply) + i(vwbl) + i(vwblb) + i(vrbl)) * 1e12
let held_q1 = v(xdut.q) - v(xdut.qb)
print ileak_q1 held_q1 >> leak_sides.txt
.endc
.end
