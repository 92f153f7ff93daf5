* ------------------------------------------------------------------------------
* pattern.sp : diagonal, its inverse and the diagonal again
* ------------------------------------------------------------------------------
* Typed out by benches/pattern_deck.tcl short, do not edit.
* Patterns: diagonal, inverse_diagonal, diagonal.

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
* Array and its periphery
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5
+ rwl6 rwl7 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wblb0 wblb1 wblb2 wblb3
+ wblb4 wblb5 wblb6 wblb7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd 0
+ sram8t_array

xwrite_row0 we0 wwl0 vdd 0 row_driver
xread_row0  re0 rwl0 vdd 0 row_driver
xwrite_row1 we1 wwl1 vdd 0 row_driver
xread_row1  re1 rwl1 vdd 0 row_driver
xwrite_row2 we2 wwl2 vdd 0 row_driver
xread_row2  re2 rwl2 vdd 0 row_driver
xwrite_row3 we3 wwl3 vdd 0 row_driver
xread_row3  re3 rwl3 vdd 0 row_driver
xwrite_row4 we4 wwl4 vdd 0 row_driver
xread_row4  re4 rwl4 vdd 0 row_driver
xwrite_row5 we5 wwl5 vdd 0 row_driver
xread_row5  re5 rwl5 vdd 0 row_driver
xwrite_row6 we6 wwl6 vdd 0 row_driver
xread_row6  re6 rwl6 vdd 0 row_driver
xwrite_row7 we7 wwl7 vdd 0 row_driver
xread_row7  re7 rwl7 vdd 0 row_driver

xwrite0 din0 wbl0 wblb0 vdd 0 write_driver
xread0  prechargeb rbl0 sense0 vdd 0 read_column
xwrite1 din1 wbl1 wblb1 vdd 0 write_driver
xread1  prechargeb rbl1 sense1 vdd 0 read_column
xwrite2 din2 wbl2 wblb2 vdd 0 write_driver
xread2  prechargeb rbl2 sense2 vdd 0 read_column
xwrite3 din3 wbl3 wblb3 vdd 0 write_driver
xread3  prechargeb rbl3 sense3 vdd 0 read_column
xwrite4 din4 wbl4 wblb4 vdd 0 write_driver
xread4  prechargeb rbl4 sense4 vdd 0 read_column
xwrite5 din5 wbl5 wblb5 vdd 0 write_driver
xread5  prechargeb rbl5 sense5 vdd 0 read_column
xwrite6 din6 wbl6 wblb6 vdd 0 write_driver
xread6  prechargeb rbl6 sense6 vdd 0 read_column
xwrite7 din7 wbl7 wblb7 vdd 0 write_driver
xread7  prechargeb rbl7 sense7 vdd 0 read_column
xprecharge precharge prechargeb vdd 0 precharge_driver

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The strobe drives nothing. It marks where the bench reads the sense outputs.
vprecharge   precharge  0 pwl( 0 {vdd} 17.2n {vdd} 17.25n 0 18.6n 0
+ 18.65n {vdd} 19.2n {vdd} 19.25n 0 20.6n 0
+ 20.65n {vdd} 21.2n {vdd} 21.25n 0 22.6n 0
+ 22.65n {vdd} 23.2n {vdd} 23.25n 0 24.6n 0
+ 24.65n {vdd} 25.2n {vdd} 25.25n 0 26.6n 0
+ 26.65n {vdd} 27.2n {vdd} 27.25n 0 28.6n 0
+ 28.65n {vdd} 29.2n {vdd} 29.25n 0 30.6n 0
+ 30.65n {vdd} 31.2n {vdd} 31.25n 0 32.6n 0
+ 32.65n {vdd} 49.2n {vdd} 49.25n 0 50.6n 0
+ 50.65n {vdd} 51.2n {vdd} 51.25n 0 52.6n 0
+ 52.65n {vdd} 53.2n {vdd} 53.25n 0 54.6n 0
+ 54.65n {vdd} 55.2n {vdd} 55.25n 0 56.6n 0
+ 56.65n {vdd} 57.2n {vdd} 57.25n 0 58.6n 0
+ 58.65n {vdd} 59.2n {vdd} 59.25n 0 60.6n 0
+ 60.65n {vdd} 61.2n {vdd} 61.25n 0 62.6n 0
+ 62.65n {vdd} 63.2n {vdd} 63.25n 0 64.6n 0
+ 64.65n {vdd} 81.2n {vdd} 81.25n 0 82.6n 0
+ 82.65n {vdd} 83.2n {vdd} 83.25n 0 84.6n 0
+ 84.65n {vdd} 85.2n {vdd} 85.25n 0 86.6n 0
+ 86.65n {vdd} 87.2n {vdd} 87.25n 0 88.6n 0
+ 88.65n {vdd} 89.2n {vdd} 89.25n 0 90.6n 0
+ 90.65n {vdd} 91.2n {vdd} 91.25n 0 92.6n 0
+ 92.65n {vdd} 93.2n {vdd} 93.25n 0 94.6n 0
+ 94.65n {vdd} 95.2n {vdd} 95.25n 0 96.6n 0
+ 96.65n {vdd})
vstrobe      strobe     0 pwl( 0 0 18.3n 0 18.35n {vdd} 18.6n {vdd}
+ 18.65n 0 20.3n 0 20.35n {vdd} 20.6n {vdd}
+ 20.65n 0 22.3n 0 22.35n {vdd} 22.6n {vdd}
+ 22.65n 0 24.3n 0 24.35n {vdd} 24.6n {vdd}
+ 24.65n 0 26.3n 0 26.35n {vdd} 26.6n {vdd}
+ 26.65n 0 28.3n 0 28.35n {vdd} 28.6n {vdd}
+ 28.65n 0 30.3n 0 30.35n {vdd} 30.6n {vdd}
+ 30.65n 0 32.3n 0 32.35n {vdd} 32.6n {vdd}
+ 32.65n 0 50.3n 0 50.35n {vdd} 50.6n {vdd}
+ 50.65n 0 52.3n 0 52.35n {vdd} 52.6n {vdd}
+ 52.65n 0 54.3n 0 54.35n {vdd} 54.6n {vdd}
+ 54.65n 0 56.3n 0 56.35n {vdd} 56.6n {vdd}
+ 56.65n 0 58.3n 0 58.35n {vdd} 58.6n {vdd}
+ 58.65n 0 60.3n 0 60.35n {vdd} 60.6n {vdd}
+ 60.65n 0 62.3n 0 62.35n {vdd} 62.6n {vdd}
+ 62.65n 0 64.3n 0 64.35n {vdd} 64.6n {vdd}
+ 64.65n 0 82.3n 0 82.35n {vdd} 82.6n {vdd}
+ 82.65n 0 84.3n 0 84.35n {vdd} 84.6n {vdd}
+ 84.65n 0 86.3n 0 86.35n {vdd} 86.6n {vdd}
+ 86.65n 0 88.3n 0 88.35n {vdd} 88.6n {vdd}
+ 88.65n 0 90.3n 0 90.35n {vdd} 90.6n {vdd}
+ 90.65n 0 92.3n 0 92.35n {vdd} 92.6n {vdd}
+ 92.65n 0 94.3n 0 94.35n {vdd} 94.6n {vdd}
+ 94.65n 0 96.3n 0 96.35n {vdd} 96.6n {vdd}
+ 96.65n 0)
vwe0         we0        0 pwl( 0 0 1.25n 0 1.3n {vdd} 2.5n {vdd}
+ 2.55n 0 33.25n 0 33.3n {vdd} 34.5n {vdd}
+ 34.55n 0 65.25n 0 65.3n {vdd} 66.5n {vdd}
+ 66.55n 0)
vwe1         we1        0 pwl( 0 0 3.25n 0 3.3n {vdd} 4.5n {vdd}
+ 4.55n 0 35.25n 0 35.3n {vdd} 36.5n {vdd}
+ 36.55n 0 67.25n 0 67.3n {vdd} 68.5n {vdd}
+ 68.55n 0)
vwe2         we2        0 pwl( 0 0 5.25n 0 5.3n {vdd} 6.5n {vdd}
+ 6.55n 0 37.25n 0 37.3n {vdd} 38.5n {vdd}
+ 38.55n 0 69.25n 0 69.3n {vdd} 70.5n {vdd}
+ 70.55n 0)
vwe3         we3        0 pwl( 0 0 7.25n 0 7.3n {vdd} 8.5n {vdd}
+ 8.55n 0 39.25n 0 39.3n {vdd} 40.5n {vdd}
+ 40.55n 0 71.25n 0 71.3n {vdd} 72.5n {vdd}
+ 72.55n 0)
vwe4         we4        0 pwl( 0 0 9.25n 0 9.3n {vdd} 10.5n {vdd}
+ 10.55n 0 41.25n 0 41.3n {vdd} 42.5n {vdd}
+ 42.55n 0 73.25n 0 73.3n {vdd} 74.5n {vdd}
+ 74.55n 0)
vwe5         we5        0 pwl( 0 0 11.25n 0 11.3n {vdd} 12.5n {vdd}
+ 12.55n 0 43.25n 0 43.3n {vdd} 44.5n {vdd}
+ 44.55n 0 75.25n 0 75.3n {vdd} 76.5n {vdd}
+ 76.55n 0)
vwe6         we6        0 pwl( 0 0 13.25n 0 13.3n {vdd} 14.5n {vdd}
+ 14.55n 0 45.25n 0 45.3n {vdd} 46.5n {vdd}
+ 46.55n 0 77.25n 0 77.3n {vdd} 78.5n {vdd}
+ 78.55n 0)
vwe7         we7        0 pwl( 0 0 15.25n 0 15.3n {vdd} 16.5n {vdd}
+ 16.55n 0 47.25n 0 47.3n {vdd} 48.5n {vdd}
+ 48.55n 0 79.25n 0 79.3n {vdd} 80.5n {vdd}
+ 80.55n 0)
vre0         re0        0 pwl( 0 0 17.3n 0 17.35n {vdd} 18.5n {vdd}
+ 18.55n 0 49.3n 0 49.35n {vdd} 50.5n {vdd}
+ 50.55n 0 81.3n 0 81.35n {vdd} 82.5n {vdd}
+ 82.55n 0)
vre1         re1        0 pwl( 0 0 19.3n 0 19.35n {vdd} 20.5n {vdd}
+ 20.55n 0 51.3n 0 51.35n {vdd} 52.5n {vdd}
+ 52.55n 0 83.3n 0 83.35n {vdd} 84.5n {vdd}
+ 84.55n 0)
vre2         re2        0 pwl( 0 0 21.3n 0 21.35n {vdd} 22.5n {vdd}
+ 22.55n 0 53.3n 0 53.35n {vdd} 54.5n {vdd}
+ 54.55n 0 85.3n 0 85.35n {vdd} 86.5n {vdd}
+ 86.55n 0)
vre3         re3        0 pwl( 0 0 23.3n 0 23.35n {vdd} 24.5n {vdd}
+ 24.55n 0 55.3n 0 55.35n {vdd} 56.5n {vdd}
+ 56.55n 0 87.3n 0 87.35n {vdd} 88.5n {vdd}
+ 88.55n 0)
vre4         re4        0 pwl( 0 0 25.3n 0 25.35n {vdd} 26.5n {vdd}
+ 26.55n 0 57.3n 0 57.35n {vdd} 58.5n {vdd}
+ 58.55n 0 89.3n 0 89.35n {vdd} 90.5n {vdd}
+ 90.55n 0)
vre5         re5        0 pwl( 0 0 27.3n 0 27.35n {vdd} 28.5n {vdd}
+ 28.55n 0 59.3n 0 59.35n {vdd} 60.5n {vdd}
+ 60.55n 0 91.3n 0 91.35n {vdd} 92.5n {vdd}
+ 92.55n 0)
vre6         re6        0 pwl( 0 0 29.3n 0 29.35n {vdd} 30.5n {vdd}
+ 30.55n 0 61.3n 0 61.35n {vdd} 62.5n {vdd}
+ 62.55n 0 93.3n 0 93.35n {vdd} 94.5n {vdd}
+ 94.55n 0)
vre7         re7        0 pwl( 0 0 31.3n 0 31.35n {vdd} 32.5n {vdd}
+ 32.55n 0 63.3n 0 63.35n {vdd} 64.5n {vdd}
+ 64.55n 0 95.3n 0 95.35n {vdd} 96.5n {vdd}
+ 96.55n 0)
vdin0        din0       0 pwl( 0 0 1n 0 1.05n {vdd} 3n {vdd}
+ 3.05n 0 35n 0 35.05n {vdd} 67n {vdd}
+ 67.05n 0)
vdin1        din1       0 pwl( 0 0 3n 0 3.05n {vdd} 5n {vdd}
+ 5.05n 0 33n 0 33.05n {vdd} 35n {vdd}
+ 35.05n 0 37n 0 37.05n {vdd} 65n {vdd}
+ 65.05n 0 67n 0 67.05n {vdd} 69n {vdd}
+ 69.05n 0)
vdin2        din2       0 pwl( 0 0 5n 0 5.05n {vdd} 7n {vdd}
+ 7.05n 0 33n 0 33.05n {vdd} 37n {vdd}
+ 37.05n 0 39n 0 39.05n {vdd} 65n {vdd}
+ 65.05n 0 69n 0 69.05n {vdd} 71n {vdd}
+ 71.05n 0)
vdin3        din3       0 pwl( 0 0 7n 0 7.05n {vdd} 9n {vdd}
+ 9.05n 0 33n 0 33.05n {vdd} 39n {vdd}
+ 39.05n 0 41n 0 41.05n {vdd} 65n {vdd}
+ 65.05n 0 71n 0 71.05n {vdd} 73n {vdd}
+ 73.05n 0)
vdin4        din4       0 pwl( 0 0 9n 0 9.05n {vdd} 11n {vdd}
+ 11.05n 0 33n 0 33.05n {vdd} 41n {vdd}
+ 41.05n 0 43n 0 43.05n {vdd} 65n {vdd}
+ 65.05n 0 73n 0 73.05n {vdd} 75n {vdd}
+ 75.05n 0)
vdin5        din5       0 pwl( 0 0 11n 0 11.05n {vdd} 13n {vdd}
+ 13.05n 0 33n 0 33.05n {vdd} 43n {vdd}
+ 43.05n 0 45n 0 45.05n {vdd} 65n {vdd}
+ 65.05n 0 75n 0 75.05n {vdd} 77n {vdd}
+ 77.05n 0)
vdin6        din6       0 pwl( 0 0 13n 0 13.05n {vdd} 15n {vdd}
+ 15.05n 0 33n 0 33.05n {vdd} 45n {vdd}
+ 45.05n 0 47n 0 47.05n {vdd} 65n {vdd}
+ 65.05n 0 77n 0 77.05n {vdd} 79n {vdd}
+ 79.05n 0)
vdin7        din7       0 pwl( 0 0 15n 0 15.05n {vdd} 47n {vdd}
+ 47.05n 0 79n 0 79.05n {vdd})

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
tran 10p 97n
wrdata pattern.txt v(vdd) v(strobe) v(we0) v(we1) v(we2) v(we3) v(we4) v(we5) v(we6) v(we7) v(re0) v(re1) v(re2) v(re3) v(re4) v(re5) v(re6) v(re7) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(sense0) v(sense1) v(sense2) v(sense3) v(sense4) v(sense5) v(sense6) v(sense7)
* The bench script checks that the table holds every planned read.
let reads = 24
print reads > pattern_reads.txt
.endc
.end
