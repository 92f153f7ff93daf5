* ------------------------------------------------------------------------------
* write.sp : write margin of both sides, from a bitline sweep
* ------------------------------------------------------------------------------
vsupply  vdd   0 {vdd}
vwwl     wwl   0 {vdd}
vrwl     rwl   0 0
vwbl     wbl   0 {vdd}
vwblb    wblb  0 {vdd}
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 sram8t_cell

* The first point of each sweep has both write bitlines at VDD with the
* wordline high, the state of a cell in an unselected column.
.param stored=1
.nodeset v(xdut.q)={stored*vdd} v(xdut.qb)={(1-stored)*vdd}

.csparam supply={vdd}
.control
dc vwbl $&supply 0 -0.001
let held = v(xdut.q) - v(xdut.qb)
wrdata write_q.txt held
alterparam stored=0
reset
dc vwblb $&supply 0 -0.001
let held = v(xdut.qb) - v(xdut.q)
wrdata write_qb.txt held
.endc
.end
