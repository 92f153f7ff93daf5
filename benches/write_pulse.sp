* ------------------------------------------------------------------------------
* write_pulse.sp : transient write of each side at a set bitline level
* ------------------------------------------------------------------------------

* Levels of the lowered bitline, 0 for a full write
.param wbl_level=0 wblb_level=0
.param stored=1

* Near the margin the cell leaves its stored value slowly. At ss, 1.08 V and
* -40 C a bitline 10 mV under the write margin flips the q side 1.2 ns after
* the wordline rises and the qb side after 1.5 ns, and one 1 mV under it after
* 4.0 and 4.9 ns, so the wordline stays high for 20 ns.
.param rise=0.05n pulse=20n
.param lowered=0.5n opened=1n closed={opened+pulse} restored={closed+0.5n} finish={restored+2n}

vsupply  vdd   0 {vdd}
vwwl     wwl   0 pwl(0 0 {opened} 0 {opened+rise} {vdd} {closed} {vdd} {closed+rise} 0)
vrwl     rwl   0 0
vwbl     wbl   0 pwl(0 {vdd} {lowered} {vdd} {lowered+rise} {stored ? wbl_level : vdd}
+                    {restored} {stored ? wbl_level : vdd} {restored+rise} {vdd})
vwblb    wblb  0 pwl(0 {vdd} {lowered} {vdd} {lowered+rise} {stored ? vdd : wblb_level}
+                    {restored} {stored ? vdd : wblb_level} {restored+rise} {vdd})
vrbl     rbl   0 {vdd}
xdut wwl wbl wblb rwl rbl vdd 0 sram8t_cell

* The operating point holds q and qb at the stored value.
.ic v(xdut.q)={stored*vdd} v(xdut.qb)={(1-stored)*vdd}

.csparam supply={vdd}
.csparam finish={finish}
.control
tran 10p $&finish
let held = v(xdut.q) - v(xdut.qb)
let held_q = held[length(held) - 1]
print supply > write_pulse.txt
print held_q >> write_pulse.txt
alterparam stored=0
reset
tran 10p $&finish
let held = v(xdut.qb) - v(xdut.q)
let held_qb = held[length(held) - 1]
print held_qb >> write_pulse.txt
.endc
.end
