* ------------------------------------------------------------------------------
* hold.sp : hold static noise margin from two forced-node curves
* ------------------------------------------------------------------------------
vsupply  vdd   0 {vdd}
vwwl     wwl   0 {wordline*vdd}
vrwl     rwl   0 0
vwbl     wbl   0 {vdd}
vwblb    wblb  0 {vdd}
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 sram8t_cell

* wordline=1 gives the half-select butterfly of the 6T core
.param wordline=0

* Each storage node is forced through a series resistor that is switched
* between 1 mOhm and 1 TOhm, so that one sample of mismatch gives both curves.
vforce_q  force_q  0 0
rforce_q  force_q  xdut.q  1m
vforce_qb force_qb 0 0
rforce_qb force_qb xdut.qb 1T

.csparam supply={vdd}
.control
dc vforce_q 0 $&supply 0.005
wrdata hold_q.txt v(xdut.qb)
alter rforce_q 1T
alter rforce_qb 1m
dc vforce_qb 0 $&supply 0.005
wrdata hold_qb.txt v(xdut.q)
.endc
.end
