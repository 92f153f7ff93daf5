* ------------------------------------------------------------------------------
* read_time.sp : read time of one column, measured by ngspice
* ------------------------------------------------------------------------------
* Typed out by benches/pattern_deck.tcl column, do not edit.

* ------------------------------------------------------------------------------
* Periphery
* ------------------------------------------------------------------------------

* Two-stage buffer from a row enable to a wordline
.subckt row_driver enable line vdd vss
XMn1 middle enable vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp1 middle enable vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn2 line   middle vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp2 line   middle vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends row_driver

* Both write bitlines driven from one data input
.subckt write_driver data bit bitb vdd vss
XMn1 datab data  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp1 datab data  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn2 bit   datab vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp2 bit   datab vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMn3 bitb  data  vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp3 bitb  data  vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends write_driver

* Read bitline precharge and sense inverter of one column
.subckt read_column prechargeb line sense vdd vss
XMpre line  prechargeb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn   sense line       vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp   sense line       vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends read_column

* Inverter from the precharge input to the gates of the column devices
.subckt precharge_driver precharge prechargeb vdd vss
XMn prechargeb precharge vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp prechargeb precharge vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends precharge_driver

* ------------------------------------------------------------------------------
* Column and its periphery
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

xcell0 0 vdd vdd rwl0 rbl vdd 0 sram8t_cell
xcell1 0 vdd vdd rwl1 rbl vdd 0 sram8t_cell
xcell2 0 vdd vdd rwl2 rbl vdd 0 sram8t_cell
xcell3 0 vdd vdd rwl3 rbl vdd 0 sram8t_cell
xcell4 0 vdd vdd rwl4 rbl vdd 0 sram8t_cell
xcell5 0 vdd vdd rwl5 rbl vdd 0 sram8t_cell
xcell6 0 vdd vdd rwl6 rbl vdd 0 sram8t_cell
xcell7 0 vdd vdd rwl7 rbl vdd 0 sram8t_cell

xread_row0 re0 rwl0 vdd 0 row_driver
xread_row1 re1 rwl1 vdd 0 row_driver
xread_row2 re2 rwl2 vdd 0 row_driver
xread_row3 re3 rwl3 vdd 0 row_driver
xread_row4 re4 rwl4 vdd 0 row_driver
xread_row5 re5 rwl5 vdd 0 row_driver
xread_row6 re6 rwl6 vdd 0 row_driver
xread_row7 re7 rwl7 vdd 0 row_driver
xread prechargeb rbl sense vdd 0 read_column
xprecharge precharge prechargeb vdd 0 precharge_driver

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

vprecharge   precharge  0 pwl( 0 {vdd} 0.2n {vdd} 0.25n 0)
vre0         re0        0 pwl( 0 0 0.3n 0 0.35n {vdd})
vre1 re1 0 0
vre2 re2 0 0
vre3 re3 0 0
vre4 re4 0 0
vre5 re5 0 0
vre6 re6 0 0
vre7 re7 0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam half={vdd/2}
.control
tran 10p 2n
meas tran read_seconds trig v(rwl0) val=$&half rise=1 targ v(sense) val=$&half rise=1
let tread = read_seconds * 1e9
print tread
.endc
.end
