v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* sram8t_cell.sym : symbol of the dual-port 8T bitcell
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=wwl dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=wbl dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=wblb dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=rwl dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=rbl dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {wwl} -75 -65 0 0 0.2 0.2 {}
T {wbl} -75 -25 0 0 0.2 0.2 {}
T {wblb} -75 15 0 0 0.2 0.2 {}
T {rwl} 75 -65 0 1 0.2 0.2 {}
T {rbl} 75 -25 0 1 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 65 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.25 0.25 {}
