* ------------------------------------------------------------------------------
* read.sp : read-port current with the read driver on
* ------------------------------------------------------------------------------
vsupply  vdd   0 {vdd}
vwwl     wwl   0 0
vrwl     rwl   0 {vdd}
vwbl     wbl   0 {vdd}
vwblb    wblb  0 {vdd}
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 sram8t_cell

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
op
* a cell that lost its value would read the leakage of the off driver
if v(xdut.qb) > v(xdut.q)
  let iread = -i(vrbl) * 1e6
  print iread
else
  echo "read: the stored value did not hold, no figure"
end
.endc
.end
